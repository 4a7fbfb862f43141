import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "runs"))


def raw_bytes(names, rows, plot="Transient Analysis"):
    """A binary raw file as ngspice writes it, one real plot."""
    rows = numpy.asarray(rows, dtype="<f8")
    header = [f"Title: test", "Date: none", f"Plotname: {plot}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + rows.tobytes()


@pytest.fixture
def write_raw(tmp_path):
    def write(name, names, rows, plot="Transient Analysis"):
        path = tmp_path / name
        path.write_bytes(raw_bytes(names, rows, plot))
        return path
    return write
