#!/usr/bin/env python3
"""plots: typical performance curves of azohold for the datasheet."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.fullscale import RECORD, SIGNAL_BIN, measure_record  # noqa: E402
from measure.loopgain import phase_margin, read_ac  # noqa: E402
from measure.spectrum import power_spectrum  # noqa: E402
from measure.waveform import read_wrdata, value_at  # noqa: E402

VDD = 1.2
SAMPLE_RATE = 5e6
SFDR_LIMIT_DB = 66
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
RON_LEVELS = 36
RON_PERIOD = 200e-9
RON_READ = 195e-9
SIZE = (6, 3.6)
DPI = 100

# The noise row runs at 85 C only, so its typical run lies in tt_temp_85 and never in tt.
NOISE_FOLDER = "spec/noise/tt_temp_85"

SWEEP_COLUMNS = ["source", "bin", "amplitude_dbfs", "sfdr_db", "sndr_db"]

RUNS = {
    "spectrum": "signoff sim signoff/azohold.toml fullscale --corner tt, extracted core",
    "corners": "signoff run signoff/azohold.toml, row sfdr, extracted core",
    "sweep": "make sweep at tt (model and sweep_points benches), {name}",
    "ron": "signoff sim signoff/azohold.toml ronsweep --corner tt, extracted bootswitch",
    "loop": "signoff sim signoff/azohold.toml stability --corner tt, extracted core",
    "noise": "signoff sim signoff/azohold.toml noise --corner tt (85 C), extracted core",
}


def finished(figure, run):
    figure.text(0.01, 0.015, run, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def number(text, path, line, column):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: line {line}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: line {line}: {column} is {value}")
    return value


def read_table(path, columns):
    """(line, row) pairs of a CSV file that must hold the given columns."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    try:
        # the sweep file opens with comment lines that name its runs
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
        reader = csv.DictReader(lines)
        rows = list(reader)
        header = reader.fieldnames or []
    except (UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"{path}: not a readable CSV file ({error})") from None
    missing = [column for column in columns if column not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return list(enumerate(rows, start=2))


def read_sweep(path):
    rows = []
    for line, row in read_table(path, SWEEP_COLUMNS):
        source = row["source"]
        if source not in ("model", "transistors"):
            raise MeasureError(f"{path}: line {line}: source is {source!r}, "
                               "not model or transistors")
        signal_bin = number(row["bin"], path, line, "bin")
        if not signal_bin.is_integer() or not 0 < signal_bin < RECORD / 2:
            raise MeasureError(f"{path}: line {line}: bin {row['bin']} is not a whole bin "
                               f"from 1 to {RECORD // 2 - 1}")
        sndr = math.nan
        if source == "model" or (row["sndr_db"] or "").strip():
            sndr = number(row["sndr_db"], path, line, "sndr_db")
        rows.append({
            "source": source,
            "bin": int(signal_bin),
            "amplitude": number(row["amplitude_dbfs"], path, line, "amplitude_dbfs"),
            "sfdr": number(row["sfdr_db"], path, line, "sfdr_db"),
            "sndr": sndr,
        })
    return rows


def spectrum_plot(runs):
    path = runs / "spec/fullscale/tt/fullscale.dat"
    _, problems, held, spectrum = measure_record(path, vdd=VDD)
    if problems:
        raise MeasureError(f"{path}: {'; '.join(problems)}")

    power = power_spectrum(held)[1:]
    bins = np.arange(1, power.size + 1)
    dbc = 10 * np.log10(np.maximum(power / power[SIGNAL_BIN - 1], 1e-16))
    floor = min(dbc.min(), -100.0) - 10

    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.vlines(bins, floor, dbc, linewidth=1.5)
    axes.set_xlim(0, RECORD // 2 + 1)
    axes.set_ylim(floor, 5)
    axes.set_xlabel("bin")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"Held samples at tt: SFDR {spectrum.sfdr_db:.1f} dB, "
                   f"SNDR {spectrum.sndr_db:.1f} dB")
    axes.grid(True, alpha=0.3)
    return finished(figure, RUNS["spectrum"])


def corners_plot(signoff):
    path = signoff / "spec/values.csv"
    sfdr = {}
    for line, row in read_table(path, ["row", "where", "value", "unit"]):
        if row["row"] != "sfdr":
            continue
        corner = row["where"]
        if corner not in CORNERS:
            raise MeasureError(f"{path}: line {line}: sfdr at {corner!r}, which is not one "
                               f"of {', '.join(CORNERS)}")
        if corner in sfdr:
            raise MeasureError(f"{path}: line {line}: a second sfdr at {corner}")
        if row["unit"] != "dB":
            raise MeasureError(f"{path}: line {line}: sfdr in {row['unit']!r}, not dB")
        sfdr[corner] = number(row["value"], path, line, "value")
    missing = [corner for corner in CORNERS if corner not in sfdr]
    if missing:
        raise MeasureError(f"{path}: no sfdr at {', '.join(missing)}")

    values = [sfdr[corner] for corner in CORNERS]
    figure, axes = pyplot.subplots(figsize=SIZE)
    bars = axes.bar(CORNERS, values, width=0.6)
    axes.bar_label(bars, fmt="%.1f", padding=2)
    axes.axhline(SFDR_LIMIT_DB, color="C3", linewidth=1.2, label=f"limit {SFDR_LIMIT_DB} dB")
    axes.set_ylim(0, max(values) + 12)
    axes.set_ylabel("SFDR (dB)")
    axes.set_title("SFDR at each corner, full scale at 5 MS/s, extracted core")
    axes.legend(loc="lower right")
    axes.grid(True, axis="y", alpha=0.3)
    return finished(figure, RUNS["corners"])


def draw_sweep(rows, position, xlabel, title, run):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for key, label, colour in (("sfdr", "SFDR", "C0"), ("sndr", "SNDR", "C1")):
        model = sorted((position(row), row[key]) for row in rows if row["source"] == "model")
        # Transistor transients carry no device noise, so only their SFDR is comparable.
        transistors = [(position(row), row[key]) for row in rows
                       if row["source"] == "transistors" and key == "sfdr"]
        if model:
            axes.plot(*zip(*model), "-", color=colour,
                      label=f"{label}, model" + (", 4096 samples with noise" if key == "sndr" else ""))
        if transistors:
            axes.plot(*zip(*transistors), "o", color=colour, label=f"{label}, transistors")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("dB")
    axes.set_title(title)
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    return finished(figure, run)


def sweep_frequency_plot(sweep, path):
    rows = [row for row in sweep if abs(row["amplitude"]) < 1e-6]
    if not rows:
        raise MeasureError(f"{path}: no rows at 0 dBFS")
    return draw_sweep(rows, lambda row: row["bin"] / RECORD * SAMPLE_RATE / 1e6,
                      "input frequency (MHz)", "SFDR and SNDR against frequency, 0 dBFS",
                      RUNS["sweep"].format(name=path.name))


def sweep_amplitude_plot(sweep, path):
    rows = [row for row in sweep if row["bin"] == SIGNAL_BIN]
    if not rows:
        raise MeasureError(f"{path}: no rows at bin {SIGNAL_BIN}")
    frequency = SIGNAL_BIN / RECORD * SAMPLE_RATE / 1e6
    return draw_sweep(rows, lambda row: row["amplitude"],
                      "input amplitude (dBFS, 0 dBFS = 0.6 V peak differential)",
                      f"SFDR and SNDR against amplitude, {frequency:.2f} MHz",
                      RUNS["sweep"].format(name=path.name))


def ron_plot(runs):
    path = runs / "spec/ronsweep/tt/ronsweep.dat"
    names = ["v(in)", "boot_ron", "tg_ron"]
    t, vectors = read_wrdata(path, names)
    times = np.arange(RON_LEVELS) * RON_PERIOD + RON_READ
    level, boot, gate = (value_at(t, vectors[name], times, name=f"{path}: {name}")
                         for name in names)

    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(level, boot, "o-", markersize=3, label="bootstrapped switch")
    axes.plot(level, gate, "s-", markersize=3, label="transmission gate")
    axes.set_xlabel("input (V)")
    axes.set_ylabel("on-resistance (ohm)")
    axes.set_title("Switch on-resistance in track at tt")
    axes.legend()
    axes.grid(True, alpha=0.3)
    return finished(figure, RUNS["ron"])


def loop_plot(runs):
    path = runs / "spec/stability/tt/loop_dm.dat"
    freq, vectors = read_ac(path, ["loop_dm"])
    loop = vectors["loop_dm"]
    margin = phase_margin(freq, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    figure, (gain_axes, phase_axes) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE)
    gain_axes.semilogx(freq, 20 * np.log10(np.abs(loop)))
    gain_axes.axhline(0, color="0.5", linewidth=0.8)
    gain_axes.set_ylabel("|T| (dB)")
    phase_axes.semilogx(freq, phase)
    phase_axes.axhline(-180, color="0.5", linewidth=0.8)
    phase_axes.vlines(margin.f_unity_hz, -180, margin.pm_deg - 180, color="C3", linewidth=2)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.annotate(f"{margin.pm_deg:.1f} deg ",
                        (margin.f_unity_hz, margin.pm_deg / 2 - 180),
                        color="C3", fontsize=8, ha="right", va="center")
    for axes in (gain_axes, phase_axes):
        axes.axvline(margin.f_unity_hz, color="C3", linestyle="--", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    gain_axes.set_title(f"Differential loop in hold: unity gain {margin.f_unity_hz / 1e6:.1f} "
                        f"MHz, margin {margin.pm_deg:.1f} deg", fontsize=11)
    return finished(figure, RUNS["loop"])


def noise_plot(runs):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for phase, label in (("hold", "hold, at the output"),
                         ("track", "track, across the sampling capacitors")):
        path = runs / NOISE_FOLDER / f"{phase}_noise.dat"
        freq, vectors = read_wrdata(path, ["onoise_spectrum"])
        axes.loglog(freq, vectors["onoise_spectrum"], label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise (V/sqrt(Hz))")
    axes.set_title("Differential noise density at tt, 85 C")
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    return finished(figure, RUNS["noise"])


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's typical performance curves.")
    parser.add_argument("--runs", type=Path, required=True,
                        help="out folder of the typical-corner run")
    parser.add_argument("--signoff", type=Path, required=True,
                        help="sign-off folder of azohold")
    parser.add_argument("--sweep", type=Path, required=True,
                        help="CSV of the model and transistor sweeps")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    args = parser.parse_args()

    # Every figure is drawn before any file is written, so a bad input leaves no new plot.
    try:
        sweep = read_sweep(args.sweep)
        figures = {
            "datasheet_spectrum.png": spectrum_plot(args.runs),
            "datasheet_sfdr_corners.png": corners_plot(args.signoff),
            "datasheet_sweep_frequency.png": sweep_frequency_plot(sweep, args.sweep),
            "datasheet_sweep_amplitude.png": sweep_amplitude_plot(sweep, args.sweep),
            "datasheet_ron.png": ron_plot(args.runs),
            "datasheet_loop.png": loop_plot(args.runs),
            "datasheet_noise.png": noise_plot(args.runs),
        }
        args.out.mkdir(parents=True, exist_ok=True)
        for name, figure in figures.items():
            figure.savefig(args.out / name, dpi=DPI)
    except (ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for name in figures:
        print(args.out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
