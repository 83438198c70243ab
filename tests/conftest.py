import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# Plain `pytest` does not put the project root on the path, so we add it for measure/.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def format_wrdata(names, columns):
    """Text in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_wrdata(tmp_path):
    def write(name, names, columns):
        path = tmp_path / name
        path.write_text(format_wrdata(names, columns))
        return path
    return write


def format_raw(names, columns):
    """Bytes in the layout of an ngspice binary raw file of a real transient."""
    table = np.column_stack(columns).astype("<f8")
    header = ["Title: test record", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + table.tobytes()


@pytest.fixture
def write_raw(tmp_path):
    def write(name, names, columns):
        path = tmp_path / name
        path.write_bytes(format_raw(names, columns))
        return path
    return write


CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def ngspice_samples(tmp_path_factory):
    """The records that ngspice writes from the decks in tests/cases, made afresh each test run.

    wrdata_sample.sp gives tran_sample.dat, tran_sample.raw and ac_sample.dat; listing_sample.sp
    gives listing.txt and stress.raw, with the kit's MOS models. A missing ngspice, kit or
    record fails every test that asks for them.
    """
    folder = tmp_path_factory.mktemp("ngspice_samples")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = sorted((kit / "osdi").glob("*.osdi"))
    if not osdi:
        raise FileNotFoundError(f"{kit / 'osdi'}: no OSDI model")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    shutil.copy(CASES / "wrdata_sample.sp", folder)
    deck = (CASES / "listing_sample.sp").read_text().splitlines()
    deck.insert(1, f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt")
    (folder / "listing_sample.sp").write_text("\n".join(deck) + "\n")
    for name in ("wrdata_sample.sp", "listing_sample.sp"):
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=120)
        if done.returncode != 0:
            raise RuntimeError(f"ngspice -b {name} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    for name in ("tran_sample.dat", "tran_sample.raw", "ac_sample.dat", "listing.txt", "stress.raw"):
        if not (folder / name).is_file():
            raise FileNotFoundError(f"ngspice wrote no {name} in {folder}")
    return folder
