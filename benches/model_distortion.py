import math
import re
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches", ROOT / "runs"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from model import PINS, BenchError, split_feedback  # noqa: E402
from spicefiles import SpiceError, flatten_cell, read_schematic  # noqa: E402
from waidrive.distortion import fit, distortion  # noqa: E402
from waidrive.model import FREQUENCY_HZ, ModelError  # noqa: E402
from waidrive.ngshared import FALLBACK, NgspiceError  # noqa: E402

AMPLITUDE_PP_A = 1e-3
RECORD_AMPLITUDE_PP_A = 1.2e-3    # the largest amplitude of the record, which the sweep must reach
SPAN_MARGIN = 1.05
STEP = 1 / 64                     # of the folded sweep variable, exact in binary so the last point is kept
HYSTERESIS = 1e-4                 # of each curve's range, between the rising and falling passes
FIT_LIMITS = {"i5_a": 1e-5, "i6_a": 1e-5, "vfp_v": 1e-4, "vfn_v": 1e-4, "outp_a": 1e-5, "outn_a": 1e-5,
              "gate_p_f": 1e-4, "gate_n_f": 1e-4}
MODELS = {"pmos": "sg13_hv_pmos", "nmos": "sg13_hv_nmos"}
CORE = "xdut.xcore"
INPUT_PAIR = ("xdut.xtc.xm1", "xdut.xtc.xm2")    # tc_stage stays schematic in every run

# Lines that stop the sweep. ngspice warns of a singular matrix on the first iteration of some
# operating points, before gmin stepping solves them, so that warning only counts without its end.
FAILURE = re.compile(r"no convergence|timestep too small|simulation\(s\) aborted|iteration limit reached|"
                     r"simulation interrupted|^error\b|^fatal\b|\berror:|stepping failed", re.I)
STEPPING_DONE = re.compile(r"(gmin|source) stepping completed", re.I)

LOOP_ENDS = "vf_drv vf_load cm_drv cm_load a1_load a1_drv servo_p servo_n sf_drv sf_load"


class DistortionError(Exception):
    pass


class Curves:
    """The result of the bench: stages, their fit residuals and the figures it prints."""

    def __init__(self, stages, residual, figures):
        self.stages, self.residual, self.figures = stages, residual, figures

    @property
    def block(self):
        return {**self.stages.block(), "fit_residual": self.residual}


def hold_voltage(path):
    """The value of VCMREF in the bench supply, where the common-mode loop puts the outputs."""
    for line in path.read_text().splitlines():
        words = line.split(";", 1)[0].split()
        if len(words) >= 4 and words[0].lower() == "vcmref":
            try:
                return float(words[-1])
            except ValueError:
                break
    raise DistortionError(f"{path} gives no plain value of VCMREF to hold the outputs at")


def vf_gates(netlist):
    """The kit devices whose gates are on vfp and on vfn inside waidrive_core, as ngspice names them."""
    try:
        devices = flatten_cell(read_schematic(netlist), "waidrive_core")
    except (SpiceError, OSError) as error:
        raise DistortionError(f"{netlist}: {error}") from None
    gates = {}
    for side in ("vfp", "vfn"):
        found = [device for device in devices if device.gate == side]
        if not found:
            raise DistortionError(f"{netlist}: no device of waidrive_core has its gate on {side}")
        gates[side] = [f"n.{CORE}.{device.name}.n{MODELS[device.kind]}" for device in found]
    return gates


def deck(header, netlist, root, span_v, gates):
    """One macro copy with its outputs and the servo's inputs held, its input swept 0, +span, -span."""
    benches = root / "benches"
    supply = [line for line in (benches / "supply.inc").read_text().splitlines() if line.strip()]
    pins = (benches / "code_zero.inc").read_text().splitlines()
    hold = hold_voltage(benches / "supply.inc")
    return ["waidrive model: static curves of tc_stage and out_stage",
            f'.include "{header}"',
            f'.include "{netlist}"',
            f'.include "{root / "circuit" / "waidrive.spice"}"',
            *split_feedback((root / "circuit" / "waidrive.spice").read_text()),
            *supply, *pins,

            # The curves' third-order part is a few ppm of full scale
            ".option reltol=1e-6",

            # FOLDED SWEEP
            # The operating point is solved at zero input, where it converges at every corner
            "VSWEEP sweep 0 0",
            f"BDIFF vd 0 V=pwl(v(sweep), 0, 0, 1, {span_v:.6g}, 3, {-span_v:.6g})",
            "VCMIN cmin 0 1.2",
            "ESP sp cmin vd 0 0.5",
            "ESN sn cmin vd 0 -0.5",
            "RSP sp vinp 1k",
            "RSN sn vinn 1k",

            f"XDUT {PINS} {LOOP_ENDS} vdd 0 xp xn core_xp core_xn model_loops",
            "VM5 core_xp xp 0",
            "VM6 core_xn xn 0",
            "VVF vf_drv vf_load 0",
            "VCM cm_drv cm_load 0",
            "VA1 a1_drv a1_load 0",
            "VSF sf_drv sf_load 0",

            # HELD OUTPUTS
            # At 80 kHz the servo's low-pass removes the signal, and at dc it would saturate
            f"VOUTP outp 0 {hold:g}",
            f"VOUTN outn 0 {hold:g}",
            f"VSERVOP servo_p 0 {hold:g}",
            f"VSERVON servo_n 0 {hold:g}",

            # GATE CAPACITANCE AND GM OF THE INPUT PAIR
            ".save all " + " ".join([f"@{device}[cgg]" for side in ("vfp", "vfn") for device in gates[side]] +
                                    [f"@n.{device}.nsg13_hv_pmos[gm]" for device in INPUT_PAIR]),
            ".end"]


def checked(printed, temperature):
    problems = [line.strip() for line in printed if FAILURE.search(line.strip())]
    if problems:
        raise DistortionError(f"the sweep failed: {problems[0]}")
    if any(FALLBACK in line.lower() for line in printed):
        raise DistortionError("the sweep's operating point fell back to a transient, and every curve rests on it")
    text = "\n".join(printed)
    if re.search(r"singular matrix", text, re.I) and not STEPPING_DONE.search(text):
        raise DistortionError("the sweep's operating point met a singular matrix that no stepping resolved")
    analysed = [float(value) for value in re.findall(r"TEMP = (\S+)", text)]
    if not analysed:
        raise DistortionError("ngspice gave no temperature for the sweep")
    if any(abs(value - temperature) > 0.01 for value in analysed):
        raise DistortionError(f"the sweep ran at {analysed[0]:g} C, not {temperature:g} C")


def sweep(ngspice, lines, temperature, gates):
    """The swept curves of the falling pass, +span to -span, after the rising pass is checked against it."""
    ngspice.load(lines)
    start = len(ngspice.output)
    try:
        ngspice.command(f"dc vsweep 0 3 {STEP!r}")
    except NgspiceError as error:
        raise DistortionError(f"the sweep failed: {error}") from None
    checked(ngspice.output[start:], temperature)

    names = {"sweep": None, "input_v": None, "i5_a": "vm5#branch", "i6_a": "vm6#branch",
             "vfp_v": "vf_drv", "vfn_v": "xdut.vfn", "outp_a": "voutp#branch", "outn_a": "voutn#branch"}
    curves = {}
    for name, vector in names.items():
        if name == "input_v":
            curves[name] = ngspice.vector("vinp") - ngspice.vector("vinn")
        elif name == "sweep":
            curves[name] = ngspice.vector("v-sweep")
        else:
            curves[name] = ngspice.vector(vector)
    for name, side in (("gate_p_f", "vfp"), ("gate_n_f", "vfn")):
        curves[name] = sum(ngspice.vector(f"@{device}[cgg]") for device in gates[side])
    for name, device in zip(("gm1_s", "gm2_s"), INPUT_PAIR):
        curves[name] = ngspice.vector(f"@n.{device}.nsg13_hv_pmos[gm]")
    for name, vector in names.items():
        if curves[name].size != curves["sweep"].size or not numpy.all(numpy.isfinite(curves[name])):
            raise DistortionError(f"the sweep gave {curves[name].size} points of {vector or name}, or not finite ones")
    for name in ("gate_p_f", "gate_n_f", "gm1_s", "gm2_s"):
        if curves[name].size != curves["sweep"].size or not numpy.all(curves[name] > 0):
            raise DistortionError(f"the sweep gave {curves[name].size} points of {name}, or not positive ones")

    steps = round(3 / STEP)
    if curves["sweep"].size != steps + 1 or abs(curves["sweep"][-1] - 3) > 1e-9:
        raise DistortionError(f"the sweep gave {curves['sweep'].size} points, not {steps + 1} from 0 to 3")
    rising = slice(0, steps // 3 + 1)
    falling = slice(2 * steps // 3, steps // 3 - 1, -1)
    for name, values in curves.items():
        if name == "sweep":
            continue
        spread = numpy.ptp(values) or 1.0
        apart = numpy.max(numpy.abs(values[rising] - values[falling])) / spread
        if apart > HYSTERESIS:
            raise DistortionError(f"{name} differs by {apart:.2g} of its range between the rising and falling "
                                  "passes, so the sweep did not follow one solution")
    found = {name: values[steps // 3:] for name, values in curves.items() if name != "sweep"}
    found["gm1_s"], found["gm2_s"] = curves["gm1_s"][0], curves["gm2_s"][0]
    return found


def run(ngspice, header, netlist, root, folder, temperature, results, gm_transistors_s):
    """Curves at the corner, fitted, and the model's THD at 1 mA p-p and 80 kHz."""
    started = time.process_time()
    start = len(ngspice.output)
    try:
        if not abs(gm_transistors_s) > 0:
            raise DistortionError(f"the macro's Gm is {gm_transistors_s}, so the input span is unknown")
        span = float(f"{SPAN_MARGIN * RECORD_AMPLITUDE_PP_A / 2 / abs(gm_transistors_s):.6g}")
        gates = vf_gates(netlist)
        lines = deck(header, netlist, root, span, gates)
        (folder / "model_distortion.sp").write_text("\n".join(lines) + "\n")
        curves = sweep(ngspice, lines, temperature, gates)
        stages, residual = fit(**curves, span_v=span)
        for name, limit in FIT_LIMITS.items():
            if residual[name] > limit * numpy.ptp(curves[name]):
                raise DistortionError(f"the power series of {name} misses the swept curve by {residual[name]:.3g}, "
                                      f"over {limit:g} of its range")
        total = distortion(stages, results, AMPLITUDE_PP_A, FREQUENCY_HZ)
        constant = distortion(stages, results, AMPLITUDE_PP_A, FREQUENCY_HZ, vf_term="constant")
        static = distortion(stages, results, AMPLITUDE_PP_A, FREQUENCY_HZ, vf_term=None)
    except (BenchError, NgspiceError, ModelError, OSError) as error:
        raise DistortionError(f"distortion: {error}") from None
    except DistortionError as error:
        raise DistortionError(f"distortion: {error}") from None
    finally:
        (folder / "model_distortion.ngspice.log").write_text("\n".join(ngspice.output[start:]) + "\n")

    seconds = time.process_time() - started
    node = total.node
    figures = {"thd_model_pct": total.thd_pct, "thd_constant_vf_pct": constant.thd_pct,
               "thd_static_pct": static.thd_pct, "hd3_model_pct": total.hd_pct(3),
               "vf_capacitance_pf": node.capacitance_f * 1e12}
    print(f"model: distortion: {len(curves['input_v'])} points over +/-{span:.4g} V, gm5 {stages.gm5_s * 1e3:.4g} mS, "
          f"gm1 {stages.gm1_s * 1e3:.4g} mS, C_T {node.probe_f * 1e12:.3g} pF, vf {node.capacitance_f * 1e12:.3g} pF "
          f"of which gates {node.gate_f * 1e12:.3g} pF, input {total.input_v:.4g} V for 1 mA p-p, "
          f"worst fit {max(residual[name] / numpy.ptp(curves[name]) for name in residual):.2g} of range, "
          f"{seconds:.1f} CPU s", file=sys.stderr)
    if not all(math.isfinite(value) for value in figures.values()):
        raise DistortionError(f"distortion: a figure is not finite: {figures}")
    return Curves(stages, residual, figures)
