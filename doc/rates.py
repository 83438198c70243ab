#!/usr/bin/env python3
"""rates: the rate-scaled characterisation of make rates as a table and a datasheet curve."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
# corner suffix: (sample rate in MS/s, iref in uA)
RATES = {"": (5.0, 10.0), "_2m5": (2.5, 5.0), "_1m25": (1.25, 2.5)}

# (bench, figure in its post.log or run.log, column)
FIGURES = [
    ("fullscale", "sfdr_db", "sfdr_db"),
    ("fullscale", "early_error_mv", "early_error_mv"),
    ("fullscale", "p1_skew_ps", "p1_skew_ps"),
    ("fullscale", "power_mw", "power_mw"),
    ("stability", "pm_dm_deg", "pm_dm_deg"),
    ("stability", "pm_cm_deg", "pm_cm_deg"),
    ("powerdown", "wake_us", "wake_us"),
    ("powerdown", "pd_current_ua", "pd_current_ua"),
    ("clkgen", "p1e_lead_ns", "p1e_lead_ns"),
    ("clkgen", "p2_wait_ns", "p2_wait_ns"),
    ("clkgen", "p2_lead_ns", "p2_lead_ns"),
    ("startup", "ready_us", "startup_us"),
    ("stress", "vmax_v", "vstress_v"),
    ("noise", "noise_uvrms", "noise_uv"),
]
COLUMNS = ["rate_msps", "iref_ua", "corner"] + [column for _, _, column in FIGURES]
RUN = "make rates (runs/rates.toml), schematic clkgen and bias, extracted core"


def figures_of(folder):
    """name = value lines of a run's logs: ngspice's run.log and the post.log of a deck bench,
    or the command.log of a command bench."""
    values = {}
    logs = [folder / "command.log"] if (folder / "command.log").is_file() else \
        [folder / "run.log", folder / "post.log"]
    for path in logs:
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no such file")
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    values[match[1]] = float(match[2])
                except ValueError:
                    continue
    return values


def collect(runs):
    """One row for each corner and rate found under the spec folders of the given runs."""
    rows = {}
    for run in runs:
        for bench, name, column in FIGURES:
            bench_folder = run / "spec" / bench
            if not bench_folder.is_dir():
                continue
            for folder in sorted(bench_folder.iterdir()):
                # the CI row pm_dm_1m25 runs ff_hot_1m25 again under its own name
                if "_tclk_" in folder.name:
                    continue
                point = re.sub(r"_(vdd|temp)_[\d.]+$", "", folder.name)
                match = re.fullmatch(rf"({'|'.join(CORNERS)})(_2m5|_1m25)?", point)
                if not match:
                    raise ValueError(f"{folder}: {point!r} is no corner and rate of make rates")
                rate, iref = RATES[match[2] or ""]
                row = rows.setdefault((rate, match[1]), {"rate_msps": rate, "iref_ua": iref,
                                                         "corner": match[1]})
                values = figures_of(folder)
                if name not in values:
                    raise ValueError(f"{folder}: no figure {name}")
                row[column] = values[name]
    if not rows:
        raise ValueError(f"no run of make rates under {', '.join(map(str, runs))}")
    # 5 MS/s is run for its power, SFDR and margins alone, beside the CI run
    for (rate, corner), row in rows.items():
        missing = [column for column in COLUMNS if column not in row]
        if rate != 5.0 and missing:
            raise ValueError(f"no {', '.join(missing)} at {corner} and {rate:g} MS/s")
    return [rows[key] for key in sorted(rows, key=lambda key: (-key[0], CORNERS.index(key[1])))]


def write_table(rows, path):
    with open(path, "w", newline="") as out:
        out.write(f"# written by doc/rates.py from {RUN}\n")
        writer = csv.DictWriter(out, COLUMNS, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def draw(rows, path):
    figure, axes = pyplot.subplots(1, 3, figsize=(9, 3.4))
    panels = [("power_mw", "power at tt (mW)", ["tt"]), ("sfdr_db", "SFDR (dB)", CORNERS),
              ("pm_dm_deg", "differential phase margin (deg)", CORNERS)]
    limits = {"sfdr_db": 66, "pm_dm_deg": 55}
    for axis, (column, label, corners) in zip(axes, panels):
        for corner in corners:
            points = sorted((row["rate_msps"], row[column]) for row in rows
                            if row["corner"] == corner and not math.isnan(row.get(column, math.nan)))
            if points:
                axis.plot(*zip(*points), marker="o", label=corner)
        if column in limits:
            axis.axhline(limits[column], color="C3", linewidth=1.0)
        axis.set_xscale("log", base=2)
        axis.set_xticks([1.25, 2.5, 5], ["1.25", "2.5", "5"])
        axis.set_xlabel("sample rate (MS/s)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[1].legend(fontsize=7)
    figure.text(0.01, 0.015, RUN + ", iref in proportion to the rate", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description="Tabulate and draw the rate-scaled runs.")
    parser.add_argument("runs", type=Path, nargs="+", help="out folders of signoff sim")
    parser.add_argument("--table", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    args = parser.parse_args()
    try:
        rows = collect(args.runs)
        write_table(rows, args.table)
        draw(rows, args.plot)
    except (ValueError, OSError) as error:
        print(f"rates: {error}", file=sys.stderr)
        return 1
    print(args.table)
    print(args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
