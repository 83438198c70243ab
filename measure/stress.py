"""Worst terminal voltage across every MOS device of a transient."""

import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import MeasureError
from measure.waveform import read_raw

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# After flattening, the kit subcircuit instance xdut.xm3 holds one OSDI element, listed as
# n.xdut.xm3.nsg13_lv_nmos with the subcircuit's own d g s b nodes. We report the subcircuit
# instance, since that is the name in the schematic.
_ELEMENT = re.compile(r"^\s*\d+\s*:\s*(n\.(\S+)\.n(" + "|".join(KIT_DEVICES) + r"))(\s.*)?$",
                      re.IGNORECASE)

# pair and its terminals in (d, g, s)
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))


class Stress(NamedTuple):
    value: float
    device: str
    pair: str
    time: float


def read_devices(listing_path):
    """MOS devices as (name, d, g, s, b) from the output of ngspice `listing expand`."""
    path = Path(listing_path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    devices = []
    seen = set()
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = _ELEMENT.match(line)
        if not match:
            continue
        name = match.group(2).lower()
        nodes = (match.group(4) or "").split()[:4]
        if len(nodes) < 4:
            raise MeasureError(f"{path}: line {number}: {match.group(1)} lists fewer than four nodes")
        if name in seen:
            raise MeasureError(f"{path}: line {number}: device {name} is listed twice")
        seen.add(name)
        devices.append((name, *(node.lower() for node in nodes)))

    if not devices:
        raise MeasureError(f"{path}: no {' or '.join(KIT_DEVICES)} device found "
                           "(the file must hold the output of 'listing expand')")
    return devices


def scan(time, nodes, devices):
    """Largest |VGS|, |VGD| or |VDS| over every device and time point, as a Stress tuple."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size == 0:
        raise MeasureError("the stress record holds no time points")
    if not np.isfinite(time).all():
        raise MeasureError("the stress record has a time point that is not finite")
    if not devices:
        raise MeasureError("no device to scan")

    arrays = {"0": np.zeros(time.size)}

    def voltage(node, device):
        if node not in arrays:
            if node not in nodes:
                raise MeasureError(f"node {node} of device {device} is not in the stress record")
            values = np.asarray(nodes[node], dtype=float)
            if values.shape != time.shape:
                raise MeasureError(f"node {node} holds {values.size} points against "
                                   f"{time.size} time points")
            if not np.isfinite(values).all():
                raise MeasureError(f"node {node} holds a value that is not finite")
            arrays[node] = values
        return arrays[node]

    worst = None
    for device, *terminals in devices:
        if len(terminals) != 4:
            raise MeasureError(f"device {device} needs four nodes (d g s b), has {len(terminals)}")
        voltages = [voltage(node, device) for node in terminals]
        for pair, first, second in PAIRS:
            difference = np.abs(voltages[first] - voltages[second])
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst.value:
                worst = Stress(float(difference[index]), device, pair, float(time[index]))
    return worst


def node_voltages(vectors):
    """Map vector names v(node) or node to node names."""
    nodes = {}
    for name, values in vectors.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node in nodes:
            raise MeasureError(f"node {node} appears twice in the stress record")
        nodes[node] = values
    return nodes


def main():
    try:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise MeasureError("SIGNOFF_DIR is not set")
        devices = read_devices(Path(run_dir) / "listing.txt")
        # one record, or one per scanned window
        paths = sorted(Path(run_dir).glob("stress*.raw"))
        if not paths:
            raise FileNotFoundError(f"{run_dir}: no stress*.raw record")
        worst = None
        records = []
        for path in paths:
            time, vectors = read_raw(path)
            try:
                found = scan(time, node_voltages(vectors), devices)
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
            records.append((path.name, found))
            if worst is None or found.value > worst.value:
                worst = found
    except (MeasureError, FileNotFoundError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print(f"vmax_v = {worst.value:.6g}")
    print(f"stress worst: {worst.device} {worst.pair} {worst.value:.3f} V "
          f"at {worst.time * 1e9:.3f} ns")
    for name, found in records:
        print(f"stress in {name}: {found.device} {found.pair} {found.value:.3f} V "
              f"at {found.time * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
