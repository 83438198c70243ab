#!/usr/bin/env python3
"""merge_parallel: join the parallel fingers of an extracted netlist into one device each."""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")
# junction terms that change place when a finger has drain and source the other way round
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    """The netlist holds a device line that cannot be merged as it stands."""


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """The netlist with every set of parallel MOS fingers joined into one device.

    Fingers are parallel when they sit in the same subcircuit with the same gate, body,
    model, length and other parameters and the same two diffusion nets, in either order.
    The joined device keeps the first finger's name and orientation, and adds up the
    widths, finger counts and junction areas and perimeters. Every other line is kept as
    it is.
    """
    out = []
    devices = {}
    subcircuit = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1] if len(words) > 1 else None
            devices = {}
        if not (words and words[0][:1] in "Xx" and len(words) > 5
                and words[5].lower() in MOS_MODELS):
            out.append(line)
            continue

        where = f"line {number}"
        drain, gate, source, body, model = words[1:6]
        parameters = {}
        for word in words[6:]:
            name, separator, text = word.partition("=")
            if not separator:
                raise NetlistError(f"{where}: {word!r} is not a parameter")
            parameters[name.lower()] = text
        missing = [name for name in ("w", "l", "ad", "as", "pd", "ps") if name not in parameters]
        if missing:
            raise NetlistError(f"{where}: {words[0]} has no {', '.join(missing)}")

        if parameters.get("m", "1") != "1":
            raise NetlistError(f"{where}: {words[0]} has a multiplier, which is not merged")
        others = tuple(sorted((name, text) for name, text in parameters.items()
                              if name not in ("w", "l", "ng", "ad", "as", "pd", "ps")))
        key = (subcircuit, frozenset((drain, source)), gate, body, model.lower(),
               value(parameters["l"], where), others)
        if key not in devices:
            devices[key] = {"name": words[0], "nets": (drain, gate, source, body), "model": model,
                            "l": parameters["l"], "others": others, "w": 0.0, "ng": 0,
                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(devices[key])
        device = devices[key]
        reversed_ = drain != device["nets"][0]
        device["w"] += value(parameters["w"], where)
        device["ng"] += int(value(parameters.get("ng", "1"), where))
        for name in ("ad", "as", "pd", "ps"):
            device[SWAPPED[name] if reversed_ else name] += value(parameters[name], where)

    return [item if isinstance(item, str) else device_line(item) for item in out]


def device_line(device):
    others = "".join(f" {name}={text}" for name, text in device["others"])
    return (f"{device['name']} {' '.join(device['nets'])} {device['model']} "
            f"w={device['w'] * 1e6:.6g}u l={device['l']} ng={device['ng']} "
            f"ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p "
            f"pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u{others}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="netlist written by signoff extract")
    parser.add_argument("--out", required=True, help="merged netlist")
    arguments = parser.parse_args()
    try:
        with open(arguments.netlist) as stream:
            lines = stream.read().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as stream:
        stream.write(f"* written by layout/merge_parallel.py from {arguments.netlist}\n")
        stream.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
