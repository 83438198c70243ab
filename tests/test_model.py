"""The azohold model in Verilator: each equation against a case with a known answer."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.spectrum import analyse, harmonic_dbc, power_spectrum
from model import driver

VCM = 0.6
AMPLITUDE = 0.6
BIN = 61
RECORD = 128
F_IN = BIN / RECORD / 200e-9
C_SAMPLE = 4e-12
R_SOURCE = 200.0
T_HOLD = 5e-9
# the model reads 98 ns after clk falls
READ_AFTER_FALL = 98e-9

LINEAR = {
    "scalars": {"vcm": VCM, "r_source_ohm": R_SOURCE, "c_sample_f": C_SAMPLE,
                "t_sample_s": 0.2e-9, "t_hold_s": T_HOLD, "slew_v_per_s": 30e6,
                "f_unity_hz": 40e6, "noise_track_v": 50e-6, "noise_hold_v": 100e-6,
                "vdd_v": 1.2, "wake_s": 1.0e-6},
    "polynomials": {"ron": (35.0,), "ron_g": (0.0,), "ron_h": (0.0,), "ped": (0.0,),
                    "tf": (0.0, 1.0)},
}


@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    return driver.build(tmp_path_factory.mktemp("verilated"))


@pytest.fixture
def model(binary, tmp_path):
    """Run the model with LINEAR changed as asked; returns the held values."""
    def run(scalars=None, polynomials=None, samples=RECORD, signal_bin=BIN, noise=False,
            seed=1, amplitude=AMPLITUDE, name="held"):
        params = tmp_path / f"{name}.params"
        driver.write_params(params, {**LINEAR["scalars"], **(scalars or {})},
                            {**LINEAR["polynomials"], **(polynomials or {})})
        return driver.run(binary, params, tmp_path / f"{name}.txt", samples, signal_bin,
                          amplitude, VCM, noise=noise, seed=seed)
    return run


def sine_residual(held, signal_bin):
    """What is left of the record once its fundamental and DC are fitted out."""
    phase = 2 * np.pi * signal_bin * np.arange(held.size) / held.size
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(held.size)])
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    return held - basis @ coefficients


def sampled_amplitude():
    """The input amplitude on the caps after the track's first-order lag."""
    tau = (R_SOURCE + 35.0) * C_SAMPLE
    return AMPLITUDE / math.hypot(1, 2 * math.pi * F_IN * tau)


@pytest.mark.parametrize("a3", [-0.01, 0.004])
def test_cubic_transfer_gives_its_third_harmonic(model, a3):
    held = model(polynomials={"tf": (0.0, 1.0, 0.0, a3)})
    a = sampled_amplitude()
    fundamental = a * (1 + 0.75 * a3 * a**2)
    expected = 20 * math.log10(abs(a3) * a**3 / 4 / fundamental)
    assert harmonic_dbc(held, BIN, 3) == pytest.approx(expected, abs=0.02)
    # and no second harmonic from an odd term
    assert harmonic_dbc(held, BIN, 2) < expected - 150


def test_flat_ron_and_no_pedestal_give_no_harmonic(model):
    held = model()
    power = power_spectrum(held)
    others = np.delete(power, [0, BIN])
    # double precision leaves every other bin near -190 dBc
    assert 10 * np.log10(others.max() / power[BIN]) < -180
    assert analyse(held, BIN, RECORD).amplitude == pytest.approx(sampled_amplitude(), rel=1e-5)


def test_even_ron_term_gives_the_tracking_third_harmonic(model):
    # Ron = 35 + r2 (v - vcm)^2 ohm: the even change at full swing is dR = r2 (A/2)^2, and the
    # differential third harmonic is w Cs dR / 4 (the budget's formula).
    r2 = 200.0
    held = model(polynomials={"ron": (35.0, 0.0, r2)})
    d_r = r2 * (AMPLITUDE / 2) ** 2
    expected = 20 * math.log10(2 * math.pi * F_IN * C_SAMPLE * d_r / 4)
    assert harmonic_dbc(held, BIN, 3) == pytest.approx(expected, abs=1.0)


def test_odd_ron_term_cancels_differentially(model):
    held = model(polynomials={"ron": (35.0, 60.0)})
    assert harmonic_dbc(held, BIN, 3) < -100
    assert harmonic_dbc(held, BIN, 2) < -150


def test_even_start_term_gives_its_third_harmonic(model):
    # Ron = 35 + h m^2 with m = vin(t) - vin(track start). Quasi-statically the differential
    # error at the sample is Cs h m^2 dvd/dt, and over a track of T/2 + t_sample the third
    # harmonic is w Cs h A^2 sin^2(w T_track / 2) / 4 of the fundamental.
    h = 100.0
    held = model(polynomials={"ron_h": (h,)})
    w = 2 * math.pi * F_IN
    track = 100e-9 + LINEAR["scalars"]["t_sample_s"]
    expected = 20 * math.log10(w * C_SAMPLE * h * AMPLITUDE**2
                               * math.sin(w * track / 2) ** 2 / 4)
    assert harmonic_dbc(held, BIN, 3) == pytest.approx(expected, abs=0.3)


def test_linear_start_term_cancels_differentially(model):
    held = model(polynomials={"ron_g": (-40.0,)})
    assert harmonic_dbc(held, BIN, 3) < -100
    assert harmonic_dbc(held, BIN, 2) < -150


def test_slower_clock_reads_the_same_static_transfer(binary, tmp_path):
    # at 1.25 MS/s the same bin is a quarter of the frequency, so the track lag and its
    # harmonic fall, while a cubic transfer gives the same third harmonic
    params = tmp_path / "cubic.params"
    driver.write_params(params, LINEAR["scalars"],
                        {**LINEAR["polynomials"], "tf": (0.0, 1.0, 0.0, -0.01)})
    fast = driver.run(binary, params, tmp_path / "fast.txt", RECORD, BIN, AMPLITUDE, VCM)
    slow = driver.run(binary, params, tmp_path / "slow.txt", RECORD, BIN, AMPLITUDE, VCM,
                      tclk=800e-9)
    assert harmonic_dbc(slow, BIN, 3) == pytest.approx(harmonic_dbc(fast, BIN, 3), abs=0.05)
    lag = math.hypot(1, 2 * math.pi * F_IN / 4 * (R_SOURCE + 35.0) * C_SAMPLE)
    assert np.abs(slow).max() == pytest.approx(AMPLITUDE / lag * (1 - 0.0075 * 0.36 / lag**2),
                                               rel=2e-3)


def test_pedestal_adds_its_offset_and_cubic(model):
    held = model(polynomials={"ped": (1e-3, 0.0, 0.0, -0.01)})
    a = sampled_amplitude()
    assert held.mean() == pytest.approx(1e-3, abs=1e-9)
    expected = 20 * math.log10(0.01 * a**3 / 4 / (a * (1 - 0.0075 * a**2)))
    assert harmonic_dbc(held, BIN, 3) == pytest.approx(expected, abs=0.02)


def test_slew_limits_the_held_value(model):
    # At 1 V/us the output cannot reach +-0.6 V in the 93 ns from p2 to the read instant,
    # so every held value is the slew rate times that time, with the sample's sign.
    slew = 1e6
    held = model(scalars={"slew_v_per_s": slew, "f_unity_hz": 1e9})
    reach = slew * (READ_AFTER_FALL - T_HOLD)
    large = np.abs(held) > reach * 1.0001
    assert not large.any()
    assert np.abs(held).max() == pytest.approx(reach, rel=1e-3)


def test_bandwidth_sets_the_settling_error(model):
    # With fast slewing and f_unity = 10 MHz, each held value is short of its target by
    # exp(-(read - t_hold) / tau) of it.
    f_unity = 10e6
    held = model(scalars={"f_unity_hz": f_unity, "slew_v_per_s": 1e12})
    settled = model(name="settled")
    shortfall = math.exp(-(READ_AFTER_FALL - T_HOLD) * 2 * math.pi * f_unity)
    assert held == pytest.approx(settled * (1 - shortfall), rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("track, hold", [(50e-6, 100e-6), (50e-6, 0.0), (0.0, 100e-6)])
def test_noise_rms_matches_its_parameters(model, track, hold):
    samples = 4096
    held = model(scalars={"noise_track_v": track, "noise_hold_v": hold}, samples=samples,
                 signal_bin=1951, noise=True)
    expected = math.hypot(track, hold)
    measured = np.sqrt(np.mean(sine_residual(held, 1951) ** 2))
    # the rms of N Gaussian samples is within 4 / sqrt(2 N) of sigma, all but 1 in 10^4
    assert measured == pytest.approx(expected, rel=4 / math.sqrt(2 * samples))


def test_noise_is_off_unless_asked(model):
    held = model(samples=256, signal_bin=117)
    # numerical residue only, some 1e-10 V against 1e-4 V of noise
    assert np.abs(sine_residual(held, 117)).max() < 1e-9


def test_seed_repeats_and_differs(model):
    first = model(samples=256, signal_bin=117, noise=True, seed=7, name="first")
    again = model(samples=256, signal_bin=117, noise=True, seed=7, name="again")
    other = model(samples=256, signal_bin=117, noise=True, seed=8, name="other")
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def good_params(tmp_path):
    path = tmp_path / "good.params"
    driver.write_params(path, LINEAR["scalars"], LINEAR["polynomials"])
    return path


def run_with(binary, tmp_path, text):
    path = tmp_path / "edited.params"
    path.write_text(text)
    return driver.run(binary, path, tmp_path / "held.txt", 8, 3, AMPLITUDE, VCM)


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(MeasureError, match="cannot open the parameter file"):
        driver.run(binary, tmp_path / "absent.params", tmp_path / "held.txt", 8, 3,
                   AMPLITUDE, VCM)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("tf_c1 1.0", "tf_c1 one"), "is not 'name number'"),
    (lambda text: text.replace("tf_c1 1.0", "tf_c1 1.0 2.0"), "is not 'name number'"),
    (lambda text: text.replace("tf_c1 1.0", "tf_c1 1.0x"), "is not 'name number'"),
    (lambda text: text.replace("tf_c1 1.0", "tf_c1 nan"), "is not 'name number'"),
    (lambda text: text.replace("slew_v_per_s 30000000.0\n", ""), "has no parameter slew_v_per_s"),
    (lambda text: text.replace("tf_c1 1.0\n", ""), "has no parameter tf_c1"),
    (lambda text: text.replace("ron_h_c0 0.0\n", ""), "has no parameter ron_h_c0"),
    (lambda text: text.replace("ron_g_order 0", "ron_g_order two"), "is not 'name number'"),
    (lambda text: text + "gain 2.0\n", "unknown parameter gain"),
    (lambda text: text + "vcm 0.5\n", "vcm is given twice"),
    (lambda text: text.replace("tf_order 1", "tf_order 1.5"), "not a whole number"),
    (lambda text: text.replace("f_unity_hz 40000000.0", "f_unity_hz -1.0"), "must be positive"),
    (lambda text: text[:text.index("\n", len(text) // 2) + 1], "has no parameter"),
])
def test_garbled_parameter_file_fails(binary, tmp_path, edit, message):
    text = good_params(tmp_path).read_text()
    edited = edit(text)
    assert edited != text
    with pytest.raises(MeasureError, match=message):
        run_with(binary, tmp_path, edited)


def test_good_parameter_file_runs(binary, tmp_path):
    held = run_with(binary, tmp_path, good_params(tmp_path).read_text())
    assert held.size == 8


def test_parameter_writer_refuses_gaps_and_strangers(tmp_path):
    scalars = dict(LINEAR["scalars"])
    del scalars["f_unity_hz"]
    with pytest.raises(MeasureError, match="f_unity_hz is missing"):
        driver.write_params(tmp_path / "p", scalars, LINEAR["polynomials"])
    with pytest.raises(MeasureError, match="no parameter gain"):
        driver.write_params(tmp_path / "p", {**LINEAR["scalars"], "gain": 1.0},
                            LINEAR["polynomials"])
    with pytest.raises(MeasureError, match="tf is missing"):
        driver.write_params(tmp_path / "p", LINEAR["scalars"],
                            {**LINEAR["polynomials"], "tf": ()})
    with pytest.raises(MeasureError, match="ron_h is missing"):
        polynomials = dict(LINEAR["polynomials"])
        del polynomials["ron_h"]
        driver.write_params(tmp_path / "p", LINEAR["scalars"], polynomials)
    with pytest.raises(MeasureError, match="is nan"):
        driver.write_params(tmp_path / "p", {**LINEAR["scalars"], "vcm": math.nan},
                            LINEAR["polynomials"])


@pytest.mark.parametrize("text, message", [
    ("", "0 held values, expected 3"),
    ("0.1\n0.2\n", "2 held values, expected 3"),
    ("0.1\n0.2\n0.3\n0.4\n", "4 held values, expected 3"),
    ("0.1\nx\n0.3\n", "cannot read"),
    ("0.1\ninf\n0.3\n", "not finite"),
])
def test_held_record_must_be_whole(tmp_path, text, message):
    path = tmp_path / "held.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        driver.read_held(path, 3)
    with pytest.raises(MeasureError, match="wrote no record"):
        driver.read_held(tmp_path / "absent.txt", 3)


def test_records_pair_a_quiet_short_record_with_a_noisy_long_one(binary, tmp_path):
    params = good_params(tmp_path)
    held, noisy = driver.records(binary, params, tmp_path, VCM, BIN)
    assert held.size == RECORD and noisy.size == driver.LONG_RECORD
    assert driver.long_bin(BIN) == 1951
    assert np.abs(sine_residual(held, BIN)).max() < 1e-9
    assert np.sqrt(np.mean(sine_residual(noisy, 1951) ** 2)) > 50e-6


def test_power_down_holds_the_outputs_at_vdd_and_wakes_after_the_measured_time(binary,
                                                                                tmp_path):
    params = tmp_path / "pd.params"
    driver.write_params(params, LINEAR["scalars"], LINEAR["polynomials"])
    # pd rises 30 ns into the track of period 10 and falls 30 ns into the hold of period 20
    outp, outn, valid = driver.power_down_run(binary, params, tmp_path, VCM, BIN, 10, 20, 40)
    # entry at the rise that starts period 11, so period 10 still holds its sample
    assert valid[:11].all()
    assert outp[11:22] == pytest.approx(1.2) and outn[11:22] == pytest.approx(1.2)
    # the bias wakes at the rise of period 21 and the first track runs in period 22
    assert not valid[21]
    assert outp[22] != pytest.approx(1.2)
    # pd fell 4.13 us in and wake_s is 1 us, so the held value read at 5.198 us, in period
    # 25, is the first valid one
    assert not valid[:25][11:].any()
    assert valid[25:].all()


def test_power_down_resumes_with_the_same_held_values(binary, tmp_path):
    params = tmp_path / "pd.params"
    driver.write_params(params, LINEAR["scalars"], LINEAR["polynomials"])
    outp, outn, _ = driver.power_down_run(binary, params, tmp_path, VCM, BIN, 10, 20, 40)
    plain = tmp_path / "plain"
    plain.mkdir()
    reference, reference_n, _ = driver.power_down_run(binary, params, plain, VCM, BIN, 60, 61,
                                                      40)
    # after wake-up the track starts from vss, and 97 ns of track leave no trace of that
    assert (outp - outn)[23:] == pytest.approx((reference - reference_n)[23:], abs=1e-9)


@pytest.mark.parametrize("name, value", [("vdd_v", 0.0), ("wake_s", -1e-6)])
def test_power_down_parameters_are_checked(binary, tmp_path, name, value):
    params = tmp_path / "bad.params"
    driver.write_params(params, {**LINEAR["scalars"], name: value}, LINEAR["polynomials"])
    with pytest.raises(MeasureError, match="stopped"):
        driver.run(binary, params, tmp_path / "held.txt", 4, BIN, AMPLITUDE, VCM)


def model_bench():
    spec = importlib.util.spec_from_file_location(
        "model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_bench_takes_the_corners_rate_and_bin(monkeypatch):
    bench = model_bench()
    monkeypatch.delenv("SIGNOFF_TCLK", raising=False)
    monkeypatch.delenv("SIGNOFF_IREF_DC", raising=False)
    monkeypatch.delenv("SIGNOFF_SIGNAL_BIN", raising=False)
    assert bench.corner_rate() == (200e-9, 10e-6)
    assert bench.signal_bin() == 61
    monkeypatch.setenv("SIGNOFF_TCLK", "8e-07")
    monkeypatch.setenv("SIGNOFF_IREF_DC", "2.5e-6")
    monkeypatch.setenv("SIGNOFF_SIGNAL_BIN", "5")
    assert bench.corner_rate() == (800e-9, 2.5e-6)
    assert bench.signal_bin() == 5


@pytest.mark.parametrize("name, text, message", [
    ("SIGNOFF_TCLK", "fast", "is not a number"),
    ("SIGNOFF_IREF_DC", "-1e-6", "must be positive"),
    ("SIGNOFF_TCLK", "nan", "must be positive"),
    ("SIGNOFF_SIGNAL_BIN", "6", "odd whole bin"),
    ("SIGNOFF_SIGNAL_BIN", "61.5", "odd whole bin"),
    ("SIGNOFF_SIGNAL_BIN", "65", "odd whole bin"),
])
def test_bench_refuses_a_garbled_rate_or_bin(monkeypatch, name, text, message):
    bench = model_bench()
    monkeypatch.setenv(name, text)
    with pytest.raises(MeasureError, match=message):
        bench.signal_bin() if name == "SIGNOFF_SIGNAL_BIN" else bench.corner_rate()


def staircase_record(path, columns, levels=None):
    """A model_ron_start record: each input at the staircase's level from 20 ns into each
    track, with the given currents at the read instants."""
    t = np.arange(0, 31 * 200e-9 + 1e-12, 1e-9)
    level = 0.24 + 0.024 * np.clip(np.floor((t - 10e-9) / 200e-9), 0, 30)
    names = list(columns)
    if levels is not None:
        level = np.full(t.shape, levels)
    rows = [t] + [level for _ in names] + \
        [np.full(t.shape, columns[name]) for name in names]
    header = ["time"] + [f"v({name})" for name in names] + [f"i(v{name})" for name in names]
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row)
                                  for row in np.column_stack(rows)]
    path.write_text("\n".join(lines) + "\n")


def test_bench_reads_the_start_terms(tmp_path):
    bench = model_bench()
    # Ron 35 ohm at m = 0, 36.0 ohm rising into the level and 34.2 ohm falling into it
    staircase_record(tmp_path / "ron_start.dat", {"rise": 0.01 / 36.0, "fall": 0.01 / 34.2})
    start = bench.ron_start_curve(tmp_path, 1.2, 200e-9, np.full(31, 35.0))
    assert start.g == pytest.approx(np.full(31, 9.0))
    assert start.h == pytest.approx(np.full(31, 10.0))


def test_bench_refuses_a_missing_or_garbled_start_record(tmp_path):
    bench = model_bench()
    with pytest.raises(FileNotFoundError):
        bench.ron_start_curve(tmp_path, 1.2, 200e-9, np.full(31, 35.0))
    staircase_record(tmp_path / "ron_start.dat", {"rise": 1e-3})
    with pytest.raises(MeasureError, match="v\\(fall\\)"):
        bench.ron_start_curve(tmp_path, 1.2, 200e-9, np.full(31, 35.0))
    staircase_record(tmp_path / "ron_start.dat", {"rise": 1e-3, "fall": 1e-3}, levels=0.6)
    with pytest.raises(MeasureError, match="does not reach the staircase"):
        bench.ron_start_curve(tmp_path, 1.2, 200e-9, np.full(31, 35.0))
    text = (tmp_path / "ron_start.dat").read_text().splitlines()
    text[50] = text[50].replace("e-", "x-", 1)
    (tmp_path / "ron_start.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        bench.ron_start_curve(tmp_path, 1.2, 200e-9, np.full(31, 35.0))
