"""Build the azohold model with Verilator, write its parameter file, run it, read its record."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.fullscale import RECORD

HERE = Path(__file__).resolve().parent
SOURCES = [HERE / "azohold.sv", HERE / "azohold_tb.sv"]
BINARY = "azohold_tb"

# every parameter that the model reads, besides its polynomials
SCALARS = ["vcm", "r_source_ohm", "c_sample_f", "t_sample_s", "t_hold_s", "slew_v_per_s",
           "f_unity_hz", "noise_track_v", "noise_hold_v", "vdd_v", "wake_s"]
POLYNOMIALS = ["ron", "ron_g", "ron_h", "ped", "tf"]

# the SFDR record matches the transistor run, the SNDR record is long and noisy
LONG_RECORD = 4096
FULL_SCALE = 0.6            # peak differential, as in fullscale.sp
SEED = 1
TCLK = 200e-9               # 5 MS/s


def long_bin(signal_bin):
    """A bin of the 4096-sample record near the same frequency, odd so no sample repeats."""
    return 32 * signal_bin - 1


def build(folder):
    """Compile the model and its testbench into folder; returns the binary's path.

    Verilator's own make rules compile with -Os and no -march flag.
    """
    if shutil.which("verilator") is None:
        raise MeasureError("verilator is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME",
               "--build-jobs", "1", "--top-module", "azohold_tb", "--Mdir", str(folder),
               "-o", BINARY, *map(str, SOURCES)]
    log = folder / "verilator.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    binary = folder / BINARY
    if result.returncode or not binary.is_file():
        raise MeasureError(f"Verilator could not build the model (exit {result.returncode}, "
                           f"see {log})")
    return binary


def write_params(path, scalars, polynomials, comment=""):
    """The parameter file: one 'name value' a line, each polynomial as its order and c0.. ."""
    lines = [f"# {line}" for line in comment.splitlines()]
    for name in SCALARS:
        if name not in scalars:
            raise MeasureError(f"model parameter {name} is missing")
        lines.append(f"{name} {_number(name, scalars[name])}")
    for name in POLYNOMIALS:
        coefficients = polynomials.get(name)
        if coefficients is None or len(coefficients) == 0:
            raise MeasureError(f"model polynomial {name} is missing")
        lines.append(f"{name}_order {len(coefficients) - 1}")
        lines += [f"{name}_c{k} {_number(f'{name}_c{k}', c)}" for k, c in enumerate(coefficients)]
    unknown = set(scalars) - set(SCALARS)
    if unknown:
        raise MeasureError(f"the model has no parameter {sorted(unknown)[0]}")
    Path(path).write_text("\n".join(lines) + "\n")


def run(binary, params, out, samples, signal_bin, amplitude, vcm, noise=False, seed=1,
        timeout=600, extra=(), tclk=TCLK):
    """Run the model on a coherent sine; returns the held differential values."""
    out = Path(out)
    if out.exists():
        out.unlink()
    # the run time grows with the clock period, at about one step every 25 ps
    timeout = timeout * max(1.0, tclk / TCLK)
    command = [str(binary), f"+params={params}", f"+out={out}", f"+samples={samples}",
               f"+bin={signal_bin}", f"+amplitude={amplitude!r}", f"+vcm={vcm!r}",
               f"+seed={seed}", f"+tclk={tclk!r}", *extra]
    if noise:
        command.append("+noise")
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    if result.returncode:
        message = [line for line in (result.stdout + result.stderr).splitlines()
                   if "azohold" in line] or [f"exit {result.returncode}"]
        raise MeasureError(f"the model stopped: {message[0]}")
    return read_held(out, samples)


def records(binary, params, folder, vcm, signal_bin, amplitude=FULL_SCALE, tag="", tclk=TCLK):
    """The SFDR record (RECORD samples, noise off) and the SNDR record (LONG_RECORD, noise on)."""
    held = run(binary, params, Path(folder) / f"held{tag}.txt", RECORD, signal_bin, amplitude,
               vcm, tclk=tclk)
    noisy = run(binary, params, Path(folder) / f"noisy{tag}.txt", LONG_RECORD,
                long_bin(signal_bin), amplitude, vcm, noise=True, seed=SEED, tclk=tclk)
    return held, noisy


def power_down_run(binary, params, folder, vcm, signal_bin, pd_from, pd_to, periods,
                   amplitude=FULL_SCALE, tclk=TCLK):
    """Run with pd high from 30 ns into the track of period pd_from to 30 ns into the hold
    of period pd_to; returns outp, outn and valid at each period's read instant."""
    folder = Path(folder)
    states = folder / "states.txt"
    if states.exists():
        states.unlink()
    run(binary, params, folder / "held_pd.txt", periods, signal_bin, amplitude, vcm,
        extra=(f"+pd_from={pd_from}", f"+pd_to={pd_to}", "+lead=0", f"+states={states}"),
        tclk=tclk)
    if not states.is_file():
        raise MeasureError(f"{states}: the model wrote no states")
    rows = [line.split() for line in states.read_text().splitlines()]
    if len(rows) != periods or any(len(row) != 3 for row in rows):
        raise MeasureError(f"{states}: expected {periods} lines of outp, outn and valid")
    values = np.array([[float(a), float(b), float(c)] for a, b, c in rows])
    return values[:, 0], values[:, 1], values[:, 2].astype(bool)


def read_held(path, samples):
    """One held value a line; a missing, short, long or garbled record fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the model wrote no record")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            value = float(line)
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {line!r} is not finite")
        values.append(value)
    if len(values) != samples:
        raise MeasureError(f"{path}: {len(values)} held values, expected {samples}")
    return np.array(values)


def _number(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"model parameter {name} is {value}")
    return repr(value)
