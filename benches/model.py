#!/usr/bin/env python3
"""model: the real-number model against the transistors, its parameters measured here."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.fullscale import RECORD, SIGNAL_BIN, measure_record  # noqa: E402
from measure.loopgain import phase_margin, read_ac  # noqa: E402
from measure import powerdown  # noqa: E402
from measure.model_params import (fit_polynomial, start_terms, track_resistance,  # noqa: E402
                                  transfer_record)
from measure.ngspice import (OP_ERRORS, bench_deck, bench_environment,  # noqa: E402
                             operating_point_problems, rate_values, read_values, run_deck,
                             with_parameters, write_spiceinit)
from measure.spectrum import analyse, harmonic_dbc  # noqa: E402
from measure.waveform import read_wrdata, value_at  # noqa: E402
from model import driver  # noqa: E402

R_SOURCE = 200.0           # per side, as in fullscale.sp
RON_ORDER = 4
RON_START_ORDER = 3
# model_ron_start.sp: the input's move into each level early in the track
RON_START_DELTA = 0.1
PEDESTAL_ORDER = 5
TRANSFER_ORDER = 7
RON_READ_BEFORE_HOLD = 5e-9
RON_LEVELS = 31
RON_FIRST_BELOW_VCM = 0.36
RON_STEP = 0.024
# 5 MS/s at iref 10 uA unless the corner sets another rate
TCLK = driver.TCLK
IREF_DC = 10e-6


def signal_bin():
    """The input's bin of 128, bin 61 unless a corner sets SIGNOFF_SIGNAL_BIN."""
    text = os.environ.get("SIGNOFF_SIGNAL_BIN")
    if not text:
        return SIGNAL_BIN
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_SIGNAL_BIN is not a number: {text!r}") from None
    if value != int(value) or not 1 <= value < RECORD // 2 or math.gcd(int(value), RECORD) != 1:
        raise MeasureError(f"SIGNOFF_SIGNAL_BIN must be an odd whole bin below {RECORD // 2}, "
                           f"not {text}")
    return int(value)


def corner_rate():
    """The corner's clock period and reference current, 5 MS/s and 10 uA unless it sets them."""
    values = rate_values()
    return values.get("tclk", TCLK), values.get("iref_dc", IREF_DC)


def simulate(run_dir, name, source, header, netlist, params):
    folder = run_dir / name
    folder.mkdir(exist_ok=True)
    write_spiceinit(folder)
    text = bench_deck(ROOT / source, header, netlist, f"model bench: {name}", ["azohold"], ROOT)
    run_deck(folder, name, with_parameters(text, params))
    return folder


def noise_run(run_dir):
    """benches/noise.py in a folder of its own, at the corner's rate; returns (track, hold)
    in volts rms."""
    folder = run_dir / "noise"
    folder.mkdir(exist_ok=True)
    with open(folder / "noise.txt", "w") as out, open(folder / "noise.err", "w") as err:
        result = subprocess.run([sys.executable, str(ROOT / "benches/noise.py")], cwd=ROOT,
                                env={**os.environ, "SIGNOFF_DIR": str(folder)}, stdout=out,
                                stderr=err)
    if result.returncode:
        raise MeasureError(f"the noise runs failed (see {folder / 'noise.err'})")
    values = read_values(folder / "noise.txt", ["track_uvrms", "hold_uvrms"])
    return values["track_uvrms"] * 1e-6, values["hold_uvrms"] * 1e-6


def ron_readings(path, vdd, tclk, pairs):
    """Ron = 10 mV / current at the end of each track of the staircase, for each (input,
    current) pair of vectors."""
    t, vectors = read_wrdata(path, [name for pair in pairs for name in pair])
    times = (np.arange(RON_LEVELS) + 1) * tclk - RON_READ_BEFORE_HOLD
    expected = vdd / 2 - RON_FIRST_BELOW_VCM + RON_STEP * np.arange(RON_LEVELS)
    readings = []
    for level_name, current_name in pairs:
        levels = value_at(t, vectors[level_name], times, name=level_name)
        if np.abs(levels - expected).max() > 1e-3:
            raise MeasureError(f"{path}: {level_name} does not reach the staircase's levels")
        current = value_at(t, vectors[current_name], times, name=current_name)
        readings.append(0.01 / np.abs(current))
    return expected, readings


def ron_curve(folder, vdd, tclk):
    levels, (ron,) = ron_readings(folder / "ron.dat", vdd, tclk, [("v(in)", "i(vboot)")])
    return track_resistance(levels, ron)


def ron_start_curve(folder, vdd, tclk, ron_static):
    levels, (rise, fall) = ron_readings(folder / "ron_start.dat", vdd, tclk,
                                        [("v(rise)", "i(vrise)"), ("v(fall)", "i(vfall)")])
    return start_terms(levels, ron_static, rise, fall, RON_START_DELTA)


DECKS = {"fullscale": "fullscale.sp", "transfer": "model_transfer.sp", "ron": "model_ron.sp",
         "ron_start": "model_ron_start.sp", "cs": "model_cs.sp", "stability": "stability.sp",
         "powerdown": "powerdown.sp"}
# the model's own power-down check: pd over periods 10 to 20 of 40
PD_FROM, PD_TO, PD_PERIODS = 10, 20, 40


def simulate_all(run_dir, header, netlist, rate, signal):
    """Every block run and the model's build, side by side."""
    tclk, iref_dc = rate
    params = {"tclk": repr(tclk), "iref_dc": repr(iref_dc)}
    # fullscale.sp sets fin from tclk for bin 61, so another bin replaces it
    extra = {"fullscale": {"fin": f"{{{signal}/{RECORD}/tclk}}"}}
    with ThreadPoolExecutor(max_workers=len(DECKS) + 2) as pool:
        jobs = {name: pool.submit(simulate, run_dir, name, f"benches/{deck_name}", header,
                                  netlist, {**params, **extra.get(name, {})})
                for name, deck_name in DECKS.items()}
        jobs["noise"] = pool.submit(noise_run, run_dir)
        jobs["model"] = pool.submit(driver.build, run_dir / "verilated")
        return {name: job.result() for name, job in jobs.items()}


def evaluate(run_dir, results, vdd, rate, signal):
    """Parameters from the block runs, the model's records, and the figures to print."""
    tclk, iref_dc = rate
    vcm = vdd / 2
    noise_track, noise_hold = results["noise"]
    binary = results["model"]

    # bootstrapped switch and the capacitance it charges
    levels, ron = ron_curve(results["ron"], vdd, tclk)
    ron_fit = fit_polynomial(levels - vcm, ron, RON_ORDER)
    start = ron_start_curve(results["ron_start"], vdd, tclk, ron)
    g_fit = fit_polynomial(start.level - vcm, start.g, RON_START_ORDER)
    h_fit = fit_polynomial(start.level - vcm, start.h, RON_START_ORDER)
    cs = read_values(results["cs"] / "cs.txt", ["c_p_f", "c_n_f"])
    c_sample = (cs["c_p_f"] + cs["c_n_f"]) / 2

    # hold phase: pedestal, static transfer, slew and timing
    t, vectors = read_wrdata(results["transfer"] / "transfer.dat")
    record = transfer_record(t, vectors, vdd, product_tclk=tclk)
    pedestal = record.sampled - record.level
    ped_fit = fit_polynomial(record.level, pedestal, PEDESTAL_ORDER)
    tf_fit = fit_polynomial(record.sampled, record.settled, TRANSFER_ORDER)
    read_error = record.at_read - record.settled

    # hold-phase loop, from an operating point that agrees with the transient
    op_problems = operating_point_problems(
        read_values(results["stability"] / "op_check.txt", OP_ERRORS))
    if op_problems:
        raise MeasureError("stability: " + "; ".join(op_problems))
    freq, loops = read_ac(results["stability"] / "loop_dm.dat", ["loop_dm"])
    loop = phase_margin(freq, loops["loop_dm"])

    # power-down and wake-up
    t, vectors = read_wrdata(results["powerdown"] / "powerdown.dat",
                             ["v(clk)", "v(pd)", "v(outp)", "v(outn)", "i(vdd)"])
    wake = powerdown.measure(t, vectors, vdd)

    scalars = {"vcm": vcm, "r_source_ohm": R_SOURCE, "c_sample_f": c_sample,
               "t_sample_s": record.t_sample, "t_hold_s": record.t_hold,
               "slew_v_per_s": record.slew, "f_unity_hz": loop.f_unity_hz,
               "noise_track_v": noise_track, "noise_hold_v": noise_hold, "vdd_v": vdd,
               "wake_s": wake["wake_us"] * 1e-6}
    polynomials = {"ron": ron_fit.coefficients, "ron_g": g_fit.coefficients,
                   "ron_h": h_fit.coefficients, "ped": ped_fit.coefficients,
                   "tf": tf_fit.coefficients}
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    params = run_dir / "params.txt"
    driver.write_params(params, scalars, polynomials,
                        f"azohold model parameters at corner {corner}, written by "
                        "benches/model.py\nfrom its own block simulations")

    # the comparison with noise off, the SNDR with noise on
    held, noisy = driver.records(binary, params, run_dir, vcm, signal, tclk=tclk)
    model_spectrum = analyse(held, signal, RECORD)
    long_spectrum = analyse(noisy, driver.long_bin(signal), driver.LONG_RECORD)

    # each nonlinear term alone, the others made linear
    linear = {"ron": (float(ron_fit(0.0)),), "ron_g": (0.0,), "ron_h": (0.0,), "ped": (0.0,),
              "tf": (0.0, tf_fit.coefficients[1])}
    alone = {"track": {"ron": ron_fit.coefficients},
             "start": {"ron_g": g_fit.coefficients, "ron_h": h_fit.coefficients},
             "pedestal": {"ped": ped_fit.coefficients},
             "transfer": {"tf": tf_fit.coefficients}}
    hd3 = {"model": harmonic_dbc(held, signal, 3)}
    for term, nonlinear in alone.items():
        path = run_dir / f"params_{term}.txt"
        driver.write_params(path, scalars, {**linear, **nonlinear},
                            f"only the {term} term nonlinear")
        alone_held = driver.run(binary, path, run_dir / f"held_{term}.txt", RECORD,
                                signal, driver.FULL_SCALE, vcm, tclk=tclk)
        hd3[term] = harmonic_dbc(alone_held, signal, 3)

    # the model in and out of power-down
    pd_folder = run_dir / "model_pd"
    pd_folder.mkdir(exist_ok=True)
    outp, outn, valid = driver.power_down_run(binary, params, pd_folder, vcm, signal,
                                              PD_FROM, PD_TO, PD_PERIODS, tclk=tclk)
    down = slice(PD_FROM + 1, PD_TO + 2)
    if valid[down].any():
        raise MeasureError("the model gives a valid held value in power-down")
    first_valid = PD_TO + 1 + int(np.argmax(valid[PD_TO + 1:]))
    if not valid[first_valid:].all():
        raise MeasureError("the model loses its valid flag after wake-up")

    # the transistors
    transistors, problems, transistor_held, _ = measure_record(
        results["fullscale"] / "fullscale.dat", vdd, signal)
    if "sfdr_db" not in transistors:
        raise MeasureError("transistors: " + "; ".join(problems))
    hd3["transistors"] = harmonic_dbc(transistor_held, signal, 3)

    sfdr_model = model_spectrum.sfdr_db
    sfdr_transistors = transistors["sfdr_db"]
    figures = {
        "sfdr_error_db": abs(sfdr_model - sfdr_transistors),
        "signal_bin": signal,
        "tclk_ns": tclk * 1e9,
        "iref_ua": iref_dc * 1e6,
        "sfdr_model_db": sfdr_model,
        "sfdr_transistors_db": sfdr_transistors,
        "sndr_4096_db": long_spectrum.sndr_db,
        "sfdr_4096_db": long_spectrum.sfdr_db,
        "sndr_128_noiseless_db": model_spectrum.sndr_db,
        "spur_bin_model": model_spectrum.spur_bin,
        **{f"hd3_{term}_dbc": value for term, value in hd3.items()},
        # the parameters used
        "vcm_v": vcm,
        "c_sample_pf": c_sample * 1e12,
        "r_source_ohm": R_SOURCE,
        "ron_at_vcm_ohm": ron_fit(0.0),
        "ron_min_ohm": ron.min(),
        "ron_max_ohm": ron.max(),
        "ron_fit_rms_ohm": ron_fit.rms_residual,
        **{f"ron_c{k}": c for k, c in enumerate(ron_fit.coefficients)},
        "ron_g_at_vcm_ohm_per_v": g_fit(0.0),
        "ron_h_at_vcm_ohm_per_v2": h_fit(0.0),
        "ron_g_fit_rms_ohm_per_v": g_fit.rms_residual,
        "ron_h_fit_rms_ohm_per_v2": h_fit.rms_residual,
        **{f"ron_g_c{k}": c for k, c in enumerate(g_fit.coefficients)},
        **{f"ron_h_c{k}": c for k, c in enumerate(h_fit.coefficients)},
        "t_sample_ns": record.t_sample * 1e9,
        "t_hold_ns": record.t_hold * 1e9,
        "pedestal_mean_uv": pedestal.mean() * 1e6,
        "pedestal_span_uv": np.ptp(pedestal) * 1e6,
        "pedestal_fit_rms_uv": ped_fit.rms_residual * 1e6,
        **{f"ped_c{k}": c for k, c in enumerate(ped_fit.coefficients)},
        "transfer_gain": tf_fit.coefficients[1],
        "transfer_fit_rms_uv": tf_fit.rms_residual * 1e6,
        "transfer_fit_max_uv": tf_fit.max_residual * 1e6,
        **{f"tf_c{k}": c for k, c in enumerate(tf_fit.coefficients)},
        "read_minus_settled_max_uv": np.abs(read_error).max() * 1e6,
        "slew_v_per_us": record.slew * 1e-6,
        "f_unity_mhz": loop.f_unity_hz * 1e-6,
        "loop_pm_deg": loop.pm_deg,
        "loop_gain_dc_db": loop.dc_gain_db,
        "noise_track_uvrms": noise_track * 1e6,
        "noise_hold_uvrms": noise_hold * 1e6,
        "wake_us": wake["wake_us"],
        "model_pd_out_v": float(np.mean((outp[down] + outn[down]) / 2)),
        "model_first_valid_period": first_valid,
    }
    return figures, [f"transistors: {problem}" for problem in problems]


def main():
    try:
        run_dir, header, netlist, vdd = bench_environment()
        rate = corner_rate()
        signal = signal_bin()
        results = simulate_all(run_dir, header, netlist, rate, signal)
        figures, problems = evaluate(run_dir, results, vdd, rate, signal)
    except (MeasureError, FileNotFoundError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    for problem in problems:
        print(f"model: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
