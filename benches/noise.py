#!/usr/bin/env python3
"""noise: output noise of azohold, track phase plus hold phase, each from .noise."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.ngspice import (OP_ERRORS, bench_environment, operating_point_problems,  # noqa: E402
                             rate_values, read_values, run_deck, with_parameters,
                             write_spiceinit)
from measure.noise import combine, integrate, ota_groups  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

F_LOW = 1e3
F_HIGH_HOLD = 1e9
F_HIGH_TRACK = 1e10
GATE_LIMIT_MV = 20.0

HOLD_PARTS = ("input pair", "first-stage loads", "second stage", "flip switch")

HOLD_DECK = """noise_hold: azohold output noise in hold
.include {header}
.include {netlist}
.include {root}/circuits/azohold.sp
.include {root}/benches/hold.inc
.control
save v(outp) v(outn)
tran 0.2n $&hold_end
let tran_cm = (v(outp)+v(outn))/2
let tran_dm = v(outp)-v(outn)
meas tran hold_cm find tran_cm at=$&hold_probe
meas tran hold_dm find tran_dm at=$&hold_probe
save all
op
let op_cm_error_mv = 1e3*abs((v(outp)+v(outn))/2-tran1.hold_cm)
let op_dm_error_mv = 1e3*abs(v(outp)-v(outn)-tran1.hold_dm)
print op_cm_error_mv op_dm_error_mv > op_check.txt
alter vinp ac = 1
noise v(outp,outn) vinp dec 40 {f_low} {f_high} 1
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata hold_noise.dat onoise_spectrum
setplot noise2
print all > hold_parts.txt
.endc
.end
"""

# The boosted gate floats at dc, so the track deck ties it to in + VGS from the transient,
# through the same dc-only tie that holds the charge-defined nodes in hold.
TRACK_DECK = """noise_track: azohold sampled noise in track
.include {header}
.include {netlist}
.include {root}/circuits/azohold.sp

* The transient ramps the supply from 0 V with uic, and the operating point of the noise run
* takes the dc value. A transient from an operating point failed to converge at ss_cold and
* ss_hot at 85 C once the clock generator had its power-down flip-flops.
.param tclk=200n iref_dc=10u
.csparam track_end={{16.45*tclk}}
vdd vdd 0 dc {{vdd}} pwl(0 0 10n {{vdd}})
iref vdd iref {{iref_dc}}
riref vdd iref 10meg
vinp sinp 0 dc {{vdd/2}} ac 0
vinn sinn 0 {{vdd/2}}
* noisy 200 ohm sources, so the sampled noise cannot fall below 2kT/Cs
rinp sinp inp 200
rinn sinn inn 200

* transient: from hold, 16 periods ending in track; op and noise: track
* The transient must start in hold, so that the boost caps are charged from the supply and
* not left at whatever a floating operating point gives them.
vclk sclk 0 dc {clock_dc} pulse(0 {{vdd}} 0.5n 0.5n 0.5n {{tclk/2-0.5n}} {{tclk}})
rclk sclk clk 100

xdut vdd 0 inp inn outp outn clk iref 0 topp topn topp topn cmc cmc azohold_loop
.include {root}/benches/pdties.inc
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

* sampled differential voltage across the two capacitor arrays
esample sample 0 vol='v(xdut.botp)-v(topp)-v(xdut.botn)+v(topn)'

* dc-only tie of cmc, as in hold
ecme cme 0 vol='(v(outp)+v(outn))/2-v(xdut.vcm)+v(xdut.vbcm)-v(cmc)'
rcme cme cmf 1 noisy=0
ccme cmf 0 1e8
gcm 0 cmc cmf 0 1m
{gate_ties}

.control
save v(inp) v(inn) v(xdut.xswp.gate) v(xdut.xswn.gate) v(sample)
{analysis}
.endc
.end
"""

# The boosted gates get their dc ties only in the noise deck. In the transient a tie would
# keep the current it carried at the operating point, where the gate is pulled to ground.
GATE_TIES = """* dc-only ties of the boosted gates at in + VGS of the transient
egpe gpe 0 vol='v(inp)+{vgs_p}-v(xdut.xswp.gate)'
rgpe gpe gpf 1 noisy=0
cgpe gpf 0 1e8
ggp 0 xdut.xswp.gate gpf 0 1m
egne gne 0 vol='v(inn)+{vgs_n}-v(xdut.xswn.gate)'
rgne gne gnf 1 noisy=0
cgne gnf 0 1e8
ggn 0 xdut.xswn.gate gnf 0 1m"""

TRACK_TRAN = """tran 0.2n $&track_end 0 0.2n uic
let vgs_p = v(xdut.xswp.gate)-v(inp)
let vgs_n = v(xdut.xswn.gate)-v(inn)
meas tran gate_p find vgs_p at=$&track_end
meas tran gate_n find vgs_n at=$&track_end
print gate_p gate_n > gate_tran.txt"""

TRACK_NOISE = """save all
op
let gate_p_op = v(xdut.xswp.gate)-v(inp)
let gate_n_op = v(xdut.xswn.gate)-v(inn)
print gate_p_op gate_n_op > gate_op.txt
alter vinp ac = 1
noise v(sample) vinp dec 40 {f_low} {f_high} 1
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata track_noise.dat onoise_spectrum"""


def device_parts(path):
    """Integrated output noise of each device, from the per-source lines of ngspice's noise2.

    The OSDI devices' own totals in noise2 are not usable, so each device is the root sum of
    squares of its separate sources (channel, gate, junctions, flicker).
    """
    parts = {}
    pattern = re.compile(r"^onoise_total_([a-z]+)\.(\S+?)\.n?sg13_lv_[np]mos_(\w+)$"
                         r"|^onoise_total_([a-z]+)\.(\S+?)\.nr1_(\w+)$")
    for line in Path(path).read_text().splitlines():
        name, separator, value = line.partition("=")
        match = pattern.match(name.strip())
        if not (separator and match):
            continue
        device = match.group(2) or match.group(5)
        try:
            parts[device] = parts.get(device, 0.0) + float(value) ** 2
        except ValueError:
            raise MeasureError(f"{path}: cannot read {line!r}") from None
    if not parts:
        raise MeasureError(f"{path}: no per-device noise found")
    return {device: power ** 0.5 for device, power in parts.items()}


def grouped(parts, ota):
    """Hold noise by group. OTA devices go by their nets, the flip switches by instance."""
    groups = {group: 0.0 for group in HOLD_PARTS}
    groups["rest"] = 0.0
    for device, rms in parts.items():
        path = device.split(".")
        if len(path) == 3 and path[:2] == ["xdut", "xota"] and path[2] in ota:
            group = ota[path[2]]
        elif len(path) > 2 and path[1] in ("xflp", "xfln"):
            group = "flip switch"
        else:
            group = "rest"
        groups[group] += rms ** 2
    return {group: power ** 0.5 for group, power in groups.items()}


def main():
    try:
        run_dir, header, netlist, vdd = bench_environment()
        fields = dict(header=header, netlist=netlist, root=ROOT, f_low=F_LOW)
        rate = rate_values()
        write_spiceinit(run_dir)

        # hold
        run_deck(run_dir, "noise_hold",
                 with_parameters(HOLD_DECK.format(f_high=F_HIGH_HOLD, **fields), rate))
        op_check = read_values(run_dir / "op_check.txt", OP_ERRORS)
        freq, vectors = read_wrdata(run_dir / "hold_noise.dat", ["onoise_spectrum"])
        hold = integrate(freq, vectors["onoise_spectrum"], F_LOW, F_HIGH_HOLD)
        ota = ota_groups(Path(netlist).read_text())
        parts = grouped(device_parts(run_dir / "hold_parts.txt"), ota)

        # track, boosted gates set from the transient
        run_deck(run_dir, "track_tran", with_parameters(TRACK_DECK.format(
            gate_ties="", clock_dc="0", analysis=TRACK_TRAN, **fields), rate))
        gate = read_values(run_dir / "gate_tran.txt", ["gate_p", "gate_n"])
        run_deck(run_dir, "noise_track", with_parameters(TRACK_DECK.format(
            gate_ties=GATE_TIES.format(vgs_p=gate["gate_p"], vgs_n=gate["gate_n"]),
            clock_dc="{vdd}",
            analysis=TRACK_NOISE.format(f_low=F_LOW, f_high=F_HIGH_TRACK), **fields), rate))
        gate_op = read_values(run_dir / "gate_op.txt", ["gate_p_op", "gate_n_op"])
        freq, vectors = read_wrdata(run_dir / "track_noise.dat", ["onoise_spectrum"])
        track = integrate(freq, vectors["onoise_spectrum"], F_LOW, F_HIGH_TRACK)
    except (MeasureError, FileNotFoundError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    problems = []
    for side in ("p", "n"):
        boost = gate[f"gate_{side}"]
        if not 0.5 * vdd < boost < 1.1 * vdd:
            problems.append(f"track switch {side}: boosted VGS {boost:.3f} V in the transient is "
                            f"outside 0.5 to 1.1 times vdd, so the run did not start from a "
                            "real state")
    problems += [f"hold {problem}" for problem in operating_point_problems(op_check)]
    for side in ("p", "n"):
        error_mv = abs(gate_op[f"gate_{side}_op"] - gate[f"gate_{side}"]) * 1e3
        if error_mv > GATE_LIMIT_MV:
            problems.append(f"track switch {side}: VGS {gate_op[f'gate_{side}_op']:.3f} V at the "
                            f"operating point against {gate[f'gate_{side}']:.3f} V in the "
                            "transient, so it does not conduct as it does there")

    print(f"noise_uvrms = {combine(track, hold) * 1e6:.4g}")
    print(f"track_uvrms = {track * 1e6:.4g}")
    print(f"hold_uvrms = {hold * 1e6:.4g}")
    for group, rms in parts.items():
        print(f"hold_{group.replace(' ', '_').replace('-', '_')}_uvrms = {rms * 1e6:.4g}")
    print(f"boost_vgs_v = {min(gate['gate_p'], gate['gate_n']):.4g}")
    for problem in problems:
        print(f"noise: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
