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
