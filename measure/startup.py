"""Post script of the startup bench."""

import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.fullscale import complete_holds
from measure.ngspice import environment
from measure.waveform import crossings, read_wrdata, value_at

HELD_BEFORE_RISE = 2e-9
READY_MV = 1.0
SETTLED_MV = 0.1
SETTLED_HOLDS = 5


def ready_time(held_times, held, ramp_end, ready_mv=READY_MV, settled_mv=SETTLED_MV):
    """First held instant from which every later held value is within ready_mv of the last.

    held is a dict name -> held values; every output must settle, its last SETTLED_HOLDS
    values within settled_mv of each other. The time is counted from ramp_end.
    """
    count = held_times.size
    if count < SETTLED_HOLDS + 1:
        raise MeasureError(f"{count} holds in the record, too few to judge settling")
    first = 0
    for name, values in held.items():
        final = values[-1]
        tail = values[-SETTLED_HOLDS:]
        if np.ptp(tail) * 1e3 > settled_mv:
            raise MeasureError(f"{name} still moves by {np.ptp(tail) * 1e3:.3f} mV over the "
                               f"last {SETTLED_HOLDS} holds, so it has not settled")
        outside = np.flatnonzero(np.abs(values - final) * 1e3 > ready_mv)
        if outside.size:
            first = max(first, outside[-1] + 1)
    return max(held_times[first] - ramp_end, 0.0)


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        path = run_dir / "startup.dat"
        t, vectors = read_wrdata(path, ["v(vdd)", "v(clk)", "v(outp)", "v(outn)"])
        supply = vectors["v(vdd)"]
        final_supply = supply[-1]
        if not final_supply > 0:
            raise MeasureError(f"{path}: the supply ends at {final_supply:.4g} V")
        ramp = crossings(t, supply, 0.999 * final_supply, "rise", name="v(vdd)")
        if not ramp.size:
            raise MeasureError(f"{path}: the supply never reaches its final value")
        ramp_end = ramp[0]

        falls, rises = complete_holds(t, vectors["v(clk)"], final_supply / 2)
        keep = falls > ramp_end
        held_times = rises[keep] - HELD_BEFORE_RISE
        held = {name: value_at(t, vectors[name], held_times, name=name)
                for name in ("v(outp)", "v(outn)")}
        ready = ready_time(held_times, held, ramp_end)
    except (MeasureError, FileNotFoundError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    print(f"ready_us = {ready * 1e6:.4g}")
    print(f"held_dm_v = {held['v(outp)'][-1] - held['v(outn)'][-1]:.6g}")
    print(f"held_cm_v = {(held['v(outp)'][-1] + held['v(outn)'][-1]) / 2:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
