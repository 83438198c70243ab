"""The model's parameters, measured from the block simulations of the model bench."""

import math
from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.waveform import crossings, value_at

# model_transfer.sp: the product's clock period, the staircase's period, lead-in and levels
PRODUCT_TCLK = 200e-9
TRANSFER_PERIOD_RATIO = 1.5
TRANSFER_LEAD = 10
TRANSFER_LEVELS = 41
# the product reads its held value 2 ns before clk rises
HELD_BEFORE_RISE = 2e-9
SETTLED_BEFORE_FALL = 1e-9


@dataclass(frozen=True)
class Fit:
    """A polynomial sum c[k] x^k fitted by least squares, with its residual."""
    coefficients: tuple
    rms_residual: float
    max_residual: float

    def __call__(self, x):
        return np.polynomial.polynomial.polyval(x, self.coefficients)


def fit_polynomial(x, y, order):
    """Least-squares polynomial of the given order; fewer points than terms fail."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError(f"{x.size} abscissae against {y.size} values")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise MeasureError("a point to fit is not finite")
    if np.unique(x).size < 2 * (order + 1):
        raise MeasureError(f"{np.unique(x).size} distinct points are too few for a fit of "
                           f"order {order} (at least {2 * (order + 1)})")
    coefficients = np.polynomial.polynomial.polyfit(x, y, order)
    residual = y - np.polynomial.polynomial.polyval(x, coefficients)
    return Fit(tuple(float(c) for c in coefficients), float(np.sqrt(np.mean(residual**2))),
               float(np.abs(residual).max()))


@dataclass(frozen=True)
class TransferRecord:
    """What each measured period of the staircase gave."""
    level: np.ndarray       # dc differential input (V)
    sampled: np.ndarray     # differential charge across the sampling caps, as volts
    settled: np.ndarray     # held output at the end of the staircase's longer hold
    at_read: np.ndarray     # held output at the product's read instant
    t_sample: float         # clk falls to p1e falls, both through vdd/2 (s)
    t_hold: float           # clk falls to p2 rises (s)
    slew: float             # differential slew rate of the largest steps (V/s)


def transfer_record(t, vectors, vdd, product_tclk=PRODUCT_TCLK, tclk=None,
                    lead=TRANSFER_LEAD, levels=TRANSFER_LEVELS):
    """Read the staircase run of model_transfer.sp.

    product_tclk is the product's clock period, which sets the read instant, and tclk the
    staircase's own, 1.5 times as long unless given.

    vectors holds v(vd), v(clk), v(outp), v(outn), v(topp), v(topn), v(xdut.botp),
    v(xdut.botn), v(xdut.p1), v(xdut.p1e) and v(xdut.p2). Every measured period must show
    one fall of clk, p1, p1e and one rise of p2 in order, or the record fails.
    """
    if tclk is None:
        tclk = TRANSFER_PERIOD_RATIO * product_tclk
    half = vdd / 2
    clk_falls = crossings(t, vectors["v(clk)"], half, "fall", name="v(clk)")
    p1_falls = crossings(t, vectors["v(xdut.p1)"], half, "fall", name="v(xdut.p1)")
    p1e_falls = crossings(t, vectors["v(xdut.p1e)"], half, "fall", name="v(xdut.p1e)")
    p2_rises = crossings(t, vectors["v(xdut.p2)"], half, "rise", name="v(xdut.p2)")

    # the period of each clk fall
    periods = np.floor(clk_falls / tclk).astype(int)
    wanted = np.arange(lead, lead + levels)
    missing = np.setdiff1d(wanted, periods)
    if missing.size:
        raise MeasureError(f"clk does not fall in period {missing[0]} of the staircase "
                           f"(periods {lead} to {lead + levels - 1} are measured)")
    falls = np.array([clk_falls[periods == period][0] for period in wanted])

    def first_after(events, start, name):
        index = np.searchsorted(events, start)
        if index == events.size or events[index] > start + tclk / 4:
            raise MeasureError(f"{name} does not change within {tclk / 4 * 1e9:.0f} ns "
                               f"after clk falls at {start * 1e9:.3f} ns")
        return events[index]

    p1 = np.array([first_after(p1_falls, fall, "p1") for fall in falls])
    p1e = np.array([first_after(p1e_falls, fall - 2e-9, "p1e") for fall in falls])
    p2 = np.array([first_after(p2_rises, fall, "p2") for fall in falls])
    if not (np.all(p1e < p1) and np.all(p1 < p2)):
        raise MeasureError("p1e, p1 and p2 do not follow each other in that order after "
                           "clk falls")

    def at(name, times):
        return value_at(t, vectors[name], times, name=name)

    level = at("v(vd)", falls - SETTLED_BEFORE_FALL)
    sampled = ((at("v(xdut.botp)", p1) - at("v(topp)", p1))
               - (at("v(xdut.botn)", p1) - at("v(topn)", p1)))
    ends = (np.floor(falls / tclk) + 1) * tclk - HELD_BEFORE_RISE
    settled = at("v(outp)", ends) - at("v(outn)", ends)
    reads = falls + product_tclk / 2 - HELD_BEFORE_RISE
    at_read = at("v(outp)", reads) - at("v(outn)", reads)
    if np.any(np.diff(level) <= 0):
        raise MeasureError("the input levels do not rise from period to period")

    # slew: 20 % to 80 % of the settled step, at the two largest levels
    slews = []
    for index in (0, levels - 1):
        window = (t >= p2[index]) & (t <= ends[index])
        output = vectors["v(outp)"][window] - vectors["v(outn)"][window]
        final = settled[index]
        direction = "rise" if final > 0 else "fall"
        try:
            t20 = crossings(t[window], output, 0.2 * final, direction)[0]
            t80 = crossings(t[window], output, 0.8 * final, direction)[0]
        except IndexError:
            raise MeasureError(f"the output never passes 20 % and 80 % of its step of "
                               f"{final:.4g} V in the hold at {falls[index] * 1e9:.1f} ns") from None
        if not t80 > t20:
            raise MeasureError("the output reaches 80 % of its step before 20 %")
        slews.append(0.6 * abs(final) / (t80 - t20))

    return TransferRecord(level=level, sampled=sampled, settled=settled, at_read=at_read,
                          t_sample=float(np.median(p1e - falls)),
                          t_hold=float(np.median(p2 - falls)), slew=float(min(slews)))


def track_resistance(levels, ron):
    """Check the on-resistance readings of a Ron sweep: positive, finite and ordered."""
    levels = np.asarray(levels, dtype=float)
    ron = np.asarray(ron, dtype=float)
    if levels.shape != ron.shape or levels.size == 0:
        raise MeasureError(f"{levels.size} levels against {ron.size} readings of Ron")
    if not (np.isfinite(ron).all() and (ron > 0).all()):
        raise MeasureError("a Ron reading is not a positive finite number")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the Ron levels do not rise")
    return levels, ron


@dataclass(frozen=True)
class StartTerms:
    """Ron(v, m) = ron(v) + g(v) m + h(v) m^2 at each level v, m the input's move since the
    track began."""
    level: np.ndarray
    g: np.ndarray           # ohm/V
    h: np.ndarray           # ohm/V^2


def start_terms(levels, ron_static, ron_rise, ron_fall, delta):
    """g and h at each level from Ron with m = 0, m = +delta (the input rose into the level)
    and m = -delta (it fell into it)."""
    if not (math.isfinite(delta) and delta > 0):
        raise MeasureError(f"the start offset must be positive, not {delta}")
    levels, ron_static = track_resistance(levels, ron_static)
    readings = []
    for name, ron in (("rising", ron_rise), ("falling", ron_fall)):
        ron = np.asarray(ron, dtype=float)
        if ron.shape != levels.shape:
            raise MeasureError(f"{levels.size} levels against {ron.size} {name} readings of Ron")
        readings.append(track_resistance(levels, ron)[1])
    ron_rise, ron_fall = readings
    g = (ron_rise - ron_fall) / (2 * delta)
    h = ((ron_rise + ron_fall) / 2 - ron_static) / delta**2
    return StartTerms(level=levels, g=g, h=h)
