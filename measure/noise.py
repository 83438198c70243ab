"""Integrated output noise."""

import math

import numpy as np

from measure import MeasureError


def integrate(freq, density, f_lo, f_hi):
    """RMS noise over [f_lo, f_hi] from a density in V/sqrt(Hz).

    The power density is integrated by the trapezoid rule on the given grid. At the band
    edges it is interpolated linearly against log frequency.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise MeasureError("the noise record needs at least two frequencies")
    if density.shape != freq.shape:
        raise MeasureError(f"the noise record holds {density.size} densities against "
                           f"{freq.size} frequencies")
    if not (np.isfinite(freq).all() and np.isfinite(density).all()):
        raise MeasureError("the noise record holds a value that is not finite")
    if freq[0] <= 0 or (np.diff(freq) <= 0).any():
        raise MeasureError("the noise frequencies must be positive and increasing")
    if (density < 0).any():
        raise MeasureError("the noise record holds a negative density")
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"band {f_lo:.6g} Hz to {f_hi:.6g} Hz is empty or not positive")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise MeasureError(f"band {f_lo:.6g} Hz to {f_hi:.6g} Hz reaches outside the record "
                           f"({freq[0]:.6g} Hz to {freq[-1]:.6g} Hz)")

    power = density**2
    inside = (freq > f_lo) & (freq < f_hi)
    edges = np.interp(np.log10([f_lo, f_hi]), np.log10(freq), power)
    grid = np.concatenate(([f_lo], freq[inside], [f_hi]))
    values = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))


def combine(*rms):
    """Root-sum-square of uncorrelated rms values."""
    values = np.asarray(rms, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to combine")
    if not np.isfinite(values).all() or (values < 0).any():
        raise MeasureError(f"cannot combine {list(rms)}: every value must be finite and not negative")
    return math.sqrt(float(np.sum(values**2)))


# OTA devices by their nets, so the split holds for the schematic and the extracted cell,
# whose devices are renumbered
OTA_GROUPS = (
    ("input pair", {"inp", "inn"}),
    ("first-stage loads", {"lcm", "vbn"}),
    ("second stage", {"outp", "outn", "track"}),
)


def ota_groups(netlist_text, subcircuit="ota"):
    """Group of every device in the OTA subcircuit, by the nets it touches.

    The input pair has its gate on inp or inn and the first-stage loads on lcm or vbn (a
    resistor counts by its two ends). The second stage is the rest that touches an output
    or track. Capacitors make no noise and are left out, and the tail falls in no group.
    """
    devices = {}
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit:
            inside = True
            continue
        if keyword == ".ends" and inside:
            break
        if not inside or keyword[0] not in "xr":
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word]
        model = nets.pop() if keyword[0] == "x" else ""
        if "cap" in model:
            continue
        if model.startswith("sg13_lv_"):
            if len(nets) != 4:
                raise MeasureError(f"{subcircuit}: {words[0]} has {len(nets)} nets, not four")
            gate, terminals = {nets[1]}, set(nets[:3])
        else:
            gate = terminals = set(nets[:2])
        for group, marks in OTA_GROUPS:
            if (terminals if group == "second stage" else gate) & marks:
                devices[keyword] = group
                break
    if not inside:
        raise MeasureError(f"no subcircuit {subcircuit} in the netlist")
    if not devices:
        raise MeasureError(f"subcircuit {subcircuit} holds no device with noise")
    return devices
