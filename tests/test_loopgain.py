import math

import numpy as np
import pytest

from measure import MeasureError
from measure.loopgain import phase_margin, read_ac


# Two-pole loop T(f) = A0 / ((1 + j f/P1) (1 + j f/P2)) with unity gain at F_UNITY and
# 60 deg margin: the poles must take 120 deg there, so atan(F_UNITY/P2) = 120 deg -
# atan(F_UNITY/P1), and A0 sets |T(F_UNITY)| = 1. With P1 = 10 kHz this gives
# P2 = 17.281 MHz and A0 = 1155.4 (61.25 dB).
F_UNITY = 10e6
P1 = 10e3
P2 = F_UNITY / math.tan(math.radians(120) - math.atan(F_UNITY / P1))
A0 = abs((1 + 1j * F_UNITY / P1) * (1 + 1j * F_UNITY / P2))


def two_pole(freq, gain=A0):
    return gain / ((1 + 1j * freq / P1) * (1 + 1j * freq / P2))


def grid():
    # 20 points a decade, placed so that no point falls on F_UNITY
    return np.logspace(0.025, 10.025, 201)


def test_two_pole_margin():
    result = phase_margin(grid(), two_pole(grid()))
    assert result.pm_deg == pytest.approx(60.0, abs=0.5)
    assert result.f_unity_hz == pytest.approx(F_UNITY, rel=0.02)
    assert result.dc_gain_db == pytest.approx(20 * math.log10(A0), abs=0.01)
    assert result.dc_sign == 1


def test_constants():
    assert P2 == pytest.approx(17.281e6, rel=1e-4)
    assert A0 == pytest.approx(1155.4, rel=1e-4)


def test_positive_feedback():
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(grid(), -two_pole(grid()))


def test_no_crossing_below():
    with pytest.raises(MeasureError, match="never crosses 1"):
        phase_margin(grid(), two_pole(grid(), gain=0.5))


def test_no_crossing_above():
    freq = np.logspace(0, 5, 51)
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin(freq, two_pole(freq))


def test_empty_record():
    with pytest.raises(MeasureError, match="empty"):
        phase_margin([], [])


def test_mismatched_lengths():
    with pytest.raises(MeasureError, match="200 values against 201"):
        phase_margin(grid(), two_pole(grid())[:-1])


def test_nan_in_loop():
    loop = two_pole(grid())
    loop[50] = complex(np.nan, 0)
    with pytest.raises(MeasureError, match="not finite"):
        phase_margin(grid(), loop)


def test_frequency_not_increasing():
    freq = grid()
    freq[10], freq[11] = freq[11], freq[10]
    with pytest.raises(MeasureError, match="increasing"):
        phase_margin(freq, two_pole(freq))


# .ac files

def test_read_ac_round_trip(write_wrdata):
    freq = grid()
    loop = two_pole(freq)
    path = write_wrdata("loop.dat", ["frequency", "loop", "loop"], [freq, loop.real, loop.imag])
    freq_read, vectors = read_ac(path, ["loop"])
    assert phase_margin(freq_read, vectors["loop"]).pm_deg == pytest.approx(60.0, abs=0.5)


def test_read_ac_ngspice_sample(ngspice_samples):
    freq, vectors = read_ac(ngspice_samples / "ac_sample.dat", ["v(out)"])
    assert freq[0] == 1e3 and np.iscomplexobj(vectors["v(out)"])


def test_read_ac_empty(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty file"):
        read_ac(path, ["loop"])


def test_read_ac_garbled(tmp_path, ngspice_samples):
    lines = (ngspice_samples / "ac_sample.dat").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path = tmp_path / "loop.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="loop.dat: line 8 is not a row of numbers"):
        read_ac(path, ["v(out)"])


def test_read_ac_real_vector(write_wrdata):
    freq = grid()
    path = write_wrdata("noise.dat", ["frequency", "onoise_spectrum"], [freq, freq * 0 + 1e-8])
    with pytest.raises(MeasureError, match="onoise_spectrum fills one column"):
        read_ac(path, ["onoise_spectrum"])
