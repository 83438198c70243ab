"""Reading ngspice wrdata and binary raw files, and timing their waveforms."""

from pathlib import Path

import numpy as np

from measure import MeasureError


def read_wrdata(path, names=None):
    """Read a file that ngspice `wrdata` wrote after `set wr_singlescale` and `set wr_vecnames`.

    Returns (scale, vectors), where vectors maps each requested name to an array, or every
    vector in the file when names is None. Names match without regard to case. A name that
    fills two adjacent columns is a complex vector (real, imaginary), as ngspice writes it
    after an .ac analysis.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    header = [name.lower() for name in lines[0].split()]
    if not header or _is_number(header[0]):
        raise MeasureError(f"{path}: the first line is not a header of vector names "
                           "(write with 'set wr_vecnames')")
    if len(header) < 2:
        raise MeasureError(f"{path}: the header names no vector besides the scale")
    if header[0] in header[1:]:
        raise MeasureError(f"{path}: the scale '{header[0]}' repeats in the header "
                           "(write with 'set wr_singlescale')")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, "
                               f"the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not a row of numbers: "
                               f"{line.strip()[:80]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    data = np.array(rows)

    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}: line {row + 2}: {header[column]} is {data[row, column]}")
    steps = np.diff(data[:, 0])
    if (steps < 0).any():
        row = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"{path}: line {row + 2}: {header[0]} does not increase "
                           f"({data[row, 0]:.9g} after {data[row - 1, 0]:.9g})")

    # ngspice can write two points closer than its printed digits at a breakpoint, keep the later
    repeated = np.flatnonzero(steps == 0)
    if repeated.size:
        data = np.delete(data, repeated, axis=0)

    # vectors
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise MeasureError(f"{path}: vector {name} appears more than once")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1

    if names is None:
        return data[:, 0], vectors
    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} "
                           f"(the file holds {', '.join(vectors)})")
    return data[:, 0], {name: vectors[name.lower()] for name in names}


def read_raw(path):
    """Read a real (not complex) binary raw file that ngspice `write` wrote with filetype=binary.

    Returns (scale, vectors), where vectors maps each vector's name, in lower case, to an array.
    A raw file holds each point as one little-endian double a vector, so a transient of a
    whole circuit takes less than half the room of its wrdata text.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' line (write with 'set filetype=binary')")
    header = data[:marker].decode(errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for number, line in enumerate(header, start=1):
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise MeasureError(f"{path}: line {number} is not variable {len(names)}: "
                                   f"{line.strip()[:80]!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no number of variables and points") from None
    flags = fields.get("flags", "").lower().split()
    if "real" not in flags:
        raise MeasureError(f"{path}: flags {fields.get('flags')!r}, only real data is read")
    if count != len(names) or count < 2:
        raise MeasureError(f"{path}: the header lists {len(names)} variables, "
                           f"it says {count} (two at least)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name appears more than once")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points == 0:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {points} points of "
                           f"{count} variables need {8 * count * points}")

    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}: point {row}: {names[column]} is {table[row, column]}")
    if (np.diff(table[:, 0]) < 0).any():
        row = int(np.argmax(np.diff(table[:, 0]) < 0)) + 1
        raise MeasureError(f"{path}: point {row}: {names[0]} does not increase")
    return table[:, 0], {name: table[:, index]
                                for index, name in enumerate(names[1:], start=1)}


def crossings(t, v, level, direction="both", name="waveform"):
    """Times at which v crosses level, by linear interpolation between samples.

    direction is "rise", "fall" or "both". A sample exactly at the level counts as above it.
    """
    t, v = _checked(t, v, name)
    below = v < level
    if direction == "rise":
        edges = below[:-1] & ~below[1:]
    elif direction == "fall":
        edges = ~below[:-1] & below[1:]
    elif direction == "both":
        edges = below[:-1] != below[1:]
    else:
        raise ValueError(f"direction must be 'rise', 'fall' or 'both', not {direction!r}")

    index = np.flatnonzero(edges)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def value_at(t, v, times, name="waveform"):
    """Values of v at the given times by linear interpolation.

    A time outside the record raises MeasureError, since it usually means the simulation
    stopped early.
    """
    t, v = _checked(t, v, name)
    times = np.asarray(times, dtype=float)
    if not np.isfinite(times).all():
        raise MeasureError(f"{name}: asked for its value at a time that is not finite")
    outside = (times < t[0]) | (times > t[-1])
    if outside.any():
        first = np.atleast_1d(times[outside])[0]
        raise MeasureError(f"{name}: time {first:.9g} s lies outside the record "
                           f"({t[0]:.9g} s to {t[-1]:.9g} s), the waveform is truncated")
    return np.interp(times, t, v)


def _checked(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"{name}: {v.size} values against {t.size} time points")
    if t.size < 2:
        raise MeasureError(f"{name}: fewer than two time points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if (np.diff(t) <= 0).any():
        raise MeasureError(f"{name}: time does not increase")
    return t, v


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
