#!/usr/bin/env python3
"""tgcompare: SFDR of azohold against the same track-and-hold on transmission gates."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.fullscale import measure_record  # noqa: E402
from measure.ngspice import environment, run_deck, write_spiceinit  # noqa: E402

# Both runs take the fullscale testbench as it is, with only the device under test swapped.
FULLSCALE = ROOT / "benches/fullscale.sp"
DUT_LINE = "xdut vdd 0 inp inn outp outn clk iref azohold"


def deck(header, netlist, subcircuit):
    lines = FULLSCALE.read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include")]
    if DUT_LINE not in body:
        raise MeasureError(f"{FULLSCALE}: the line {DUT_LINE!r} is missing")
    body = [line.replace(" azohold", f" {subcircuit}") if line == DUT_LINE else line
            for line in body]
    return "\n".join([
        f"tgcompare: {subcircuit} sampling a full-scale sine at bin 61 of 128",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuits/{subcircuit}.sp",
        *body,
        "",
    ])


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        sfdr = {}
        for subcircuit in ("azohold", "azohold_tg"):
            folder = run_dir / subcircuit
            folder.mkdir(exist_ok=True)
            write_spiceinit(folder)
            run_deck(folder, "fullscale", deck(header, netlist, subcircuit))
            figures, problems, _, _ = measure_record(folder / "fullscale.dat", vdd)
            if "sfdr_db" not in figures:
                raise MeasureError(f"{subcircuit}: {'; '.join(problems)}")
            sfdr[subcircuit] = figures["sfdr_db"]
    except (MeasureError, FileNotFoundError, ValueError) as error:
        print(f"tgcompare: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_bootstrapped_db = {sfdr['azohold']:.4g}")
    print(f"sfdr_tg_db = {sfdr['azohold_tg']:.4g}")
    print(f"sfdr_gain_db = {sfdr['azohold'] - sfdr['azohold_tg']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
