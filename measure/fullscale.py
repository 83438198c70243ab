"""Post script of the fullscale bench."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.ngspice import environment, supply_voltage
from measure.spectrum import analyse, folded_bin, power_spectrum
from measure.clock import paired_skews, worst
from measure.waveform import crossings, read_wrdata, value_at

RECORD = 128
SIGNAL_BIN = 61
HOLDS_NEEDED = RECORD + 1
HELD_BEFORE_RISE = 2e-9
# the early instant, 60 ns after clk falls at 5 MS/s, scaled with the clock period
EARLY_FRACTION = 0.3
CM_DRIFT_LIMIT_MV = 0.3
HIGHEST_HARMONIC = 9
PHASE_VECTORS = ("v(xdut.xloop.p1)", "v(xdut.xloop.p1b)")


def complete_holds(t, clk, threshold):
    """(falls, rises) of every hold that starts and ends inside the record."""
    falls = crossings(t, clk, threshold, "fall", name="v(clk)")
    rises = crossings(t, clk, threshold, "rise", name="v(clk)")
    following = np.searchsorted(rises, falls, side="right")
    complete = following < rises.size
    return falls[complete], rises[following[complete]]


def harmonic_at(spur_bin, signal_bin=SIGNAL_BIN):
    """Lowest harmonic of the signal that aliases to spur_bin, or 0 if none up to the ninth."""
    for order in range(2, HIGHEST_HARMONIC + 1):
        if folded_bin(order * signal_bin, RECORD) == spur_bin:
            return order
    return 0


def measure_record(path, vdd, signal_bin=SIGNAL_BIN):
    """Figures of one full-scale record, the problems found, the held samples and their spectrum.

    Raises MeasureError when the record cannot be read or timed.
    """
    t, vectors = read_wrdata(path, ["v(clk)", "v(outp)", "v(outn)"])
    falls, rises = complete_holds(t, vectors["v(clk)"], vdd / 2)
    if falls.size < HOLDS_NEEDED:
        raise MeasureError(f"{path}: {falls.size} complete holds, at least {HOLDS_NEEDED} "
                           "are needed (lead-in plus the 128 measured)")
    falls, rises = falls[-RECORD:], rises[-RECORD:]
    period = (rises[-1] - rises[0]) / (RECORD - 1)
    held_times = rises - HELD_BEFORE_RISE
    early_times = falls + EARLY_FRACTION * period
    short = np.flatnonzero(early_times >= held_times)
    if short.size:
        raise MeasureError(f"{path}: the hold starting at {falls[short[0]]:.9g} s lasts "
                           f"{(rises - falls)[short[0]] * 1e9:.1f} ns, too short to place "
                           "the early and held instants")

    held_p = value_at(t, vectors["v(outp)"], held_times, name="v(outp)")
    held_n = value_at(t, vectors["v(outn)"], held_times, name="v(outn)")
    early_p = value_at(t, vectors["v(outp)"], early_times, name="v(outp)")
    early_n = value_at(t, vectors["v(outn)"], early_times, name="v(outn)")

    held = held_p - held_n
    common = (held_p + held_n) / 2
    figures = {}
    problems = []

    # spectrum
    spectrum = None
    try:
        spectrum = analyse(held, signal_bin, RECORD)
        figures["sfdr_db"] = spectrum.sfdr_db
        figures["sndr_db"] = spectrum.sndr_db
        figures["amplitude_v"] = spectrum.amplitude
        figures["spur_bin"] = spectrum.spur_bin
        figures["spur_harmonic"] = harmonic_at(spectrum.spur_bin, signal_bin)
    except MeasureError as error:
        problems.append(f"held samples: {error}")

    # common mode and settling
    # At bin 61 of 128 sample k + 64 holds minus the difference of sample k, so whatever the
    # held common mode does with the square of the difference repeats between the two halves.
    # Twice the change of the halves' means is then the drift over the record.
    half = RECORD // 2
    cm_drift_mv = abs(common[half:].mean() - common[:half].mean()) * 2e3
    figures["cm_drift_mv"] = cm_drift_mv
    figures["early_error_mv"] = np.abs((early_p - early_n) - held).max() * 1e3
    if cm_drift_mv > CM_DRIFT_LIMIT_MV:
        problems.append(f"common-mode drift of {cm_drift_mv:.3f} mV over the record "
                        f"exceeds {CM_DRIFT_LIMIT_MV} mV")
    return figures, problems, held, spectrum


def phase_skew(path, vdd):
    """p1 to p1b crossing skew over the measured holds and the tracks between them, in ps.

    Each skew is p1b's crossing less p1's, at track start (p1 rising) and at hold start.
    """
    t, vectors = read_wrdata(path, ["v(clk)", *PHASE_VECTORS])
    falls, _ = complete_holds(t, vectors["v(clk)"], vdd / 2)
    if falls.size < RECORD:
        raise MeasureError(f"{path}: {falls.size} complete holds, the skew needs {RECORD}")
    start = falls[-RECORD] - 1e-9
    track, hold = paired_skews(t, *(vectors[name] for name in PHASE_VECTORS), vdd / 2,
                               start, name="p1")
    track_ps, hold_ps = worst(track) * 1e12, worst(hold) * 1e12
    return {"p1_skew_ps": max(abs(track_ps), abs(hold_ps)), "p1_skew_track_ps": track_ps,
            "p1_skew_hold_ps": hold_ps}


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        vdd = supply_voltage()
        figures, problems, held, spectrum = measure_record(run_dir / "fullscale.dat", vdd)
        figures.update(phase_skew(run_dir / "fullscale.dat", vdd))
    except (MeasureError, FileNotFoundError) as error:
        print(f"fullscale: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    plot_path = os.environ.get("AZOHOLD_PLOT")
    if plot_path and spectrum is not None:
        try:
            _plot(plot_path, held, spectrum)
        except (ImportError, OSError) as error:
            problems.append(f"no spectrum plot written to {plot_path}: {error}")

    for problem in problems:
        print(f"fullscale: {problem}", file=sys.stderr)
    return 1 if problems else 0


def _plot(path, held, spectrum):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    power = power_spectrum(held)[1:]
    bins = np.arange(1, power.size + 1)
    dbc = 10 * np.log10(np.maximum(power / power[SIGNAL_BIN - 1], 1e-16))
    floor = min(dbc.min(), -100.0) - 10
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.vlines(bins, floor, dbc, linewidth=1.5)
    axes.set_ylim(floor, 5)
    axes.set_xlabel("bin")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"Held samples: SFDR {spectrum.sfdr_db:.1f} dB, SNDR {spectrum.sndr_db:.1f} dB")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


if __name__ == "__main__":
    sys.exit(main())
