"""Post script of the powerdown bench: supply current in power-down and wake-up time."""

import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.fullscale import complete_holds
from measure.ngspice import environment, supply_voltage
from measure.startup import ready_time
from measure.waveform import crossings, read_wrdata, value_at

HELD_BEFORE_RISE = 2e-9
CURRENT_WINDOW = 0.6e-6
CURRENT_GUARD = 50e-9
WAKE_MV = 0.3
# the wake-up figure is only as good as the settled value it is judged against
SETTLED_MV = 0.05
# each output alone, as the start-up row judges it
OUTPUT_MV = 1.0
OUTPUT_SETTLED_MV = 0.1


def mean_over(t, values, start, end, name):
    """Time average of values over [start, end], which must lie inside the record."""
    if start < t[0] or end > t[-1] or not end > start:
        raise MeasureError(f"{name}: the window {start:.9g} to {end:.9g} s is not inside the "
                           f"record ({t[0]:.9g} to {t[-1]:.9g} s)")
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    samples = np.concatenate([np.interp([start], t, values), values[inside],
                              np.interp([end], t, values)])
    return np.trapezoid(samples, times) / (end - start)


def pd_fall(t, pd, level):
    """The one falling crossing of pd, which must not rise again."""
    falls = crossings(t, pd, level, "fall", name="v(pd)")
    if falls.size != 1:
        raise MeasureError(f"pd must fall exactly once, it falls {falls.size} times")
    if (crossings(t, pd, level, "rise", name="v(pd)") > falls[0]).any():
        raise MeasureError("pd rises again after it falls")
    return falls[0]


def measure(t, vectors, vdd):
    """pd current, wake-up time and the settled held difference, as a dict of figures."""
    wake_start = pd_fall(t, vectors["v(pd)"], vdd / 2)
    window = (wake_start - CURRENT_GUARD - CURRENT_WINDOW, wake_start - CURRENT_GUARD)
    inside = (t >= window[0]) & (t <= window[1])
    if not (vectors["v(pd)"][inside] > vdd / 2).all():
        raise MeasureError("pd is not high over the whole current window, so the run is not in "
                           "power-down there")
    current = -mean_over(t, vectors["i(vdd)"], *window, "i(vdd)")
    out_pd = mean_over(t, (vectors["v(outp)"] + vectors["v(outn)"]) / 2, *window,
                       "output common mode")

    falls, rises = complete_holds(t, vectors["v(clk)"], vdd / 2)
    after = falls > wake_start
    held_times = rises[after] - HELD_BEFORE_RISE
    outputs = {name: value_at(t, vectors[name], held_times, name=name)
               for name in ("v(outp)", "v(outn)")}
    held = outputs["v(outp)"] - outputs["v(outn)"]
    wake = ready_time(held_times, {"held difference": held}, wake_start, ready_mv=WAKE_MV,
                      settled_mv=SETTLED_MV)
    outputs_ready = ready_time(held_times, outputs, wake_start, ready_mv=OUTPUT_MV,
                               settled_mv=OUTPUT_SETTLED_MV)
    return {"pd_current_ua": current * 1e6, "wake_us": wake * 1e6,
            "outputs_wake_us": outputs_ready * 1e6, "pd_out_cm_v": out_pd,
            "held_dm_v": held[-1]}


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        vdd = supply_voltage()
        t, vectors = read_wrdata(run_dir / "powerdown.dat",
                                 ["v(clk)", "v(pd)", "v(outp)", "v(outn)", "i(vdd)"])
        figures = measure(t, vectors, vdd)
    except (MeasureError, FileNotFoundError) as error:
        print(f"powerdown: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
