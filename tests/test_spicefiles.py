from pathlib import Path

import numpy
import pytest

from spicefiles import SpiceError, flatten, node_voltage, number, read_raw

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# NETLIST

def test_flatten_names_nodes_as_ngspice():
    devices = {device.name: device for device in flatten(case("stress_deck.sp"), case("stress_cells.spice"))}
    assert sorted(devices) == ["xtop.xbuf.xn", "xtop.xbuf.xp", "xtop.xm1"]
    m1, p, n = devices["xtop.xm1"], devices["xtop.xbuf.xp"], devices["xtop.xbuf.xn"]
    assert (m1.kind, m1.drain, m1.gate, m1.source, m1.bulk) == ("nmos", "xtop.mid", "in", "0", "0")
    assert (p.kind, p.drain, p.gate, p.source, p.bulk) == ("pmos", "out", "xtop.mid", "vdd", "vdd")
    assert p.length == pytest.approx(0.5e-6)
    assert n.length == pytest.approx(0.45e-6)


def test_numbers():
    assert number("0.6u") == pytest.approx(0.6e-6)
    assert number("20meg") == pytest.approx(20e6)
    assert number("3.5") == 3.5
    with pytest.raises(SpiceError):
        number("{l}")


@pytest.mark.parametrize("cells, message", [
    (".subckt macro in out vdd vss\nXM1 a in vss vss sg13_hv_nmos l=1u\n", "without .ends"),
    (".subckt macro in out vdd\n.ends\n", "ports"),
    (".subckt macro in out vdd vss\nXM1 a in vss vss sg13_lv_nmos l=1u\n.ends\n", "not an sg13_hv"),
    (".subckt macro in out vdd vss\nXM1 a in vss sg13_hv_nmos l=1u\n.ends\n", "nodes on a MOS"),
    (".subckt macro in out vdd vss\nXR a vss vss rppd\n.ends\n", "no sg13_hv devices"),
])
def test_garbled_netlist_fails(cells, message):
    with pytest.raises(SpiceError, match=message):
        flatten(case("stress_deck.sp"), cells)


# RAW FILES

def test_raw_round_trip(write_raw):
    path = write_raw("tran.raw", ["time", "v(out)", "xtop.mid"], [[0, 1.0, 2.0], [1e-6, 1.5, -0.25]])
    vectors = read_raw(path)
    assert numpy.array_equal(vectors["out"], [1.0, 1.5])
    assert numpy.array_equal(vectors["xtop.mid"], [2.0, -0.25])
    assert numpy.array_equal(node_voltage(vectors, "0", "tran"), [0.0, 0.0])
    with pytest.raises(SpiceError, match="not saved"):
        node_voltage(vectors, "vdd", "tran")


def test_truncated_raw_fails(write_raw):
    path = write_raw("tran.raw", ["time", "v(out)"], [[0, 1.0], [1e-6, 1.5]])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(SpiceError, match="bytes of data"):
        read_raw(path)


def test_non_finite_raw_fails(write_raw):
    path = write_raw("tran.raw", ["time", "v(out)"], [[0, 1.0], [1e-6, numpy.nan]])
    with pytest.raises(SpiceError, match="non-finite"):
        read_raw(path)


def test_ascii_raw_fails(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: test\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n"
                    "Values:\n 0\t1.0\n")
    with pytest.raises(SpiceError, match="not a binary"):
        read_raw(path)
