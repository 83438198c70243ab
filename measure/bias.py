"""Post script of the bias bench: vcm against vdd/2 in the whole circuit, averaged over whole periods."""

import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.ngspice import environment
from measure.waveform import crossings, read_wrdata

PERIODS = 6
VCM, VCMI = "v(xdut.xloop.vcm)", "v(xdut.xloop.vcmi)"


def period_mean(t, v, start, stop):
    """Time-weighted mean of v from start to stop, the samples taken as a piecewise-linear wave."""
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s is not inside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, v)
    return np.trapezoid(values, times) / (stop - start)


def vcm_figures(t, clk, vdd, vcm, vcmi, periods=PERIODS):
    """vcm's offset from vdd/2 and vcmi's ratio to vdd, each averaged over the last whole periods."""
    level = 0.5 * (clk.min() + clk.max())
    rises = crossings(t, clk, level, "rise", name="clk")
    if rises.size < periods + 1:
        raise MeasureError(f"{rises.size - 1} whole clock periods, {periods} are needed")
    start, stop = rises[-periods - 1], rises[-1]
    supply = period_mean(t, vdd, start, stop)
    common = period_mean(t, vcm, start, stop)
    return {
        "vcm_v": common,
        "vcm_error_mv": (common - supply / 2) * 1e3,
        "vcm_offset_mv": abs(common - supply / 2) * 1e3,
        "vcmi_ratio": period_mean(t, vcmi, start, stop) / supply,
    }


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        names = ["v(clk)", "v(vdd)", VCM, VCMI]
        t, vectors = read_wrdata(run_dir / "bias.dat", names)
        figures = vcm_figures(t, *(vectors[name] for name in names))
    except (MeasureError, FileNotFoundError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
