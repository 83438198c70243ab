"""Post script of the stability bench."""

import math
import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.loopgain import phase_margin, read_ac

OP_LIMIT_MV = 10.0


def read_op_check(path):
    """The deck's operating-point errors against the transient, in mV."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, separator, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line!r}") from None
        if not separator or not math.isfinite(values[name.strip()]):
            raise MeasureError(f"{path}:{number}: cannot read {line!r}")
    for name in ("op_cm_error_mv", "op_dm_error_mv"):
        if name not in values:
            raise MeasureError(f"{path}: {name} is missing")
    return values


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    problems = []
    try:
        op_check = read_op_check(run_dir / "op_check.txt")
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
    for name, value in op_check.items():
        if value > OP_LIMIT_MV:
            problems.append(f"{name} is {value:.3g} mV, the operating point is not the "
                            f"transient's (limit {OP_LIMIT_MV} mV)")

    for problem in problems:
        print(f"stability: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
