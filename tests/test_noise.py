import math

import numpy as np
import pytest

from measure import MeasureError
from measure.noise import combine, integrate


def test_white_density():
    freq = np.logspace(0, 9, 91)
    density = np.full(freq.size, 10e-9)
    rms = integrate(freq, density, 1e3, 10e6)
    assert rms == pytest.approx(10e-9 * math.sqrt(10e6 - 1e3), rel=1e-9)


def test_band_edges_between_points():
    freq = np.logspace(0, 9, 10)
    density = np.full(freq.size, 4e-9)
    rms = integrate(freq, density, 3.3e3, 7.7e6)
    assert rms == pytest.approx(4e-9 * math.sqrt(7.7e6 - 3.3e3), rel=1e-9)


def test_flicker_density():
    # Power density K/f integrates to K ln(f_hi/f_lo).
    freq = np.logspace(0, 9, 901)
    density = np.sqrt(1e-12 / freq)
    rms = integrate(freq, density, 10, 1e6)
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e5)), rel=1e-3)


def test_band_outside_record():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="outside the record"):
        integrate(freq, np.full(freq.size, 1e-8), 100, 1e5)
    with pytest.raises(MeasureError, match="outside the record"):
        integrate(freq, np.full(freq.size, 1e-8), 1e4, 1e7)


def test_empty_band():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="empty"):
        integrate(freq, np.full(freq.size, 1e-8), 1e5, 1e4)


def test_nan_density():
    freq = np.logspace(3, 6, 31)
    density = np.full(freq.size, 1e-8)
    density[4] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        integrate(freq, density, 1e4, 1e5)


def test_grid_not_increasing():
    freq = np.logspace(3, 6, 31)
    freq[[3, 4]] = freq[[4, 3]]
    with pytest.raises(MeasureError, match="increasing"):
        integrate(freq, np.full(freq.size, 1e-8), 1e4, 1e5)


def test_combine():
    assert combine(3e-6, 4e-6) == pytest.approx(5e-6)
    assert combine(2e-6) == pytest.approx(2e-6)


def test_combine_rejects_bad_values():
    with pytest.raises(MeasureError):
        combine()
    with pytest.raises(MeasureError):
        combine(1e-6, math.nan)
