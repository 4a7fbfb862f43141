import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

import numpy
from numpy.polynomial import polynomial

from waidrive.model import FREQUENCY_HZ, ModelError, figure, load_impedance

HARMONICS = 10            # 2 to 10 enter the THD, as in the transistors' bench
SAMPLES = 1024            # a period, far above the order of the composed curves
STAGE1_DEGREE = 15
STAGE2_DEGREE = 9

STAGE1_CURVES = ("i5_a", "i6_a", "vfp_v", "vfn_v")
STAGE2_CURVES = ("outp_a", "outn_a")
STAGE2_FIGURES = ("rest_p_a", "rest_n_a", "scale_a")
VF_CURVES = ("gate_p_f", "gate_n_f")
VF_FIGURES = ("gm1_s", "gm2_s")
VF_TERMS = ("charge", "constant", None)


@dataclass(frozen=True)
class Stages:
    """Static curves of both stages as power series.

    Stage 1 (tc_stage with M5 and M6) in x = vd / span_v: the currents of M5 and M6 and the two vf
    voltages. Stage 2 (out_stage) in u = (i5 - rest_p_a) / scale_a for outp and in
    (i6 - rest_n_a) / scale_a for outn: the currents out of the held outputs. The vf nodes, also in x:
    the gate capacitance of the devices on each (M5, M7 and the replica), and gm of M1 and M2 at rest.
    """
    span_v: float
    i5_a: numpy.ndarray
    i6_a: numpy.ndarray
    vfp_v: numpy.ndarray
    vfn_v: numpy.ndarray
    rest_p_a: float
    rest_n_a: float
    scale_a: float
    outp_a: numpy.ndarray
    outn_a: numpy.ndarray
    gate_p_f: numpy.ndarray
    gate_n_f: numpy.ndarray
    gm1_s: float
    gm2_s: float

    def block(self):
        """The curves as model.json holds them."""
        def part(curves, figures):
            return {**{name: float(getattr(self, name)) for name in figures},
                    **{name: list(map(float, getattr(self, name))) for name in curves}}
        return {"span_v": self.span_v, "tc_stage": part(STAGE1_CURVES, ()),
                "out_stage": part(STAGE2_CURVES, STAGE2_FIGURES), "vf_node": part(VF_CURVES, VF_FIGURES)}

    @property
    def gm5_s(self):
        """-di5/dvfp at rest, the transconductance of M5 that the loop gain holds."""
        slope_vf = self.vfp_v[1] if self.vfp_v.size > 1 else 0.0
        if slope_vf == 0:
            raise ModelError("block distortion: vfp_v does not move with the input, so gm of M5 is unknown")
        return -self.i5_a[1] / slope_vf


@dataclass(frozen=True)
class Distortion:
    frequency_hz: float
    amplitude_pp_a: float        # fundamental into the load
    input_v: float               # differential input amplitude
    node: "VfNode"
    harmonics: numpy.ndarray     # complex load current, fundamental first

    @property
    def thd_pct(self):
        return 100 * math.sqrt(numpy.sum(numpy.abs(self.harmonics[1:]) ** 2)) / abs(self.harmonics[0])

    def hd_pct(self, order):
        return 100 * abs(self.harmonics[order - 1]) / abs(self.harmonics[0])


@dataclass(frozen=True)
class VfNode:
    """The vf node as the FVF's error sees it.

    The loop gain gives C_T = gm5 Im(1/T(jw0)) / w0, the node capacitance over the share of the
    error that M1 carries in the single-sided probe, alpha_T = gm1 Rin / (1 + gm1 Rin), since the
    probe's Rin ends on the held xn. The node is C_vf(x) = C_rest + C_gate(x) with
    C_rest = alpha_T C_T - C_gate(0). A differential error ends on rmid instead, through Rin / 2, so
    the current of M5 moves by (1 + 2 / (gm1 Rin)) times the charge current of vf.
    """
    probe_f: float               # C_T, zero for an ideal loop
    rest_f: float                # C_rest
    gate_f: float                # C_gate(0)
    differential_gain: float     # 1 + 2 / (gm1 Rin)

    @property
    def capacitance_f(self):
        return self.rest_f + self.gate_f


# CURVES

def _number(block, where, name):
    value = block.get(name) if isinstance(block, Mapping) else None
    if value is None:
        raise ModelError(f"block distortion: {where} gave no figure {name}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"block distortion: {where} figure {name} is not a finite number: {value!r}")
    return float(value)


def _series(block, where, name):
    value = block.get(name) if isinstance(block, Mapping) else None
    if value is None:
        raise ModelError(f"block distortion: {where} gave no curve {name}")
    if isinstance(value, (str, bytes, Mapping)) or not hasattr(value, "__len__") or len(value) < 2:
        raise ModelError(f"block distortion: {where} curve {name} is not a list of at least two coefficients: "
                         f"{value!r}")
    if any(isinstance(item, bool) or not isinstance(item, numbers.Real) for item in value):
        raise ModelError(f"block distortion: {where} curve {name} holds a coefficient that is not a number")
    array = numpy.asarray(value, dtype=float)
    if not numpy.all(numpy.isfinite(array)):
        raise ModelError(f"block distortion: {where} curve {name} holds a coefficient that is not finite")
    return array


def stages(block):
    """Stages from the distortion block of model.json, refused unless every curve is whole."""
    if not isinstance(block, Mapping):
        raise ModelError(f"block distortion: results are not named curves: {block!r}")
    span = _number(block, "the sweep", "span_v")
    if span <= 0:
        raise ModelError(f"block distortion: span_v must be positive, not {span}")
    parts = {where: block.get(where) for where in ("tc_stage", "out_stage", "vf_node")}
    for where, part in parts.items():
        if not isinstance(part, Mapping):
            raise ModelError(f"block distortion: {where} curves are missing or not named curves: {part!r}")
    found = {}
    for where, curves, figures in (("tc_stage", STAGE1_CURVES, ()), ("out_stage", STAGE2_CURVES, STAGE2_FIGURES),
                                   ("vf_node", VF_CURVES, VF_FIGURES)):
        found.update({name: _series(parts[where], where, name) for name in curves})
        for name in figures:
            found[name] = _number(parts[where], where, name)
            if found[name] <= 0:
                raise ModelError(f"block distortion: {where} figure {name} must be positive, not {found[name]}")
    return Stages(span_v=span, **found)


def fit(input_v, i5_a, i6_a, vfp_v, vfn_v, outp_a, outn_a, gate_p_f, gate_n_f, gm1_s, gm2_s, span_v,
        stage1_degree=STAGE1_DEGREE, stage2_degree=STAGE2_DEGREE):
    """Least-squares power series of swept curves, with the largest residual of each in its own unit."""
    columns = [numpy.asarray(column, dtype=float)
               for column in (input_v, i5_a, i6_a, vfp_v, vfn_v, outp_a, outn_a, gate_p_f, gate_n_f)]
    if len({column.size for column in columns}) != 1:
        raise ModelError("the swept curves differ in length")
    if columns[0].size < 2 * stage1_degree:
        raise ModelError(f"{columns[0].size} swept points are too few for a power series of degree {stage1_degree}")
    if not all(numpy.all(numpy.isfinite(column)) for column in columns):
        raise ModelError("a swept curve holds a value that is not finite")
    if span_v <= 0 or numpy.max(numpy.abs(columns[0])) > span_v * (1 + 1e-9):
        raise ModelError(f"the sweep leaves the span of {span_v} V")
    x = columns[0] / span_v

    residual = {}
    first = {}
    for name, values in zip(STAGE1_CURVES, columns[1:5]):
        first[name] = polynomial.polyfit(x, values, stage1_degree)
        residual[name] = float(numpy.max(numpy.abs(values - polynomial.polyval(x, first[name]))))

    rest_p = float(polynomial.polyval(0.0, first["i5_a"]))
    rest_n = float(polynomial.polyval(0.0, first["i6_a"]))
    scale = float(max(numpy.max(numpy.abs(columns[1] - rest_p)), numpy.max(numpy.abs(columns[2] - rest_n))))
    if not scale > 0:
        raise ModelError("the currents of M5 and M6 do not move with the input")
    second = {}
    for name, current, rest, values in (("outp_a", columns[1], rest_p, columns[5]),
                                        ("outn_a", columns[2], rest_n, columns[6])):
        u = (current - rest) / scale
        second[name] = polynomial.polyfit(u, values, stage2_degree)
        residual[name] = float(numpy.max(numpy.abs(values - polynomial.polyval(u, second[name]))))

    for name, values in zip(VF_CURVES, columns[7:]):
        second[name] = polynomial.polyfit(x, values, stage1_degree)
        residual[name] = float(numpy.max(numpy.abs(values - polynomial.polyval(x, second[name]))))
    for name, value in (("gm1_s", gm1_s), ("gm2_s", gm2_s)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be a positive number, not {value}")

    return Stages(span_v=float(span_v), **first, rest_p_a=rest_p, rest_n_a=rest_n, scale_a=scale, **second,
                  gm1_s=float(gm1_s), gm2_s=float(gm2_s)), residual


# MODEL

def vf_capacitance(stages_, loop_gain, frequency_hz=FREQUENCY_HZ):
    """C_T = gm5 Im(1/T(j w0)) / w0, the vf capacitance as the loop gain of one half sees it.

    The current into the vf node comes through M1, so the FVF leaves an error in the current of M5 of
    gm5 vf (1/T(jw) - 1/T(0)). With the dominant pole at vf, 1/T(jw) = 1/T(0) + jw / w_u, and the
    error is C_T dvf/dt with C_T = gm5 / w_u, which one point of T gives. The static part 1/T(0)
    is already in the dc curves.
    """
    loop_gain = complex(loop_gain)
    if math.isinf(abs(loop_gain)):
        return 0.0
    if loop_gain == 0:
        raise ModelError("block tc_loop: figure loop_gain is zero, where the FVF has no loop")
    return stages_.gm5_s * (1 / loop_gain).imag / (2 * math.pi * frequency_hz)


def vf_node(stages_, results, frequency_hz=FREQUENCY_HZ):
    """The vf node's capacitance and the differential share of its current, from T and Rin."""
    loop_gain = figure(results, "tc_loop", "loop_gain", infinite=True)
    rin = figure(results, "tc_stage", "rin_ohm")
    if not rin.real > 0:
        raise ModelError(f"block tc_stage: figure rin_ohm must have a positive real part, not {rin}")
    loop = (stages_.gm1_s + stages_.gm2_s) / 2 * rin.real
    probe = vf_capacitance(stages_, loop_gain, frequency_hz)
    gate = (polynomial.polyval(0.0, stages_.gate_p_f) + polynomial.polyval(0.0, stages_.gate_n_f)) / 2
    rest = loop / (1 + loop) * probe - gate
    if probe == 0:
        return VfNode(0.0, 0.0, 0.0, 1.0)
    if rest < 0:
        raise ModelError(f"the loop gain gives {loop / (1 + loop) * probe * 1e12:.3g} pF at vf, less than the "
                         f"{gate * 1e12:.3g} pF of the gates alone")
    return VfNode(probe, rest, gate, 1 + 2 / loop)


def output_impedance(zout_ohm, frequency_hz, at_hz=FREQUENCY_HZ):
    """Zout at another frequency, as a conductance and a capacitance from its value at at_hz."""
    zout_ohm = complex(zout_ohm)
    if math.isinf(abs(zout_ohm)):
        return zout_ohm
    if zout_ohm == 0:
        raise ModelError("block outputs: figure zout_ohm is zero")
    admittance = 1 / zout_ohm
    return 1 / complex(admittance.real, admittance.imag * frequency_hz / at_hz)


def load_harmonics(stages_, input_v, frequency_hz, node, zout_ohm, vf_term="charge", harmonics=HARMONICS):
    """Complex harmonics 1 to harmonics of the load current for vd = input_v cos(wt).

    e_p = dQ(vfp)/dt = C_vf,p(x) dvfp/dt, the charge current of vf, which M1 carries, and e_n alike
    i5 = I5(x) + g_d (e_p - e_n) / 2 + (e_p + e_n) / 2, with g_d = 1 + 2 / (gm1 Rin)
    i6 = I6(x) - g_d (e_p - e_n) / 2 + (e_p + e_n) / 2
    i_out = (OUTP(i5) - OUTN(i6)) / 2, the differential current of the held outputs
    I_load(h) = I_out(h) Zout(hw) / (Zout(hw) + Zload(hw))

    vf_term "constant" holds C_vf at its value at rest, and None leaves the vf current out.
    """
    if vf_term not in VF_TERMS:
        raise ModelError(f"vf_term must be one of {VF_TERMS}, not {vf_term!r}")
    if input_v > stages_.span_v * (1 + 1e-9):
        raise ModelError(f"an input of {input_v:.4g} V lies beyond the curves' span of {stages_.span_v:.4g} V")
    phase = 2 * math.pi * numpy.arange(SAMPLES) / SAMPLES
    x = input_v * numpy.cos(phase) / stages_.span_v
    order = numpy.arange(SAMPLES // 2 + 1)

    def derivative(values):
        return numpy.fft.irfft(numpy.fft.rfft(values) * 2j * math.pi * frequency_hz * order, SAMPLES)

    i5 = polynomial.polyval(x, stages_.i5_a)
    i6 = polynomial.polyval(x, stages_.i6_a)
    if vf_term is not None and node.probe_f != 0:
        gate_p = polynomial.polyval(x, stages_.gate_p_f) if vf_term == "charge" else node.gate_f
        gate_n = polynomial.polyval(x, stages_.gate_n_f) if vf_term == "charge" else node.gate_f
        charge_p = (node.rest_f + gate_p) * derivative(polynomial.polyval(x, stages_.vfp_v))
        charge_n = (node.rest_f + gate_n) * derivative(polynomial.polyval(x, stages_.vfn_v))
        differential, common = (charge_p - charge_n) / 2, (charge_p + charge_n) / 2
        i5 = i5 + node.differential_gain * differential + common
        i6 = i6 - node.differential_gain * differential + common
    outp = polynomial.polyval((i5 - stages_.rest_p_a) / stages_.scale_a, stages_.outp_a)
    outn = polynomial.polyval((i6 - stages_.rest_n_a) / stages_.scale_a, stages_.outn_a)

    spectrum = 2 * numpy.fft.rfft((outp - outn) / 2) / SAMPLES
    found = []
    for h in range(1, harmonics + 1):
        zout = output_impedance(zout_ohm, h * frequency_hz)
        share = 1.0 if math.isinf(abs(zout)) else zout / (zout + load_impedance(h * frequency_hz))
        found.append(spectrum[h] * share)
    return numpy.array(found)


def distortion(stages_, results, amplitude_pp_a, frequency_hz=FREQUENCY_HZ, vf_term="charge"):
    """Harmonics into the load at a fundamental of amplitude_pp_a peak-to-peak.

    The input is found by scaling it until the fundamental has that amplitude, as the transistors'
    bench scales its input by the measured Gm.
    """
    if not amplitude_pp_a > 0 or not frequency_hz > 0:
        raise ModelError(f"amplitude and frequency must be positive, not {amplitude_pp_a} A and {frequency_hz} Hz")
    zout = figure(results, "outputs", "zout_ohm", infinite=True)
    node = vf_node(stages_, results)

    input_v = stages_.span_v / 4
    for _ in range(8):
        found = load_harmonics(stages_, input_v, frequency_hz, node, zout, vf_term)
        amplitude = 2 * abs(found[0])
        if not amplitude > 0:
            raise ModelError("the curves give no fundamental")
        if abs(amplitude / amplitude_pp_a - 1) < 1e-9:
            break
        input_v *= amplitude_pp_a / amplitude
        if input_v > stages_.span_v * (1 + 1e-9):
            raise ModelError(f"{amplitude_pp_a * 1e3:.4g} mA p-p needs more input than the curves' span of "
                             f"{stages_.span_v:.4g} V")
    else:
        raise ModelError(f"the input for {amplitude_pp_a * 1e3:.4g} mA p-p did not settle")
    return Distortion(frequency_hz, amplitude_pp_a, input_v, node, found)
