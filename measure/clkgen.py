"""Post script of the clkgen bench: phase timing and complement skew in the whole circuit."""

import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.clock import paired_skews, worst
from measure.ngspice import environment, supply_voltage
from measure.waveform import crossings, read_wrdata

PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b")
PERIODS = 6
WAIT_RANGE_NS = (2.0, 5.0)


def vector_name(phase):
    return f"v(xdut.xloop.{phase})"


def first_after(times, instants, name):
    """For each instant, the first time in times after it."""
    index = np.searchsorted(times, instants, side="right")
    if (index >= times.size).any():
        raise MeasureError(f"{name}: no crossing after {instants[index >= times.size][0]:.9g} s")
    return times[index]


def nearer_limit(values, low, high):
    """The value closest to either end of the window [low, high]."""
    values = np.asarray(values, dtype=float)
    lowest, highest = values.min(), values.max()
    return lowest if lowest - low <= high - highest else highest


def phase_timing(t, clk, phases, level, periods=PERIODS):
    """Figures of the last `periods` clock periods, each the worst of those periods.

    phases maps p1, p1b, p1e, p1eb, p2 and p2b to their waveforms.
    """
    rises = crossings(t, clk, level, "rise", name="clk")
    falls = crossings(t, clk, level, "fall", name="clk")
    # a period runs from a clk rise to the next, with its fall inside
    starts = rises[:-1][np.searchsorted(falls, rises[:-1]) < falls.size]
    starts = starts[starts < rises[-1]]
    if starts.size < periods:
        raise MeasureError(f"{starts.size} complete clock periods, {periods} are needed")
    starts = starts[-periods:]
    start = starts[0] - 0.5 * (starts[1] - starts[0]) if periods > 1 else starts[0] - 1e-9
    falls = first_after(falls, starts, "clk fall")

    edges = {}
    for name in ("p1", "p1e", "p2"):
        edges[f"{name} rise"] = crossings(t, phases[name], level, "rise", name=name)
        edges[f"{name} fall"] = crossings(t, phases[name], level, "fall", name=name)

    down_p1e = first_after(edges["p1e fall"], falls, "p1e")
    down_p1 = first_after(edges["p1 fall"], falls, "p1")
    up_p2 = first_after(edges["p2 rise"], down_p1, "p2")
    down_p2 = first_after(edges["p2 fall"], starts - 2e-9, "p2")
    up_p1e = first_after(edges["p1e rise"], down_p2, "p1e")
    up_p1 = first_after(edges["p1 rise"], down_p2, "p1")

    figures = {
        "p1e_lead_ns": (down_p1 - down_p1e).min() * 1e9,
        "p2_wait_ns": nearer_limit((up_p2 - down_p1) * 1e9, *WAIT_RANGE_NS),
        "p2_lead_ns": (np.minimum(up_p1, up_p1e) - down_p2).min() * 1e9,
        "p1e_early_rise_ns": (up_p1 - up_p1e).min() * 1e9,
        "clk_to_p1e_ns": (down_p1e - falls).max() * 1e9,
        "track_ns": (down_p1 - up_p1).min() * 1e9,
    }

    for name, complement in (("p1", "p1b"), ("p1e", "p1eb"), ("p2", "p2b")):
        rising, falling = paired_skews(t, phases[name], phases[complement], level, start, name)
        if name == "p1":
            figures["p1_skew_track_ps"] = worst(rising) * 1e12
            figures["p1_skew_hold_ps"] = worst(falling) * 1e12
            figures["p1_skew_ps"] = max(abs(figures["p1_skew_track_ps"]),
                                        abs(figures["p1_skew_hold_ps"]))
        else:
            figures[f"{name}_skew_ps"] = abs(worst(np.concatenate([rising, falling]))) * 1e12
    return figures


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        vdd = supply_voltage()
        names = ["v(clk)"] + [vector_name(phase) for phase in PHASES]
        t, vectors = read_wrdata(run_dir / "clkgen.dat", names)
        phases = {phase: vectors[vector_name(phase)] for phase in PHASES}
        figures = phase_timing(t, vectors["v(clk)"], phases, vdd / 2)
    except (MeasureError, FileNotFoundError) as error:
        print(f"clkgen: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
