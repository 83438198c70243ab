import math

import numpy as np
import pytest

from measure import MeasureError
from measure.spectrum import analyse, folded_bin

N = 128
SIGNAL = 61
# Harmonics of bin 61 alias in 128 bins: the second (122) to bin 6, the third (183) to bin 55.
SECOND = 6
THIRD = 55


def tone(bin_number, amplitude, phase=0.3, length=N):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * bin_number * n / length + phase)


def dbc(level_db, amplitude=1.0):
    return amplitude * 10 ** (level_db / 20)


def test_harmonic_bins():
    assert folded_bin(2 * SIGNAL, N) == SECOND
    assert folded_bin(3 * SIGNAL, N) == THIRD


def test_third_harmonic():
    samples = 0.2 + tone(SIGNAL, 0.8) + tone(3 * SIGNAL, dbc(-70, 0.8), phase=1.1)
    result = analyse(samples, SIGNAL, N)
    assert result.spur_bin == THIRD
    assert result.sfdr_db == pytest.approx(70.0, abs=0.1)
    assert result.sndr_db == pytest.approx(70.0, abs=0.1)
    assert result.amplitude == pytest.approx(0.8, rel=0.01)
    assert result.signal_bin == SIGNAL


@pytest.mark.parametrize("third_db, second_db, spur_bin", [(-70, -76, THIRD), (-76, -70, SECOND)])
def test_larger_of_two_spurs(third_db, second_db, spur_bin):
    samples = tone(SIGNAL, 1) + tone(3 * SIGNAL, dbc(third_db)) + tone(2 * SIGNAL, dbc(second_db))
    result = analyse(samples, SIGNAL, N)
    assert result.spur_bin == spur_bin
    assert result.sfdr_db == pytest.approx(70.0, abs=0.1)
    expected_sndr = -10 * math.log10(10 ** (-7.0) + 10 ** (-7.6))
    assert result.sndr_db == pytest.approx(expected_sndr, abs=0.1)


def test_spur_at_half_amplitude():
    full = analyse(tone(SIGNAL, 0.5) + tone(3 * SIGNAL, dbc(-70, 0.5)), SIGNAL, N)
    half = analyse(tone(SIGNAL, 0.5) + tone(3 * SIGNAL, dbc(-70, 0.25)), SIGNAL, N)
    assert half.sfdr_db - full.sfdr_db == pytest.approx(20 * math.log10(2), abs=0.01)
    assert full.amplitude == pytest.approx(0.5, rel=0.01)
    assert half.amplitude == pytest.approx(0.5, rel=0.01)


def test_nyquist_spur():
    samples = tone(SIGNAL, 1) + dbc(-65) * np.cos(np.pi * np.arange(N))
    result = analyse(samples, SIGNAL, N)
    assert result.spur_bin == N // 2
    assert result.sfdr_db == pytest.approx(65 - 20 * math.log10(math.sqrt(2)), abs=0.01)


def test_dc_excluded():
    plain = analyse(tone(SIGNAL, 1) + tone(3 * SIGNAL, dbc(-70)), SIGNAL, N)
    offset = analyse(5.0 + tone(SIGNAL, 1) + tone(3 * SIGNAL, dbc(-70)), SIGNAL, N)
    assert offset.sfdr_db == pytest.approx(plain.sfdr_db, abs=1e-6)
    assert offset.sndr_db == pytest.approx(plain.sndr_db, abs=1e-6)


def test_harmonic_next_to_signal_is_accepted():
    # The second harmonic of bin 43 (86) aliases to bin 42, right beside the signal.
    samples = tone(43, 1) + tone(86, dbc(-30))
    result = analyse(samples, 43, N)
    assert result.spur_bin == 42
    assert result.sfdr_db == pytest.approx(30.0, abs=0.1)


def test_longer_record():
    samples = tone(1001, 1, length=4096) + tone(3003, dbc(-80), length=4096)
    result = analyse(samples, 1001, 4096)
    assert result.spur_bin == folded_bin(3003, 4096)
    assert result.sfdr_db == pytest.approx(80.0, abs=0.1)


# records that must fail

@pytest.mark.parametrize("signal_bin", [61.3, 61.05])
def test_non_coherent(signal_bin):
    with pytest.raises(MeasureError, match="not coherent"):
        analyse(tone(signal_bin, 1), SIGNAL, N)


def test_wrong_length():
    with pytest.raises(MeasureError, match="127 samples, expected 128"):
        analyse(tone(SIGNAL, 1)[:-1], SIGNAL, N)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_not_finite(bad):
    samples = tone(SIGNAL, 1)
    samples[17] = bad
    with pytest.raises(MeasureError, match="sample 17"):
        analyse(samples, SIGNAL, N)


@pytest.mark.parametrize("level", [0.0, 0.6])
def test_constant(level):
    with pytest.raises(MeasureError, match="constant"):
        analyse(np.full(N, level), SIGNAL, N)


def test_signal_elsewhere():
    with pytest.raises(MeasureError, match="bin 40 is as large as the signal bin 61"):
        analyse(tone(40, 1) + tone(SIGNAL, 0.1), SIGNAL, N)


def test_signal_bin_out_of_range():
    with pytest.raises(MeasureError, match="signal bin 64"):
        analyse(tone(SIGNAL, 1), 64, N)
