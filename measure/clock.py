"""Crossing skew between a clock phase and its complement."""

import numpy as np

from measure import MeasureError
from measure.waveform import crossings

# a complement crossing farther than this from its phase's crossing is taken as missing
PAIR_WINDOW = 1e-9


def paired_skews(t, phase, complement, level, start=0.0, name="phase"):
    """Skews at each edge of phase after start, as (rising, falling) arrays in seconds.

    Each skew is the complement's opposite crossing less the phase's own: at a rising edge
    of phase the falling crossing of complement, and the other way round. A positive skew
    means the complement crosses late. Every edge must have its complement within
    PAIR_WINDOW, and both edges must occur at least once.
    """
    t = np.asarray(t, dtype=float)
    keep = t >= start
    if keep.sum() < 2:
        raise MeasureError(f"{name}: fewer than two points after {start:.9g} s")
    t, phase, complement = t[keep], np.asarray(phase)[keep], np.asarray(complement)[keep]

    skews = []
    for own, other in (("rise", "fall"), ("fall", "rise")):
        edges = crossings(t, phase, level, own, name=name)
        partners = crossings(t, complement, level, other, name=f"{name} complement")
        if edges.size == 0:
            raise MeasureError(f"{name}: no {own} crossing after {start:.9g} s")
        if partners.size == 0:
            raise MeasureError(f"{name} complement: no {other} crossing after {start:.9g} s")
        nearest = np.abs(partners[None, :] - edges[:, None]).argmin(axis=1)
        skew = partners[nearest] - edges
        unpaired = np.flatnonzero(np.abs(skew) > PAIR_WINDOW)
        if unpaired.size:
            raise MeasureError(f"{name}: the {own} crossing at {edges[unpaired[0]]:.9g} s has "
                               f"no {other} crossing of its complement within "
                               f"{PAIR_WINDOW * 1e9:g} ns")
        skews.append(skew)
    return skews[0], skews[1]


def worst(skews):
    """The skew of largest magnitude, with its sign."""
    skews = np.asarray(skews, dtype=float)
    if skews.size == 0:
        raise MeasureError("no skew to judge")
    return float(skews[np.argmax(np.abs(skews))])
