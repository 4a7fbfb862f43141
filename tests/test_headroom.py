import os
import subprocess
from pathlib import Path

import numpy
import pytest

import headroom
from spicefiles import Device, SpiceError, flatten, read_raw

CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
PERIOD = 1 / headroom.FREQUENCY
VDD = 3.3


def test_groups():
    prefix = headroom.OUT_STAGE
    assert headroom.group_of(prefix + "xm7k") == ("M7", "K")
    assert headroom.group_of(prefix + "xm11c") == ("M11", "C")
    assert headroom.group_of(prefix + "xm11c3") == ("M11C", "3")
    assert headroom.group_of(prefix + "xm12c16") == ("M12C", "16")
    assert headroom.group_of(prefix + "xm5") is None
    assert headroom.group_of(prefix + "xmq5") is None
    assert headroom.group_of("xdut.xloops.xtc.xm17a") is None


def output_stage(time, dips=()):
    """Two units of every group at vds 0.7 V and vdsat 0.2 V, less a dip of vds at (unit, time, depth)."""
    devices, vectors = [], {"time": time, "vdd": numpy.full_like(time, VDD)}
    for group in headroom.GROUPS:
        kind = "pmos" if group in ("M7", "M8", "M9", "M10") else "nmos"
        for unit in ("1", "2") if group.endswith("C") else ("a", "b"):
            local = f"x{group.lower()}{unit}"
            device = Device(headroom.OUT_STAGE + local, kind, local, "gate", "vdd" if kind == "pmos" else "0", "0", 1e-6)
            vds = numpy.full_like(time, 0.7)
            for name, at, depth in dips:
                if name == local:
                    vds -= depth * numpy.exp(-((time - at) / (0.02 * PERIOD)) ** 2)
            vectors[local] = VDD - vds if kind == "pmos" else vds
            vectors[headroom.vdsat_name(device)] = numpy.full_like(time, 0.2)
            devices.append(device)
    return devices, vectors


def test_least_over_the_last_period():
    time = numpy.linspace(0, 2 * PERIOD, 2001)
    devices, vectors = output_stage(time, [("xm7b", 1.5 * PERIOD, 0.8), ("xm13a", 0.5 * PERIOD, 1.0),
                                           ("xm12c2", 1.25 * PERIOD, 0.1)])
    result = headroom.least(devices, vectors, "test")
    assert result["M7"].value == pytest.approx(-0.3)
    assert (result["M7"].unit, result["M7"].time) == ("B", pytest.approx(1.5 * PERIOD))
    assert result["M13"].value == pytest.approx(0.5)
    assert result["M12C"].value == pytest.approx(0.4)
    assert result["M12C"].unit == "2"
    assert result["M8"].value == pytest.approx(0.5)


def test_missing_group_fails():
    time = numpy.linspace(0, 2 * PERIOD, 2001)
    devices, vectors = output_stage(time)
    devices = [device for device in devices if "xm14" not in device.name]
    with pytest.raises(SpiceError, match="M14"):
        headroom.least(devices, vectors, "test")


def test_unsaved_or_negative_vdsat_fails():
    time = numpy.linspace(0, 2 * PERIOD, 2001)
    devices, vectors = output_stage(time)
    name = headroom.vdsat_name(devices[0])
    vectors[name] = -vectors[name]
    with pytest.raises(SpiceError, match="negative vdss"):
        headroom.least(devices, vectors, "test")
    del vectors[name]
    with pytest.raises(SpiceError, match="not saved"):
        headroom.least(devices, vectors, "test")


def test_short_or_coarse_transient_fails():
    devices, vectors = output_stage(numpy.linspace(0, 0.9 * PERIOD, 901))
    with pytest.raises(SpiceError, match="shorter than one period"):
        headroom.least(devices, vectors, "test")
    devices, vectors = output_stage(numpy.linspace(0, 2 * PERIOD, 21))
    with pytest.raises(SpiceError, match="too few"):
        headroom.least(devices, vectors, "test")


def test_margin_matches_the_model(tmp_path):
    # PSP reports vsat = vds - vdss of its own, so the node-voltage margin must match it for both types
    deck = (CASES / "headroom_pair.sp").read_text().replace("MODELS", str(KIT / "models"))
    (tmp_path / "pair.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {KIT / 'osdi' / 'psp103.osdi'}\n")
    subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    vectors = read_raw(tmp_path / "pair.raw")
    devices = flatten(deck)
    assert [device.kind for device in devices] == ["nmos", "pmos"]
    for device in devices:
        margin = headroom.margin(vectors, device, "pair")
        assert margin == pytest.approx(vectors[f"@n.{device.name}.nsg13_hv_{device.kind}[vsat]"], abs=1e-6)
        assert margin[0] < 0 < margin[-1]


def test_failed_corner_is_in_the_table(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom.report, "revision", lambda: "abc1234")
    (tmp_path / "ss_hot").mkdir()
    (tmp_path / "ss_hot" / "run.log").write_text("Error: no convergence\n")
    table = tmp_path / "headroom.md"
    assert headroom.main(["--table", str(table), "--run", str(tmp_path), "--status", "1"]) == 1
    text = table.read_text()
    assert "signoff sim exited with 1" in text
    assert "Error: no convergence" in text and "## ss_cold" in text
