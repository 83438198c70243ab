#!/usr/bin/env python3
"""Prints the run time of each bench run that signoff left under build/signoff.

A run's time is taken from its logs: the command file is written when the run starts and the
log is last written when it ends.
"""

import sys
from pathlib import Path


def main(root):
    runs = []
    for start in sorted(Path(root).glob("*/spec/*/*/*.log.cmd")):
        log = start.with_suffix("")
        if not log.is_file():
            print(f"{start.parent}: no log beside {start.name}", file=sys.stderr)
            return 1
        bench, corner = start.parent.parent.name, start.parent.name
        runs.append((bench, corner, log.stem, log.stat().st_mtime - start.stat().st_mtime))
    if not runs:
        print(f"no bench runs under {root}", file=sys.stderr)
        return 1
    for bench, corner, step, seconds in runs:
        print(f"{bench:12s} {corner:24s} {step:8s} {seconds:7.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
