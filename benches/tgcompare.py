#!/usr/bin/env python3
"""tgcompare: SFDR of azohold against the same track-and-hold on transmission gates."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.fullscale import measure_record  # noqa: E402
from measure.ngspice import bench_deck, bench_environment, run_deck, write_spiceinit  # noqa: E402

# Both runs take the fullscale testbench as it is, with only the device under test swapped.
FULLSCALE = ROOT / "benches/fullscale.sp"
DUT_LINE = "xdut vdd 0 inp inn outp outn clk iref 0 azohold"


def deck(header, netlist, subcircuit):
    text = bench_deck(FULLSCALE, header, netlist,
                      f"tgcompare: {subcircuit} sampling a full-scale sine at bin 61 of 128",
                      [subcircuit], ROOT)
    if f"\n{DUT_LINE}\n" not in text:
        raise MeasureError(f"{FULLSCALE}: the line {DUT_LINE!r} is missing")
    return text.replace(f"\n{DUT_LINE}\n", f"\n{DUT_LINE.replace(' azohold', ' ' + subcircuit)}\n")


def run(run_dir, header, netlist, vdd, subcircuit):
    folder = run_dir / subcircuit
    folder.mkdir(exist_ok=True)
    write_spiceinit(folder)
    run_deck(folder, "fullscale", deck(header, netlist, subcircuit))
    figures, problems, _, _ = measure_record(folder / "fullscale.dat", vdd)
    if "sfdr_db" not in figures:
        raise MeasureError(f"{subcircuit}: {'; '.join(problems)}")
    return figures["sfdr_db"]


def main():
    try:
        run_dir, header, netlist, vdd = bench_environment()

        # the two runs side by side, one ngspice thread each
        samplers = ("azohold", "azohold_tg")
        with ThreadPoolExecutor(max_workers=len(samplers)) as pool:
            futures = {name: pool.submit(run, run_dir, header, netlist, vdd, name)
                       for name in samplers}
        sfdr = {name: future.result() for name, future in futures.items()}
    except (MeasureError, FileNotFoundError, ValueError) as error:
        print(f"tgcompare: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_bootstrapped_db = {sfdr['azohold']:.4g}")
    print(f"sfdr_tg_db = {sfdr['azohold_tg']:.4g}")
    print(f"sfdr_gain_db = {sfdr['azohold'] - sfdr['azohold_tg']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
