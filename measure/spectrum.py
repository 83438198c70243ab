"""SFDR and SNDR of a coherently sampled record."""

import math
from dataclasses import dataclass

import numpy as np

from measure import MeasureError

# A coherent tone fills its own bin only, while a tone just 0.01 bin off frequency leaks
# into both neighbours at about -40 dBc. A neighbour closer than this to the signal
# therefore rejects the record, unless one of the low harmonics folds onto it.
LEAKAGE_MARGIN_DB = 40.0


@dataclass(frozen=True)
class Spectrum:
    sfdr_db: float
    sndr_db: float
    amplitude: float
    signal_bin: int
    spur_bin: int


def power_spectrum(samples):
    """Mean-square power in each bin from DC to N/2, with a rectangular window."""
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    power = np.abs(np.fft.rfft(samples)) ** 2 / length**2
    power[1:(length + 1) // 2] *= 2
    return power


def folded_bin(frequency_bin, length):
    """Bin in 0 to N/2 that a tone at any bin aliases to."""
    frequency_bin %= length
    return min(frequency_bin, length - frequency_bin)


def analyse(samples, signal_bin, length, harmonics=5):
    """Measure a record of exactly `length` samples with the fundamental at `signal_bin`.

    Powers are taken from bins 1 to N/2, so DC never counts. SFDR compares the fundamental
    with the largest other bin and SNDR with the sum of all other bins. amplitude is the
    peak amplitude of the fundamental. Harmonics 2 to `harmonics` are only used to excuse
    a neighbour bin from the coherence check.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size != length:
        raise MeasureError(f"record holds {samples.size} samples, expected {length}")
    if not np.isfinite(samples).all():
        index = int(np.flatnonzero(~np.isfinite(samples))[0])
        raise MeasureError(f"sample {index} of the record is {samples[index]}")
    if np.ptp(samples) == 0:
        raise MeasureError(f"record is constant at {samples[0]:.6g}, it holds no signal")
    if not 0 < signal_bin < length / 2:
        raise MeasureError(f"signal bin {signal_bin} lies outside bins 1 to {length // 2 - 1}")

    power = power_spectrum(samples)
    signal = power[signal_bin]
    others = power.copy()
    others[0] = 0.0
    others[signal_bin] = 0.0
    spur_bin = int(np.argmax(others))
    if others[spur_bin] >= signal:
        raise MeasureError(f"bin {spur_bin} is as large as the signal bin {signal_bin}, "
                           "so the record holds no coherent tone at that bin")

    # coherence
    excused = {folded_bin(order * signal_bin, length) for order in range(2, harmonics + 1)}
    for neighbour in (signal_bin - 1, signal_bin + 1):
        if neighbour == 0 or neighbour in excused:
            continue
        if power[neighbour] * 10 ** (LEAKAGE_MARGIN_DB / 10) >= signal:
            below_db = 10 * math.log10(signal / power[neighbour])
            raise MeasureError(f"bin {neighbour} lies only {below_db:.1f} dB below the signal "
                               f"bin {signal_bin}, so the record is not coherent")

    if others[spur_bin] == 0:
        raise MeasureError("no power outside the signal bin, so SFDR and SNDR are unbounded")
    return Spectrum(
        sfdr_db=10 * math.log10(signal / others[spur_bin]),
        sndr_db=10 * math.log10(signal / others.sum()),
        amplitude=math.sqrt(2 * signal),
        signal_bin=signal_bin,
        spur_bin=spur_bin,
    )


def harmonic_dbc(samples, signal_bin, order):
    """Power of the order-th harmonic, at the bin it folds to, against the fundamental (dBc).

    A harmonic that folds onto the signal bin or onto DC cannot be told apart, and fails.
    """
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    if order < 2:
        raise MeasureError(f"harmonic order {order} is below 2")
    if not 0 < signal_bin < length / 2:
        raise MeasureError(f"signal bin {signal_bin} lies outside bins 1 to {length // 2 - 1}")
    harmonic_bin = folded_bin(order * signal_bin, length)
    if harmonic_bin in (0, signal_bin):
        raise MeasureError(f"harmonic {order} of bin {signal_bin} folds onto bin "
                           f"{harmonic_bin} of {length}")
    power = power_spectrum(samples)
    if power[signal_bin] == 0:
        raise MeasureError(f"the signal bin {signal_bin} is empty")
    return 10 * math.log10(max(power[harmonic_bin], 1e-300) / power[signal_bin])
