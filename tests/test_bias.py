import numpy as np
import pytest

from measure import MeasureError
from measure.bias import period_mean, vcm_figures

PERIOD = 200e-9


def record(periods=10, vcm_offset=-5e-3, dip=0.0, vdd=1.2):
    """A square clock, a flat supply, and vcm that dips at every clock fall and recovers."""
    t = np.linspace(0, periods * PERIOD, periods * 400 + 1)
    phase = (t % PERIOD) / PERIOD
    clk = np.where(phase < 0.5, vdd, 0.0)
    supply = np.full_like(t, vdd)
    # a dip of `dip` volts for the first tenth of each hold, exactly dip/10 on average
    vcm = vdd / 2 + vcm_offset - np.where((phase >= 0.5) & (phase < 0.6), dip, 0.0)
    vcmi = np.full_like(t, vdd / 5)
    return t, clk, supply, vcm, vcmi


def test_flat_offset_is_read():
    figures = vcm_figures(*record(vcm_offset=-5e-3))
    assert figures["vcm_error_mv"] == pytest.approx(-5.0, abs=0.01)
    assert figures["vcm_offset_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["vcmi_ratio"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_dips_count_by_their_area(sign):
    figures = vcm_figures(*record(vcm_offset=0.0, dip=sign * 20e-3))
    assert figures["vcm_error_mv"] == pytest.approx(-sign * 2.0, abs=0.05)


def test_mean_of_a_ramp():
    t = np.linspace(0, 1, 11)
    assert period_mean(t, t, 0.25, 0.75) == pytest.approx(0.5)


def test_window_outside_the_record_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="not inside"):
        period_mean(t, t, 0.5, 1.5)


def test_short_record_fails():
    t, clk, supply, vcm, vcmi = record(periods=3)
    with pytest.raises(MeasureError, match="whole clock periods"):
        vcm_figures(t, clk, supply, vcm, vcmi)


def test_flat_clock_fails():
    t, clk, supply, vcm, vcmi = record()
    with pytest.raises(MeasureError):
        vcm_figures(t, np.zeros_like(t), supply, vcm, vcmi)
