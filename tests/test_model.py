import cmath
import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

from waidrive.model import BLOCKS, ModelError, error_pct, load_impedance, transconductance

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "waidrive.limits.toml"
LIMIT_PCT = next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "model_gm")


def results(ratio_p=11.0, ratio_n=11.0, rin=11e3, loop_gain=4.0, zout=300e3):
    return {"tc_stage": {"rin_ohm": rin}, "out_stage": {"k_p": ratio_p, "k_n": ratio_n},
            "tc_loop": {"loop_gain": loop_gain}, "outputs": {"zout_ohm": zout}}


# KNOWN ANSWERS

def test_ideal_loop_gives_ratio_over_rin():
    gm = transconductance(results(loop_gain=1e12, zout=math.inf))
    assert gm.gm_s == pytest.approx(11 / 11e3, rel=1e-9)
    gm = transconductance(results(loop_gain=math.inf, zout=math.inf))
    assert gm.gm_s == 11 / 11e3


def test_load_at_80_khz():
    # 10 nF is 198.9 Ohm at 80 kHz, twice in series with 2 kOhm
    assert load_impedance() == pytest.approx(complex(2e3, -2 / (2 * math.pi * 80e3 * 10e-9)))
    assert load_impedance().imag == pytest.approx(-397.9, abs=0.1)


def test_each_factor_as_written():
    zout = cmath.rect(500e3, math.radians(-30))
    loop_gain = cmath.rect(300, math.radians(-90))
    gm = transconductance(results(loop_gain=loop_gain, zout=zout))
    expected = 11 / 11e3 * loop_gain / (1 + loop_gain) * zout / (zout + load_impedance())
    assert gm.gm_s == pytest.approx(expected, rel=1e-12)


def test_ratio_is_the_mean_of_the_halves():
    gm = transconductance(results(ratio_p=10.8, ratio_n=11.4, loop_gain=math.inf, zout=math.inf))
    assert gm.ratio == pytest.approx(11.1)
    assert gm.gm_s == pytest.approx(11.1 / 11e3)


# FAULTS THAT THE ROW MUST CATCH

def reference():
    return transconductance(results()).gm_s


def test_doubled_ratio_doubles_gm():
    gm = transconductance(results(ratio_p=22.0, ratio_n=22.0)).gm_s
    assert gm == pytest.approx(2 * reference())
    assert error_pct(gm, reference()) == pytest.approx(100)
    assert error_pct(gm, reference()) > LIMIT_PCT


def test_doubled_rin_halves_gm():
    gm = transconductance(results(rin=22e3)).gm_s
    assert gm == pytest.approx(reference() / 2)
    assert error_pct(gm, reference()) == pytest.approx(50)
    assert error_pct(gm, reference()) > LIMIT_PCT


def test_swapped_loop_gain_sign():
    # T / (1 + T) is 0.8 at T = 4 and 4/3 at T = -4
    gm = transconductance(results(loop_gain=-4.0)).gm_s
    assert gm / reference() == pytest.approx((4 / 3) / 0.8)
    assert error_pct(gm, reference()) == pytest.approx(100 * ((4 / 3) / 0.8 - 1))
    assert error_pct(gm, reference()) > LIMIT_PCT


def test_error_is_of_magnitudes():
    assert error_pct(1.01e-3 * cmath.exp(0.3j), 1e-3) == pytest.approx(1.0)
    assert error_pct(0.99e-3, -1e-3) == pytest.approx(1.0)


# MISSING AND GARBLED RESULTS

@pytest.mark.parametrize("block, name", [(block, name) for block, names in BLOCKS.items() for name in names])
def test_missing_figure_names_block_and_figure(block, name):
    given = results()
    del given[block][name]
    with pytest.raises(ModelError, match=f"block {block}.*{name}"):
        transconductance(given)


@pytest.mark.parametrize("block", BLOCKS)
def test_missing_block(block):
    given = results()
    del given[block]
    with pytest.raises(ModelError, match=f"block {block} gave no results"):
        transconductance(given)


@pytest.mark.parametrize("value", ["11", None, True, math.nan, [11.0], complex(math.nan, 0)])
@pytest.mark.parametrize("block, name", [("out_stage", "k_p"), ("tc_stage", "rin_ohm"), ("tc_loop", "loop_gain"),
                                         ("outputs", "zout_ohm")])
def test_garbled_figure_names_block_and_figure(block, name, value):
    given = results()
    given[block][name] = value
    with pytest.raises(ModelError, match=f"block {block}: figure {name} is not"):
        transconductance(given)


def test_block_that_is_not_a_table():
    given = results()
    given["out_stage"] = 11.0
    with pytest.raises(ModelError, match="block out_stage: results are not named figures"):
        transconductance(given)


@pytest.mark.parametrize("rin", [0.0, -11e3, math.inf])
def test_rin_must_be_finite_and_positive(rin):
    with pytest.raises(ModelError, match="block tc_stage: figure rin_ohm"):
        transconductance(results(rin=rin))


def test_infinite_ratio_is_garbled():
    with pytest.raises(ModelError, match="block out_stage: figure k_n is not finite"):
        transconductance(results(ratio_n=math.inf))


@pytest.mark.parametrize("transistors", [0.0, math.nan, math.inf])
def test_transistor_figure_must_be_usable(transistors):
    with pytest.raises(ModelError, match="transistors' Gm"):
        error_pct(1e-3, transistors)


# BENCH NETLISTS

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_split_moves_only_the_core_feedback_nodes():
    text = (ROOT / "circuit" / "waidrive.spice").read_text()
    original = bench.subcircuit(text, "waidrive_loops")
    split = bench.split_feedback(text)
    loops = split[:len(original)]
    assert loops[0].endswith(" xp xn core_xp core_xn")
    assert loops[-1] == ".ends model_loops"
    changed = [(old, new) for old, new in zip(original[1:-1], loops[1:-1]) if old != new]
    assert len(changed) == 1
    old, new = changed[0]
    assert old.split()[0] == "XCORE" and old.split()[1:3] == ["xp", "xn"]
    assert new.split()[1:3] == ["core_xp", "core_xn"] and new.split()[3:] == old.split()[3:]
    macro = split[len(original):]
    assert macro[0].startswith(".subckt model_macro ") and macro[-1] == ".ends model_macro"
    assert macro[1].endswith(" vdd vss xp xn core_xp core_xn model_loops")


def test_split_refuses_a_core_on_other_nodes():
    text = (ROOT / "circuit" / "waidrive.spice").read_text().replace("XCORE xp xn", "XCORE xn xp")
    with pytest.raises(bench.BenchError, match="not xp and xn"):
        bench.split_feedback(text)


def test_resistor_halves_as_drawn():
    assert bench.resistor_halves(ROOT / "circuit" / "tc_stage.spice") == [
        (pytest.approx(4e-6), pytest.approx(84.2e-6))] * 2


def test_resistor_half_without_length(tmp_path):
    path = tmp_path / "tc_stage.spice"
    path.write_text((ROOT / "circuit" / "tc_stage.spice").read_text().replace("XRINN xn rmid vss rppd w=4u l=84.2u",
                                                                               "XRINN xn rmid vss rppd w=4u"))
    with pytest.raises(bench.BenchError, match="XRINN is not an rppd with w and l"):
        bench.resistor_halves(path)
