import math
import shutil
from pathlib import Path

import pytest

import stress
from spicefiles import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
NODES = ["in", "out", "vdd", "xtop.mid"]


@pytest.fixture
def run(tmp_path, write_raw):
    """A run folder of the test case, with an operating point and a three-point ramp."""
    shutil.copy(CASES / "stress_deck.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "stress_cells.spice", tmp_path / "cells.spice")
    write_raw("stress_op.raw", [f"v({node})" for node in NODES], [[1.2, 1.0, 3.6, 2.5]], "Operating Point")
    write_raw("stress_ramp.raw", ["time"] + [f"v({node})" for node in NODES],
              [[0.0, 0.0, 0.0, 0.0, 0.0],
               [1e-6, 1.2, 3.5, 3.6, -0.2],
               [2e-6, 1.2, 1.0, 3.6, 2.5]])
    return tmp_path


def test_peaks_and_their_parts(run):
    devices, best = stress.measure(run)

    # xtop.xm1: drain xtop.mid, gate in, source 0
    assert best["xtop.xm1", "vgs"].value == pytest.approx(1.2)
    assert best["xtop.xm1", "vds"].value == pytest.approx(2.5)
    assert best["xtop.xm1", "vds"].part == "operating point"
    assert math.isnan(best["xtop.xm1", "vds"].time)
    assert best["xtop.xm1", "vgd"].value == pytest.approx(1.4)
    assert best["xtop.xm1", "vgd"].part == "start-up ramp"
    assert best["xtop.xm1", "vgd"].time == pytest.approx(1e-6)

    # xtop.xbuf.xp: drain out, gate xtop.mid, source vdd
    assert best["xtop.xbuf.xp", "vgs"].value == pytest.approx(3.8)
    assert best["xtop.xbuf.xp", "vgd"].value == pytest.approx(3.7)
    assert best["xtop.xbuf.xp", "vds"].value == pytest.approx(2.6)


def test_limits_and_length_condition(run):
    devices, best = stress.measure(run)
    above = {(peak.device, peak.quantity) for peak in stress.over(best)}
    assert above == {("xtop.xbuf.xp", "vgs"), ("xtop.xbuf.xp", "vgd"), ("xtop.xbuf.xn", "vgd")}
    assert [device.name for device in stress.short(devices)] == ["xtop.xbuf.xn"]


def test_table_names_failure(run, tmp_path, monkeypatch):
    monkeypatch.setattr(stress.report, "revision", lambda: "abc1234")
    table = tmp_path / "stress.md"
    assert stress.main(["--table", str(table), "--run", str(run), "--command", "make stress"]) == 1
    text = table.read_text()
    assert "make stress" in text and "abc1234" in text
    assert "Devices above a maximum: 2. Devices shorter than the length for which the maximum is given: 1." in text
    assert "| `xtop.xbuf.xp` | pmos | 3.800 | start-up ramp | 1.00 | above |" in text


def test_missing_start_up_fails(run):
    (run / "stress_ramp.raw").unlink()
    with pytest.raises(OSError):
        stress.measure(run)


def test_swapped_parts_fail(run, write_raw):
    write_raw("stress_op.raw", ["time"] + [f"v({node})" for node in NODES], [[0.0, 1.2, 1.0, 3.6, 2.5]])
    with pytest.raises(SpiceError, match="has a time vector"):
        stress.measure(run)


def test_unsaved_terminal_fails(run, write_raw):
    write_raw("stress_ramp.raw", ["time", "v(in)", "v(out)", "v(vdd)"], [[0, 0, 0, 0], [1e-6, 1.2, 3.5, 3.6]])
    with pytest.raises(SpiceError, match="xtop.mid was not saved"):
        stress.measure(run)


def test_failed_run_writes_failing_table(run, tmp_path, monkeypatch):
    monkeypatch.setattr(stress.report, "revision", lambda: "abc1234")
    table = tmp_path / "stress.md"
    assert stress.main(["--table", str(table), "--run", str(run), "--status", "1"]) == 1
    assert "signoff sim exited with 1" in table.read_text()
