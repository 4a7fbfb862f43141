import cmath
import json
import importlib.util
import math
from pathlib import Path

import numpy
import pytest

from waidrive.distortion import (Stages, VfNode, distortion, fit, load_harmonics, output_impedance, stages,
                                 vf_capacitance, vf_node)
from waidrive.model import ModelError, load_impedance

ROOT = Path(__file__).resolve().parent.parent
F0 = 80e3
W0 = 2 * math.pi * F0
IDEAL = {"tc_loop": {"loop_gain": math.inf}, "outputs": {"zout_ohm": math.inf}, "tc_stage": {"rin_ohm": 11e3}}


def pair(i5, i6, vfp=(2.5, -0.1), vfn=(2.5, 0.1), outp=(0.0, 1e-4), outn=(0.0, 1e-4), span=1.0,
         gate_p=(0.0, 0.0), gate_n=(0.0, 0.0), gm1=1 / 1100):
    """Stages in x = vd / span, with out_stage the identity about 64 uA unless told."""
    return Stages(span_v=span, i5_a=numpy.array(i5, float), i6_a=numpy.array(i6, float),
                  vfp_v=numpy.array(vfp, float), vfn_v=numpy.array(vfn, float),
                  rest_p_a=i5[0], rest_n_a=i6[0], scale_a=1e-4,
                  outp_a=numpy.array(outp, float), outn_a=numpy.array(outn, float),
                  gate_p_f=numpy.array(gate_p, float), gate_n_f=numpy.array(gate_n, float), gm1_s=gm1, gm2_s=gm1)


def node(rest=9e-12, gain=1.0):
    return VfNode(probe_f=rest, rest_f=rest, gate_f=0.0, differential_gain=gain)


def cubic(a1, a3, rest=64e-6):
    return pair([rest, a1, 0, a3], [rest, -a1, 0, -a3])


# KNOWN CUBIC

@pytest.mark.parametrize("a3", [2e-6, -2e-6])
def test_cubic_gives_its_third_harmonic(a3):
    a1, amplitude = 1e-3, 1e-3
    result = distortion(cubic(a1, a3), IDEAL, amplitude)
    volts = result.input_v

    # vd = V cos: the fundamental is a1 V + 3/4 a3 V^3 and the third a3 V^3 / 4
    assert 2 * abs(a1 * volts + 0.75 * a3 * volts ** 3) == pytest.approx(amplitude, rel=1e-9)
    exact = abs(a3) * volts ** 3 / 4 / abs(a1 * volts + 0.75 * a3 * volts ** 3)
    assert result.hd_pct(3) == pytest.approx(100 * exact, rel=1e-6)
    assert result.hd_pct(3) == pytest.approx(100 * abs(a3) * volts ** 2 / (4 * a1), rel=2e-3)
    assert result.thd_pct == pytest.approx(result.hd_pct(3), rel=1e-6)
    assert result.hd_pct(2) < 1e-9 and result.hd_pct(5) < 1e-9


def test_doubled_cubic_doubles_hd3():
    single = distortion(cubic(1e-3, 2e-6), IDEAL, 1e-3).thd_pct
    double = distortion(cubic(1e-3, 4e-6), IDEAL, 1e-3).thd_pct
    assert double / single == pytest.approx(2, rel=2e-3)
    assert abs(single - double) > 0.4 * double


def test_input_found_for_each_amplitude():
    for amplitude in (0.1e-3, 0.6e-3, 1.2e-3):
        result = distortion(cubic(1e-3, 0.0), IDEAL, amplitude)
        assert result.input_v == pytest.approx(amplitude / 2 / 1e-3, rel=1e-9)
        assert 2 * abs(result.harmonics[0]) == pytest.approx(amplitude, rel=1e-9)


def test_hd3_grows_with_the_square_of_amplitude():
    small = distortion(cubic(1e-3, 1e-7), IDEAL, 0.3e-3).hd_pct(3)
    large = distortion(cubic(1e-3, 1e-7), IDEAL, 0.6e-3).hd_pct(3)
    assert large / small == pytest.approx(4, rel=1e-3)


# EVEN TERMS OF THE HALVES

def test_equal_halves_cancel_the_second_harmonic():
    even = pair([64e-6, 1e-3, 5e-5], [64e-6, -1e-3, 5e-5])
    assert distortion(even, IDEAL, 1e-3).hd_pct(2) < 1e-9


@pytest.mark.parametrize("b2, a2", [(5e-5, 3e-5), (3e-5, 5e-5)])
def test_unequal_halves_show_the_second_harmonic(a2, b2):
    # (i5 - i6) / 2 holds (a2 - b2) / 2 vd^2, whose second harmonic is (a2 - b2) V^2 / 4
    result = distortion(pair([64e-6, 1e-3, a2], [64e-6, -1e-3, b2]), IDEAL, 1e-3)
    volts = result.input_v
    assert result.hd_pct(2) == pytest.approx(100 * abs(a2 - b2) * volts / (4 * 1e-3), rel=1e-6)


def test_unequal_mirrors_show_the_second_harmonic():
    equal = pair([64e-6, 1e-3], [64e-6, -1e-3], outp=(0, 1e-4, 2e-6), outn=(0, 1e-4, 2e-6))
    unequal = pair([64e-6, 1e-3], [64e-6, -1e-3], outp=(0, 1e-4, 2e-6), outn=(0, 1e-4, 1e-6))
    assert distortion(equal, IDEAL, 1e-3).hd_pct(2) < 1e-9
    assert distortion(unequal, IDEAL, 1e-3).hd_pct(2) > 1e-3


# FREQUENCY TERM

def vf_cubic(k3=0.02):
    # vf falls with i5 at 10 mV per volt of input, and bends with k3
    return pair([64e-6, 1e-3], [64e-6, -1e-3], vfp=(2.5, -0.01, 0, k3), vfn=(2.5, 0.01, 0, -k3))


def test_capacitance_from_the_loop_gain():
    # gm5 = 1 mA/V / 10 mV/V = 0.1 S
    loop_gain = 1 / complex(1e-4, 7e-3)
    assert vf_capacitance(vf_cubic(), loop_gain) == pytest.approx(0.1 * 7e-3 / W0, rel=1e-12)
    assert vf_capacitance(vf_cubic(), math.inf) == 0.0
    with pytest.raises(ModelError, match="loop_gain is zero"):
        vf_capacitance(vf_cubic(), 0)


def test_single_pole_gives_one_capacitance_at_any_frequency():
    t0, pole = 5000.0, 2e3

    def gain(frequency):
        return t0 / (1 + 1j * frequency / pole)
    expected = 0.1 / (2 * math.pi * pole * t0)
    for frequency in (20e3, 80e3, 320e3):
        assert vf_capacitance(vf_cubic(), gain(frequency), frequency) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency", [10e3, 80e3, 500e3])
def test_vf_current_gives_its_third_harmonic(frequency):
    stages_ = vf_cubic(k3=0.02)
    capacitance = 9e-12
    volts = 0.5
    found = load_harmonics(stages_, volts, frequency, node(capacitance), math.inf)

    # i_out = a1 vd + C d/dt (-k1 vd + k3 vd^3), with vd = V cos(wt)
    w = 2 * math.pi * frequency
    first = 1e-3 * volts + 1j * w * capacitance * (-0.01 * volts + 0.75 * 0.02 * volts ** 3)
    third = 1j * 3 * w * capacitance * 0.25 * 0.02 * volts ** 3
    assert found[0] == pytest.approx(first, rel=1e-9)
    assert found[2] == pytest.approx(third, rel=1e-9)
    assert abs(cmath.phase(found[2] / found[0])) == pytest.approx(math.pi / 2, abs=0.01)


def test_differential_gain_scales_the_vf_current():
    single = load_harmonics(vf_cubic(), 0.5, F0, node(9e-12, 1.0), math.inf)
    larger = load_harmonics(vf_cubic(), 0.5, F0, node(9e-12, 1.5), math.inf)
    assert larger[2] / single[2] == pytest.approx(1.5, rel=1e-9)


def test_varying_gate_capacitance_gives_its_own_third_harmonic():
    # vfp = 2.5 - k1 x with C_vf = C_rest + g2 x^2 holds no third harmonic of vf, only of its charge:
    # C_vf dvf/dt = -k1 (C_rest + g2 x^2) dx/dt, whose third harmonic is -j k1 g2 w X^3 / 4
    k1, g2, gain, volts = 0.01, 2e-12, 1.25, 0.5
    stages_ = pair([64e-6, 1e-3], [64e-6, -1e-3], vfp=(2.5, -k1), vfn=(2.5, k1), gate_p=(0, 0, g2), gate_n=(0, 0, g2))
    charged = VfNode(probe_f=5e-12, rest_f=5e-12, gate_f=0.0, differential_gain=gain)
    found = load_harmonics(stages_, volts, F0, charged, math.inf)
    assert found[2] == pytest.approx(-gain * k1 * g2 * 1j * W0 * volts ** 3 / 4, rel=1e-9)
    assert found[0] == pytest.approx(1e-3 * volts - gain * k1 * 1j * W0 * (5e-12 * volts + g2 * volts ** 3 / 4),
                                     rel=1e-9)
    assert abs(load_harmonics(stages_, volts, F0, charged, math.inf, vf_term="constant")[2]) < 1e-15


def test_vf_node_from_loop_gain_and_input_pair():
    # gm1 Rin = 10: the probe's half carries 10/11 of the error, a differential error 1 + 2/10 of it
    loop_gain = 1 / complex(1e-4, 7e-3)
    stages_ = pair([64e-6, 1e-3], [64e-6, -1e-3], vfp=(2.5, -0.01), vfn=(2.5, 0.01), gate_p=(5e-12, 1e-13),
                   gate_n=(5e-12, -1e-13), gm1=1 / 1100)
    found = vf_node(stages_, {"tc_loop": {"loop_gain": loop_gain}, "tc_stage": {"rin_ohm": 11e3}})
    probe = 0.1 * 7e-3 / W0
    assert found.probe_f == pytest.approx(probe, rel=1e-12)
    assert found.capacitance_f == pytest.approx(10 / 11 * probe, rel=1e-12)
    assert found.rest_f == pytest.approx(10 / 11 * probe - 5e-12, rel=1e-12)
    assert found.differential_gain == pytest.approx(1.2, rel=1e-12)


def test_gates_above_the_loop_gains_capacitance_fail():
    loop_gain = 1 / complex(1e-4, 7e-3)
    stages_ = pair([64e-6, 1e-3], [64e-6, -1e-3], vfp=(2.5, -0.01), vfn=(2.5, 0.01), gate_p=(2e-9, 0),
                   gate_n=(2e-9, 0))
    with pytest.raises(ModelError, match="less than the"):
        vf_node(stages_, {"tc_loop": {"loop_gain": loop_gain}, "tc_stage": {"rin_ohm": 11e3}})


def test_frequency_term_scales_with_frequency_and_square_of_amplitude():
    loop_gain = 1 / complex(1e-4, 7e-3)
    results = {"tc_loop": {"loop_gain": loop_gain}, "outputs": {"zout_ohm": math.inf}, "tc_stage": {"rin_ohm": 11e3}}
    base = distortion(vf_cubic(), results, 0.5e-3, 80e3).hd_pct(3)
    assert distortion(vf_cubic(), results, 0.5e-3, 160e3).hd_pct(3) / base == pytest.approx(2, rel=1e-3)
    assert distortion(vf_cubic(), results, 1e-3, 80e3).hd_pct(3) / base == pytest.approx(4, rel=1e-3)
    assert distortion(vf_cubic(), results, 0.5e-3, 80e3, vf_term=None).hd_pct(3) < 1e-9
    with pytest.raises(ModelError, match="vf_term"):
        distortion(vf_cubic(), results, 0.5e-3, 80e3, vf_term="linear")


# LOAD

def test_output_impedance_as_conductance_and_capacitance():
    zout = 1 / complex(1e-6, W0 * 1e-12)
    assert output_impedance(zout, 2 * F0) == pytest.approx(1 / complex(1e-6, 2 * W0 * 1e-12), rel=1e-12)
    assert math.isinf(abs(output_impedance(math.inf, 2 * F0)))


def test_fundamental_shares_with_the_load():
    zout = complex(800e3, -100e3)
    results = {"tc_loop": {"loop_gain": math.inf}, "outputs": {"zout_ohm": zout}, "tc_stage": {"rin_ohm": 11e3}}
    found = load_harmonics(cubic(1e-3, 0.0), 0.5, F0, node(0.0), zout)
    assert found[0] == pytest.approx(0.5e-3 * zout / (zout + load_impedance()), rel=1e-9)
    assert distortion(cubic(1e-3, 0.0), results, 1e-3).input_v > 0.5


# FIT OF SWEPT CURVES

def swept(points=129, span=0.6):
    vd = numpy.linspace(span, -span, points)
    i5 = 64e-6 + vd / 11e3 + 3e-7 * vd ** 3
    i6 = 64e-6 - vd / 11e3 - 3e-7 * vd ** 3
    vfp = 2.5 - 0.1 * vd + 0.01 * vd ** 2
    vfn = 2.5 + 0.1 * vd + 0.01 * vd ** 2
    outp = 11 * (i5 - 64e-6) + 2e-9 * ((i5 - 64e-6) / 1e-5) ** 2
    outn = 11 * (i6 - 64e-6)
    gate_p = 7.4e-12 + 1e-12 * vd
    gate_n = 7.4e-12 - 1e-12 * vd
    return vd, i5, i6, vfp, vfn, outp, outn, gate_p, gate_n, 6.6e-4, 6.6e-4


def test_fit_returns_known_series():
    stages_, residual = fit(*swept(), span_v=0.6)
    assert stages_.gate_p_f[:2] == pytest.approx([7.4e-12, 0.6e-12], abs=1e-20)
    assert stages_.gm1_s == 6.6e-4
    assert stages_.i5_a[:4] == pytest.approx([64e-6, 0.6 / 11e3, 0, 3e-7 * 0.6 ** 3], abs=1e-15)
    assert stages_.rest_p_a == pytest.approx(64e-6, abs=1e-15)
    assert stages_.outp_a[1] * 1 / stages_.scale_a == pytest.approx(11, rel=1e-6)
    assert stages_.gm5_s == pytest.approx(1 / 11e3 / 0.1, rel=1e-9)
    assert max(residual.values()) < 1e-12


def test_fit_round_trips_through_the_block():
    stages_, _ = fit(*swept(), span_v=0.6)
    again = stages(stages_.block())
    assert again.span_v == stages_.span_v
    assert numpy.array_equal(again.vfn_v, stages_.vfn_v)
    assert distortion(again, IDEAL, 1e-3).thd_pct == distortion(stages_, IDEAL, 1e-3).thd_pct


def test_fit_refuses_bad_sweeps():
    curves = list(swept())
    with pytest.raises(ModelError, match="differ in length"):
        fit(curves[0][:-1], *curves[1:], span_v=0.6)
    with pytest.raises(ModelError, match="too few"):
        fit(*[column[:20] for column in curves[:9]], *curves[9:], span_v=0.6)
    with pytest.raises(ModelError, match="gm2_s must be a positive"):
        fit(*curves[:10], math.nan, span_v=0.6)
    curves[3] = curves[3].copy()
    curves[3][5] = math.nan
    with pytest.raises(ModelError, match="not finite"):
        fit(*curves, span_v=0.6)
    with pytest.raises(ModelError, match="leaves the span"):
        fit(*swept(), span_v=0.5)


def test_amplitude_beyond_the_span_fails():
    with pytest.raises(ModelError, match="span"):
        distortion(cubic(1e-3, 0.0), IDEAL, 2.5e-3)


# MISSING AND GARBLED CURVES

def block():
    return fit(*swept(), span_v=0.6)[0].block()


@pytest.mark.parametrize("part, name", [("tc_stage", "i5_a"), ("tc_stage", "vfn_v"), ("out_stage", "outp_a"),
                                        ("out_stage", "scale_a"), ("out_stage", "rest_n_a"), ("vf_node", "gate_p_f"),
                                        ("vf_node", "gm1_s")])
def test_missing_curve_names_it(part, name):
    given = block()
    del given[part][name]
    with pytest.raises(ModelError, match=f"block distortion: {part} gave no (curve|figure) {name}"):
        stages(given)


@pytest.mark.parametrize("value", ["1e-6", None, True, [1.0], [1.0, math.nan], [1.0, "2"], {"a": 1}, 3.0])
def test_garbled_curve_names_it(value):
    given = block()
    given["tc_stage"]["vfp_v"] = value
    with pytest.raises(ModelError, match="block distortion: tc_stage (gave no curve|curve) vfp_v"):
        stages(given)


@pytest.mark.parametrize("part, name", [("out_stage", "scale_a"), ("vf_node", "gm2_s")])
def test_figure_that_is_not_positive(part, name):
    given = block()
    given[part][name] = 0.0
    with pytest.raises(ModelError, match=f"block distortion: {part} figure {name} must be positive"):
        stages(given)


@pytest.mark.parametrize("part", ["tc_stage", "out_stage", "vf_node"])
def test_missing_stage(part):
    given = block()
    del given[part]
    with pytest.raises(ModelError, match=f"block distortion: {part} curves are missing"):
        stages(given)


@pytest.mark.parametrize("span", [None, 0.0, -0.6, math.inf, "0.6"])
def test_garbled_span(span):
    given = block()
    given["span_v"] = span
    with pytest.raises(ModelError, match="span_v"):
        stages(given)


def test_block_that_is_not_a_table():
    with pytest.raises(ModelError, match="not named curves"):
        stages([1.0, 2.0])


def test_flat_vf_curve_has_no_gm():
    flat = pair([64e-6, 1e-3], [64e-6, -1e-3], vfp=(2.5, 0.0))
    with pytest.raises(ModelError, match="gm of M5"):
        vf_capacitance(flat, 100.0)


def test_missing_block_figures_fail():
    rin = {"rin_ohm": 11e3}
    with pytest.raises(ModelError, match="block tc_loop gave no results"):
        distortion(cubic(1e-3, 0.0), {"outputs": {"zout_ohm": 1e6}, "tc_stage": rin}, 1e-3)
    with pytest.raises(ModelError, match="block outputs: figure zout_ohm is not"):
        distortion(cubic(1e-3, 0.0), {"tc_loop": {"loop_gain": 100.0}, "outputs": {"zout_ohm": "1e6"},
                                      "tc_stage": rin}, 1e-3)
    with pytest.raises(ModelError, match="block tc_stage gave no results"):
        distortion(cubic(1e-3, 0.0), {"tc_loop": {"loop_gain": 100.0}, "outputs": {"zout_ohm": 1e6}}, 1e-3)


# BENCH PIECES

SPEC = importlib.util.spec_from_file_location("model_distortion_bench", ROOT / "benches" / "model_distortion.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_vf_gates_of_the_schematic_core():
    gates = bench.vf_gates(ROOT / "circuit" / "waidrive_core.spice")
    assert "n.xdut.xcore.xout.xm5.nsg13_hv_pmos" in gates["vfp"]
    assert "n.xdut.xcore.xout.xm6.nsg13_hv_pmos" in gates["vfn"]
    assert len(gates["vfp"]) == len(gates["vfn"]) == 13    # M5, eleven M7 units and the replica


def test_vf_gates_need_the_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(bench.DistortionError, match="waidrive_core"):
        bench.vf_gates(path)


def test_deck_holds_outputs_and_servo_and_reads_m5_and_m6(tmp_path):
    gates = {"vfp": ["n.xdut.xcore.x2.nsg13_hv_pmos"], "vfn": ["n.xdut.xcore.x0.nsg13_hv_pmos"]}
    lines = bench.deck(tmp_path / "header.spice", tmp_path / "cells.spice", ROOT, 0.63, gates)
    text = "\n".join(lines)
    assert "@n.xdut.xcore.x2.nsg13_hv_pmos[cgg]" in text and "@n.xdut.xtc.xm1.nsg13_hv_pmos[gm]" in text
    for line in ("VOUTP outp 0 1.32", "VOUTN outn 0 1.32", "VSERVOP servo_p 0 1.32", "VSERVON servo_n 0 1.32",
                 "VM5 core_xp xp 0", "VM6 core_xn xn 0", "VVF vf_drv vf_load 0"):
        assert line in lines
    assert "pwl(v(sweep), 0, 0, 1, 0.63, 3, -0.63)" in text
    dut = next(line for line in lines if line.startswith("XDUT "))
    assert dut.endswith(" vdd 0 xp xn core_xp core_xn model_loops")
    assert lines[-1] == ".end"


def test_hold_voltage_needs_vcmref(tmp_path):
    path = tmp_path / "supply.inc"
    path.write_text("VDD vdd 0 {vdd}\nVCMREF vcmsrc 0 1.25\n")
    assert bench.hold_voltage(path) == 1.25
    path.write_text("VDD vdd 0 {vdd}\n")
    with pytest.raises(bench.DistortionError, match="VCMREF"):
        bench.hold_voltage(path)


def test_sweep_output_checks():
    solved = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
              "Warning: singular matrix:  check node xdut.xtc.rmid", "Note: Starting dynamic gmin stepping",
              "Note: Dynamic gmin stepping completed"]
    bench.checked(solved, 27.0)
    with pytest.raises(bench.DistortionError, match="singular matrix"):
        bench.checked(solved[:2], 27.0)
    with pytest.raises(bench.DistortionError, match="not 85 C"):
        bench.checked(solved, 85.0)
    with pytest.raises(bench.DistortionError, match="fell back"):
        bench.checked([*solved, "Note: Transient op started"], 27.0)
    with pytest.raises(bench.DistortionError, match="failed"):
        bench.checked([*solved, "Warning: Dynamic gmin stepping failed"], 27.0)
    with pytest.raises(bench.DistortionError, match="no temperature"):
        bench.checked(solved[1:], 27.0)


# RECORD

RECORD_SPEC = importlib.util.spec_from_file_location("distortion_record", ROOT / "runs" / "distortion.py")
record = importlib.util.module_from_spec(RECORD_SPEC)
RECORD_SPEC.loader.exec_module(record)


def run_folder(tmp_path, corners=("tt",), thd=None):
    blocks = {"tc_stage": {"rin_ohm": 11e3}, "tc_loop": {"loop_gain": [2.0, -135.0]},
              "outputs": {"zout_ohm": [8e5, -1e5]}, "distortion": fit(*swept(span=0.7), span_v=0.7)[0].block()}
    for corner in corners:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model.json").write_text(json.dumps({"corner": corner, "blocks": blocks}))
    rows = ["row,where,value,unit,netlist"]
    rows += [f"thd,{corner},{value},%,schematic" for corner, value in (thd or {}).items()]
    rows += ["thd,tt sample 3,9.9,%,schematic", "thd_stretch,ss_hot,9.9,%,schematic"]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return tmp_path


def test_record_reads_complex_figures_and_curves(tmp_path):
    stages_, results = record.corner_model(run_folder(tmp_path), "tt")
    assert results["tc_loop"]["loop_gain"] == complex(2.0, -135.0)
    assert results["outputs"]["zout_ohm"] == complex(8e5, -1e5)
    assert stages_.span_v == 0.7


def test_record_takes_corner_rows_of_thd_only(tmp_path):
    assert record.transistor_thd(run_folder(tmp_path, thd={"tt": 0.063, "ff_hot": 0.076})) == {"tt": 0.063,
                                                                                              "ff_hot": 0.076}


def test_record_names_missing_corners(tmp_path):
    run = run_folder(tmp_path, thd={"tt": 0.063})
    (run / "spec" / "model" / "ss_hot").mkdir()
    (run / "spec" / "model" / "ss_hot" / "command.log").write_text("model: corner ss_hot: the sweep failed\n")
    folder = run / "spec" / "model" / "ff_cold"
    folder.mkdir()
    (folder / "model.json").write_text(json.dumps({"blocks": {"tc_stage": {"rin_ohm": 11e3}}}))
    with pytest.raises(record.RecordError, match="model.json is missing \\(model: corner ss_hot: the sweep failed\\)"):
        record.corner_model(run, "ss_hot")
    with pytest.raises(record.RecordError, match="no distortion block"):
        record.corner_model(run, "ff_cold")

    table = tmp_path / "distortion.md"
    status = record.main(["--run", str(run), "--commit", "abc1234", "--table", str(table),
                          "--images", str(tmp_path / "img")])
    text = table.read_text()
    assert status == 1
    assert "of commit abc1234" in text
    assert "- ss_hot: no model, because spec/model/ss_hot/model.json is missing" in text
    assert "- ff_cold: no model, because" in text
    assert "| tt | 0.063 |" in text
    assert (tmp_path / "img" / "thd_amplitude.png").is_file() and (tmp_path / "img" / "thd_frequency.png").is_file()


def test_record_without_values_says_so(tmp_path):
    run = run_folder(tmp_path)
    (run / "spec" / "values.csv").unlink()
    table = tmp_path / "distortion.md"
    assert record.main(["--run", str(run), "--commit", "abc1234", "--table", str(table),
                        "--images", str(tmp_path / "img")]) == 1
    assert "The transistors' figures are missing: spec/values.csv is missing." in table.read_text()
