"""Phase margin of a feedback loop from its return ratio."""

import math
from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.waveform import read_wrdata


@dataclass(frozen=True)
class LoopGain:
    pm_deg: float
    f_unity_hz: float
    dc_gain_db: float
    dc_sign: int


def read_ac(path, names):
    """Frequency and complex vectors from a wrdata file written after an .ac analysis."""
    freq, vectors = read_wrdata(path, names)
    for name, values in vectors.items():
        if not np.iscomplexobj(values):
            raise MeasureError(f"{path}: {name} fills one column, an .ac vector fills two "
                               "(real, imaginary)")
    if freq[0] <= 0:
        raise MeasureError(f"{path}: the first frequency is {freq[0]:.6g} Hz, not positive")
    return freq, vectors


def phase_margin(freq, loop):
    """Phase margin of a loop whose closed-loop gain is A/(1+T), from T over frequency.

    The phase is unwrapped from the lowest frequency, where T must be real and positive,
    and read where |T| first falls through 1, interpolating on log frequency.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.size == 0:
        raise MeasureError("the loop-gain record is empty")
    if loop.shape != freq.shape:
        raise MeasureError(f"the loop-gain record holds {loop.size} values against "
                           f"{freq.size} frequencies")
    if not (np.isfinite(freq).all() and np.isfinite(loop).all()):
        raise MeasureError("the loop-gain record holds a value that is not finite")
    if freq.size < 2:
        raise MeasureError("the loop-gain record holds a single frequency")
    if freq[0] <= 0 or (np.diff(freq) <= 0).any():
        raise MeasureError("the loop-gain frequencies must be positive and increasing")
    if loop[0].real <= 0:
        raise MeasureError(f"T at {freq[0]:.4g} Hz is {loop[0]:.4g}, its real part is not "
                           "positive, so the loop has positive feedback at low frequency")

    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    above = magnitude >= 1
    if not above[0]:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at {freq[0]:.4g} Hz and never crosses 1")
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if not falling.size:
        raise MeasureError(f"|T| stays above 1 up to {freq[-1]:.4g} Hz and never crosses 1")

    index = falling[0]
    log_freq = np.log10(freq[index:index + 2])
    log_magnitude = np.log10(np.maximum(magnitude[index:index + 2], 1e-300))
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    f_unity = 10 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    phase_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    return LoopGain(
        pm_deg=float(180 + phase_unity),
        f_unity_hz=float(f_unity),
        dc_gain_db=20 * math.log10(magnitude[0]),
        dc_sign=1,
    )
