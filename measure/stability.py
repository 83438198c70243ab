"""Post script of the stability bench."""

import sys
from pathlib import Path

from measure import MeasureError
from measure.loopgain import phase_margin, read_ac
from measure.ngspice import OP_ERRORS, environment, operating_point_problems, read_values


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        op_check = read_values(run_dir / "op_check.txt", OP_ERRORS)
        loops = {}
        for name in ("dm", "cm"):
            freq, vectors = read_ac(run_dir / f"loop_{name}.dat", [f"loop_{name}"])
            loops[name] = phase_margin(freq, vectors[f"loop_{name}"])
    except (MeasureError, FileNotFoundError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    # negative feedback reads as a negative loop gain, -T
    print(f"cm_loop_sign = {-loops['cm'].dc_sign}")
    for name, loop in loops.items():
        print(f"pm_{name}_deg = {loop.pm_deg:.4g}")
        print(f"f_unity_{name}_mhz = {loop.f_unity_hz / 1e6:.4g}")
        print(f"gain_{name}_1khz_db = {loop.dc_gain_db:.4g}")
    problems = operating_point_problems(op_check)

    for problem in problems:
        print(f"stability: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
