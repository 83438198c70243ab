"""The model's parameter measurements against records with known answers."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.model_params import fit_polynomial, start_terms, track_resistance, transfer_record
from measure.spectrum import harmonic_dbc

VDD = 1.2
TCLK = 300e-9
LEAD = 1
LEVELS = 8
STEP = 0.1e-9


def test_fit_recovers_a_known_polynomial():
    x = np.linspace(-0.6, 0.6, 41)
    y = 1e-6 + 0.998 * x - 2.5e-4 * x**3 + 3e-5 * x**5
    fit = fit_polynomial(x, y, 5)
    assert fit.coefficients == pytest.approx([1e-6, 0.998, 0, -2.5e-4, 0, 3e-5], abs=1e-12)
    assert fit.rms_residual < 1e-12
    assert fit(0.5) == pytest.approx(1e-6 + 0.998 * 0.5 - 2.5e-4 * 0.125 + 3e-5 * 0.03125)


def test_fit_reports_its_residual():
    x = np.linspace(-1, 1, 21)
    y = x**3
    fit = fit_polynomial(x, y, 1)
    assert fit.max_residual > 0.1
    assert fit.rms_residual == pytest.approx(np.sqrt(np.mean((y - fit(x)) ** 2)))


@pytest.mark.parametrize("x, y, order, message", [
    (np.linspace(0, 1, 5), np.linspace(0, 1, 5), 3, "too few"),
    (np.linspace(0, 1, 9), np.linspace(0, 1, 8), 1, "against"),
    (np.array([0, 1, 2, np.nan]), np.arange(4.0), 1, "not finite"),
])
def test_fit_refuses_bad_points(x, y, order, message):
    with pytest.raises(MeasureError, match=message):
        fit_polynomial(x, y, order)


def test_track_resistance_checks_its_readings():
    levels, ron = track_resistance([0.3, 0.6, 0.9], [36.0, 35.0, 37.0])
    assert list(ron) == [36.0, 35.0, 37.0]
    with pytest.raises(MeasureError, match="positive finite"):
        track_resistance([0.3, 0.6], [35.0, -1.0])
    with pytest.raises(MeasureError, match="positive finite"):
        track_resistance([0.3, 0.6], [35.0, math.inf])
    with pytest.raises(MeasureError, match="do not rise"):
        track_resistance([0.6, 0.3], [35.0, 36.0])
    with pytest.raises(MeasureError, match="levels against"):
        track_resistance([0.3, 0.6], [35.0])


def test_start_terms_recover_known_slope_and_curvature():
    levels = np.linspace(0.24, 0.96, 31)
    x = levels - 0.6
    static = 32.4 + 10.4 * x + 1.3 * x**2
    g = -1.34 - 2.6 * x**2
    h = -0.29 + 2.6 * x
    delta = 0.1
    rise = static + g * delta + h * delta**2
    fall = static - g * delta + h * delta**2
    start = start_terms(levels, static, rise, fall, delta)
    assert start.g == pytest.approx(g, abs=1e-9)
    assert start.h == pytest.approx(h, abs=1e-9)
    assert fit_polynomial(x, start.h, 3).coefficients == pytest.approx([-0.29, 2.6, 0, 0],
                                                                      abs=1e-9)


@pytest.mark.parametrize("rise, fall, delta, message", [
    ([36.0, 35.0, 37.0], [34.0, 35.0], 0.1, "falling readings"),
    ([36.0, math.nan, 37.0], [34.0, 35.0, 36.0], 0.1, "positive finite"),
    ([36.0, 35.0, 37.0], [34.0, -35.0, 36.0], 0.1, "positive finite"),
    ([36.0, 35.0, 37.0], [34.0, 35.0, 36.0], 0.0, "must be positive"),
])
def test_start_terms_refuse_bad_readings(rise, fall, delta, message):
    with pytest.raises(MeasureError, match=message):
        start_terms([0.3, 0.6, 0.9], [35.0, 35.0, 35.0], rise, fall, delta)


def staircase(pedestal=1e-5, gain=0.99, slew_time=20e-9, t_sample=0.2e-9, t_p1=1.2e-9,
              t_hold=4e-9, swap_p2=False):
    """A synthetic model_transfer record: levels -0.35 to 0.35 V, ideal edges of 0.5 ns."""
    t = np.arange(0, (LEAD + LEVELS) * TCLK, STEP)
    period = np.floor(t / TCLK)
    in_period = t - period * TCLK
    fall = TCLK / 2
    levels = np.linspace(-0.35, 0.35, LEVELS)
    index = np.clip(period - LEAD, 0, LEVELS - 1).astype(int)
    # the level changes 20 ns into the hold before its period
    index_next = np.clip(period - LEAD + 1, 0, LEVELS - 1).astype(int)
    level = np.where(in_period >= fall + 20e-9, levels[index_next], levels[index])

    def falling(delay):
        return VDD * (1 - np.clip((in_period - fall - delay) / 0.5e-9, 0, 1)) * (in_period > 1e-9)

    clk = VDD * (in_period < fall)
    p1e = falling(t_sample)
    p1 = falling(t_p1)
    p2_rise = np.clip((in_period - fall - t_hold) / 0.5e-9, 0, 1) * (in_period < TCLK - 1e-9)
    p2 = VDD * p2_rise
    if swap_p2:
        p2 = VDD * (in_period < fall + 0.5e-9) * (in_period > 1e-9)

    held_level = levels[index]
    sampled = held_level + pedestal
    final = gain * sampled
    since = in_period - fall - t_hold
    y = np.where(since > 0, final * np.clip(since / slew_time, 0, 1), 0.0)
    vectors = {
        "v(vd)": level, "v(clk)": clk,
        "v(outp)": 0.6 + y / 2, "v(outn)": 0.6 - y / 2,
        "v(topp)": 0.24 - pedestal / 2 + 0 * t, "v(topn)": 0.24 + pedestal / 2 + 0 * t,
        "v(xdut.botp)": 0.6 + held_level / 2, "v(xdut.botn)": 0.6 - held_level / 2,
        "v(xdut.p1)": p1, "v(xdut.p1e)": p1e, "v(xdut.p2)": p2,
    }
    return t, vectors, levels, gain, slew_time


def test_transfer_record_reads_a_known_staircase():
    t, vectors, levels, gain, slew_time = staircase()
    record = transfer_record(t, vectors, VDD, tclk=TCLK, lead=LEAD, levels=LEVELS)
    assert record.level == pytest.approx(levels, abs=1e-12)
    assert record.sampled - record.level == pytest.approx(np.full(LEVELS, 1e-5), abs=1e-12)
    assert record.settled == pytest.approx(gain * (levels + 1e-5), abs=1e-12)
    assert record.at_read == pytest.approx(record.settled, abs=1e-12)
    # clk steps between two samples, so it crosses vdd/2 half a step early; the other
    # edges cross a quarter of a nanosecond after they start
    assert record.t_sample == pytest.approx(0.2e-9 + 0.25e-9 + STEP / 2, abs=1e-12)
    assert record.t_hold == pytest.approx(4e-9 + 0.25e-9 + STEP / 2, abs=1e-12)
    largest = gain * (abs(levels).max() - 1e-5)
    assert record.slew == pytest.approx(largest / slew_time, rel=1e-6)


def test_transfer_record_reads_the_product_instant_apart_from_the_end():
    # a step still moving at 98 ns but settled by the end of the hold
    t, vectors, levels, gain, _ = staircase(slew_time=120e-9)
    record = transfer_record(t, vectors, VDD, tclk=TCLK, lead=LEAD, levels=LEVELS)
    share = (98e-9 - STEP / 2 - 4e-9) / 120e-9
    assert record.at_read == pytest.approx(share * record.settled, rel=1e-6)


def test_transfer_record_reads_at_the_slower_products_instant():
    # staircase periods of 300 ns for a product clock of 200 ns, read 98 ns after clk falls,
    # or for 100 ns, read 48 ns after it falls
    t, vectors, *_ = staircase(slew_time=120e-9)
    slow = transfer_record(t, vectors, VDD, tclk=TCLK, lead=LEAD, levels=LEVELS)
    fast = transfer_record(t, vectors, VDD, product_tclk=100e-9, tclk=TCLK, lead=LEAD,
                           levels=LEVELS)
    share = (48e-9 - STEP / 2 - 4e-9) / (98e-9 - STEP / 2 - 4e-9)
    assert fast.at_read == pytest.approx(share * slow.at_read, rel=1e-6)
    assert fast.settled == pytest.approx(slow.settled, abs=1e-15)


def test_transfer_record_takes_its_period_from_the_product_clock():
    t, vectors, levels, *_ = staircase()
    record = transfer_record(t, vectors, VDD, product_tclk=TCLK / 1.5, lead=LEAD,
                             levels=LEVELS)
    assert record.level == pytest.approx(levels, abs=1e-12)


def test_transfer_record_fails_on_a_short_record():
    t, vectors, *_ = staircase()
    keep = t < (LEAD + LEVELS - 1) * TCLK
    with pytest.raises(MeasureError, match="does not fall in period"):
        transfer_record(t[keep], {name: v[keep] for name, v in vectors.items()}, VDD,
                        tclk=TCLK, lead=LEAD, levels=LEVELS)


def test_transfer_record_fails_when_p2_never_rises():
    t, vectors, *_ = staircase(swap_p2=True)
    with pytest.raises(MeasureError, match="p2 does not change|do not follow"):
        transfer_record(t, vectors, VDD, tclk=TCLK, lead=LEAD, levels=LEVELS)


def test_transfer_record_fails_without_a_vector():
    t, vectors, *_ = staircase()
    del vectors["v(xdut.p1e)"]
    with pytest.raises(KeyError):
        transfer_record(t, vectors, VDD, tclk=TCLK, lead=LEAD, levels=LEVELS)


def test_harmonic_dbc_reads_known_harmonics():
    n = np.arange(128)
    phase = 2 * np.pi * 61 * n / 128
    samples = np.sin(phase) + 1e-3 * np.sin(3 * phase) + 1e-4 * np.cos(2 * phase)
    assert harmonic_dbc(samples, 61, 3) == pytest.approx(-60, abs=1e-9)
    assert harmonic_dbc(samples, 61, 2) == pytest.approx(-80, abs=1e-9)


def test_harmonic_dbc_refuses_what_it_cannot_tell():
    samples = np.sin(2 * np.pi * 32 * np.arange(128) / 128 + 0.1)
    with pytest.raises(MeasureError, match="folds onto bin 0"):
        harmonic_dbc(samples, 32, 4)
    with pytest.raises(MeasureError, match="folds onto bin 32"):
        harmonic_dbc(np.sin(2 * np.pi * 32 * np.arange(96) / 96 + 0.1), 32, 2)
    with pytest.raises(MeasureError, match="below 2"):
        harmonic_dbc(samples, 61, 1)
    with pytest.raises(MeasureError, match="outside"):
        harmonic_dbc(samples, 64, 3)
