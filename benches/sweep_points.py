#!/usr/bin/env python3
"""sweep_points: the transistors at a few input frequencies and amplitudes, beside the model's sweep."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.fullscale import measure_record  # noqa: E402
from measure.ngspice import bench_deck, bench_environment, run_deck, write_spiceinit  # noqa: E402

FULLSCALE = ROOT / "benches/fullscale.sp"
FULL_SCALE_V = 0.3          # peak a side
# (bin of 128, dBFS); bin 61 at 0 dBFS is the model bench's own transistor run
POINTS = [(5, 0.0), (31, 0.0), (61, -6.0), (61, -20.0)]
EDITS = {
    "fin": ".param tclk=200n iref_dc=10u fin={61/128/tclk}",
    "inp": "vinp sinp 0 sin({vdd/2} 0.3 {fin})",
    "inn": "vinn sinn 0 sin({vdd/2} -0.3 {fin})",
}


def name(signal_bin, dbfs):
    return f"bin{signal_bin}_{'minus' if dbfs < 0 else ''}{abs(dbfs):g}dbfs"


def deck(header, netlist, signal_bin, dbfs):
    text = bench_deck(FULLSCALE, header, netlist,
                      f"sweep point: bin {signal_bin} of 128 at {dbfs:g} dBFS", ["azohold"], ROOT)
    peak = FULL_SCALE_V * 10 ** (dbfs / 20)
    for key, line in EDITS.items():
        if f"\n{line}\n" not in text:
            raise MeasureError(f"{FULLSCALE}: the line {line!r} is missing")
    text = text.replace(EDITS["fin"], f".param tclk=200n iref_dc=10u fin={{{signal_bin}/128/tclk}}")
    text = text.replace(EDITS["inp"], f"vinp sinp 0 sin({{vdd/2}} {peak!r} {{fin}})")
    return text.replace(EDITS["inn"], f"vinn sinn 0 sin({{vdd/2}} {-peak!r} {{fin}})")


def point(run_dir, header, netlist, vdd, signal_bin, dbfs):
    folder = run_dir / name(signal_bin, dbfs)
    folder.mkdir(exist_ok=True)
    write_spiceinit(folder)
    run_deck(folder, "fullscale", deck(header, netlist, signal_bin, dbfs))
    figures, problems, _, _ = measure_record(folder / "fullscale.dat", vdd, signal_bin)
    if "sfdr_db" not in figures:
        raise MeasureError(f"{folder.name}: {'; '.join(problems)}")
    return figures


def main():
    try:
        run_dir, header, netlist, vdd = bench_environment()
        with ThreadPoolExecutor(max_workers=len(POINTS)) as pool:
            jobs = [pool.submit(point, run_dir, header, netlist, vdd, *where) for where in POINTS]
            results = [job.result() for job in jobs]
    except (MeasureError, FileNotFoundError, ValueError) as error:
        print(f"sweep_points: {error}", file=sys.stderr)
        return 1

    rows = ["bin,amplitude_dbfs,sfdr_db,sndr_db"]
    for (signal_bin, dbfs), figures in zip(POINTS, results):
        print(f"sfdr_{name(signal_bin, dbfs)}_db = {figures['sfdr_db']:.5g}")
        print(f"sndr_{name(signal_bin, dbfs)}_db = {figures['sndr_db']:.5g}")
        rows.append(f"{signal_bin},{dbfs:g},{figures['sfdr_db']:.6g},{figures['sndr_db']:.6g}")
    (run_dir / "points.csv").write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
