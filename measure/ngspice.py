"""Running ngspice decks from a command bench, and reading the values they print."""

import math
import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError

OP_LIMIT_MV = 10.0
OP_ERRORS = ["op_cm_error_mv", "op_dm_error_mv"]
FAILURE = re.compile(r"^Error|aborted|failed!|[Tt]imestep too small")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def supply_voltage():
    """The corner's supply from SIGNOFF_VDD, a positive number of volts."""
    text = environment("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD must be positive, not {text}")
    return vdd


def bench_environment():
    """Run folder, corner header, cell netlist and supply that signoff gives a command bench."""
    return (Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_HEADER"),
            environment("SIGNOFF_NETLIST"), supply_voltage())


RATE_PARAMETERS = ("tclk", "iref_dc")


def rate_values():
    """The clock period and iref that a corner of make rates gives, by name, where it gives them.

    signoff hands a command bench the corner's parameters as SIGNOFF_TCLK and SIGNOFF_IREF_DC.
    """
    values = {}
    for name in RATE_PARAMETERS:
        text = os.environ.get(f"SIGNOFF_{name.upper()}")
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"SIGNOFF_{name.upper()} must be positive, not {text}")
        values[name] = value
    return values


def with_parameters(text, params):
    """The deck with a .param line of params added before .end, where it wins over the deck's
    own defaults. No params leave the deck as it is."""
    lines = text.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise MeasureError("the deck does not end in .end")
    if not params:
        return text
    added = " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join(lines[:-1] + [f".param {added}", ".end"]) + "\n"


def write_spiceinit(run_dir):
    """One thread, and the kit's compiled device models."""
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = osdi / f"{model}.osdi"
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        lines.append(f"osdi {path}")
    (Path(run_dir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(run_dir, name, text):
    """Write NAME.sp in run_dir and run it there; any error line in the log fails."""
    run_dir = Path(run_dir)
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    log = run_dir / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=stream,
                                stderr=subprocess.STDOUT)
    failed = [line for line in log.read_text().splitlines() if FAILURE.search(line)]
    if result.returncode or failed:
        reason = failed[0] if failed else f"exit {result.returncode}"
        raise MeasureError(f"{deck}: {reason} (see {log})")


def read_values(path, names):
    """name = value lines printed by ngspice; every name asked for must be there."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, separator, value = line.partition("=")
        try:
            values[name.strip()] = float(value) if separator else math.nan
        except ValueError:
            values[name.strip()] = math.nan
        if not math.isfinite(values[name.strip()]):
            raise MeasureError(f"{path}:{number}: cannot read {line!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} missing")
    return values


def operating_point_problems(op_check, limit_mv=OP_LIMIT_MV):
    """Hold-phase operating-point errors against the transient that exceed the limit."""
    return [f"{name} is {value:.3g} mV, the operating point is not the transient's "
            f"(limit {limit_mv} mV)" for name, value in op_check.items() if value > limit_mv]


def bench_deck(path, header, netlist, title, circuits, root):
    """A deck of benches/ as a command bench runs it: the corner's header and cells first.

    The deck's own '.include circuits/...' lines give way to the circuits listed, and its
    other includes are made absolute, since the deck runs in a folder of its own.
    """
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(root) / 'circuits' / name}.sp" for name in circuits]
    for line in Path(path).read_text().splitlines()[1:]:
        if line.startswith(".include circuits/"):
            continue
        if line.startswith(".include "):
            line = f".include {Path(root) / line.split(maxsplit=1)[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"
