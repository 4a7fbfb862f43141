import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs"))

from spicefiles import SpiceError, number, read_netlist  # noqa: E402
from waidrive.bench import SetupError, nominal_run  # noqa: E402
from waidrive.measure import MeasureError, tian_loop_gain  # noqa: E402
from waidrive.model import (BLOCKING_F, FREQUENCY_HZ, LOAD_OHM, ModelError, error_pct,  # noqa: E402
                            transconductance)
from waidrive.ngshared import FALLBACK, NgspiceError, shared  # noqa: E402
from waidrive.post import DataError, read_raw_ascii  # noqa: E402
from waidrive.spectra import (NOISE_HZ, ZOUT_HZ, SpectraError, distance_pct, fit_noise, fit_output,  # noqa: E402
                              interpolate, noise_blocks, sweep_index, transistor_zout)

RESISTOR_HALVES = ("xrinp", "xrinn")
COPIES = ("ratio", "gm", "zout", "servo", "tian_v", "tian_i")

# One sweep at one operating point. Ten points a decade from 0.8 Hz hold 80 kHz and 8 MHz.
SWEEP = "ac dec 10 0.8 8meg"
NOISE_SWEEP = "noise v(isense) vsp dec 2 1k 1meg 1"
SERVO_HZ = 1.0    # where Re(1/Zout) is the dc conductance of the servo and the rest, as the row servo_gdc reads it
NODESET = ".nodeset v({copy}.outp)=1.32 v({copy}.outn)=1.32"

# The macro's pins, as the benches wire them
PINS = ("vinp vinn outp outn vcm ibias "
        "dacp_sign dacp_c3 dacp_c2 dacp_c1 dacp_c0 dacp_f4 dacp_f3 dacp_f2 dacp_f1 dacp_f0 "
        "dacn_sign dacn_c3 dacn_c2 dacn_c1 dacn_c0 dacn_f4 dacn_f3 dacn_f2 dacn_f1 dacn_f0 trim")


class BenchError(Exception):
    pass


def subcircuit(text, name):
    """The statements of one subcircuit, continuation lines joined, .subckt first and .ends last."""
    statements, inside = [], False
    for line in text.splitlines():
        words = line.split(";", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        if not inside:
            continue
        if keyword == "+":
            statements[-1] += " " + " ".join(words[1:])
        elif keyword.startswith("+"):
            statements[-1] += " " + " ".join([words[0][1:], *words[1:]])
        else:
            statements.append(" ".join(words))
        if keyword == ".ends":
            return statements
    raise BenchError(f"no whole subcircuit {name}")


def split_feedback(macro_text):
    """waidrive_loops and waidrive again, with the core's xp and xn apart from those of tc_stage.

    The core takes xp and xn only at the drains of the cascodes M3 and M4, so a source between
    core_xp and xp reads the current of M5, and one between core_xn and xn that of M6.
    """
    loops = subcircuit(macro_text, "waidrive_loops")
    cores = [index for index, statement in enumerate(loops) if statement.split()[-1].lower() == "waidrive_core"]
    if len(cores) != 1:
        raise BenchError(f"waidrive_loops holds {len(cores)} instances of waidrive_core, not one")
    core = loops[cores[0]].split()
    if [node.lower() for node in core[1:3]] != ["xp", "xn"]:
        raise BenchError(f"the core's first nodes are {core[1]} and {core[2]}, not xp and xn")
    loops[cores[0]] = " ".join([core[0], "core_xp", "core_xn", *core[3:]])
    loops[0] = loops[0].replace("waidrive_loops", "model_loops", 1) + " xp xn core_xp core_xn"
    loops[-1] = ".ends model_loops"

    macro = subcircuit(macro_text, "waidrive")
    instances = [index for index, statement in enumerate(macro) if statement.split()[-1].lower() == "waidrive_loops"]
    if len(instances) != 1:
        raise BenchError(f"waidrive holds {len(instances)} instances of waidrive_loops, not one")
    words = macro[instances[0]].split()
    macro[instances[0]] = " ".join([*words[:-1], "xp xn core_xp core_xn model_loops"])
    macro[0] = macro[0].replace("waidrive", "model_macro", 1) + " xp xn core_xp core_xn"
    macro[-1] = ".ends model_macro"
    return loops + macro


def resistor_halves(path):
    """w and l of XRINP and XRINN, as tc_stage draws them."""
    try:
        _, subcircuits = read_netlist("tc_stage\n" + path.read_text())
    except SpiceError as error:
        raise BenchError(f"{path}: {error}") from None
    if "tc_stage" not in subcircuits:
        raise BenchError(f"{path} holds no subcircuit tc_stage")
    found = {name: (model, parameters) for name, _, model, parameters in subcircuits["tc_stage"][1]}
    halves = []
    for name in RESISTOR_HALVES:
        if name not in found:
            raise BenchError(f"tc_stage has no {name.upper()}")
        model, parameters = found[name]
        if model != "rppd" or "w" not in parameters or "l" not in parameters:
            raise BenchError(f"tc_stage: {name.upper()} is not an rppd with w and l")
        try:
            halves.append((number(parameters["w"]), number(parameters["l"])))
        except SpiceError as error:
            raise BenchError(f"tc_stage: {name.upper()}: {error}") from None
    return halves


def references(path):
    """The bench supply less its VDD source, since the copies share one."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    kept = [line for line in lines if not re.match(r"(?i)vdd\s", line)]
    if len(kept) != len(lines) - 1:
        raise BenchError(f"{path} has no single VDD source to leave out")
    return kept


def copy(name, body, supply, pins):
    return [f".subckt {name} vdd", *supply, *pins, *body, f".ends {name}"]


def deck(header, netlist, root):
    benches = root / "benches"
    supply = references(benches / "supply.inc")
    pins = (benches / "code_zero.inc").read_text().splitlines()
    loops = [line for line in (benches / "loops.inc").read_text().splitlines() if line.strip()]
    halves = resistor_halves(root / "circuit" / "tc_stage.spice")
    held_input = ["VIN sin 0 1.2", "RSP sin vinp 1k", "RSN sin vinn 1k"]
    ac_input = ["VSP sp 0 dc 1.2 ac 0.5", "VSN sn 0 dc 1.2 ac 0.5 180", "RSP sp vinp 1k", "RSN sn vinn 1k"]
    load = [f"CBP outp lp {BLOCKING_F:g}", f"CBN outn ln {BLOCKING_F:g}", f"RL lp ln {LOAD_OHM:g}",
            "RLP lp 0 1g", "RLN ln 0 1g"]
    closed = ["VCM cm_drv cm_load 0", "VA1 a1_drv a1_load 0", "VSF sf_drv sf_load 0"]
    servo_closed = ["VSERVOP outp servo_p 0", "VSERVON outn servo_n 0"]

    lines = ["waidrive model: block figures and Gm of the macro from 0.8 Hz to 8 MHz",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{root / "circuit" / "waidrive.spice"}"',
             *split_feedback((root / "circuit" / "waidrive.spice").read_text())]

    # MIRROR RATIO
    # The outputs are held at ac ground by 1 F and open at dc, so the operating point is that of
    # the macro behind its blocking capacitors.
    lines += copy("model_ratio", [
        *ac_input,
        f"XDUT {PINS} vdd 0 xp xn core_xp core_xn model_macro",
        "VM5 core_xp xp 0",
        "VM6 core_xn xn 0",
        "VOUTP outp heldp 0",
        "VOUTN outn heldn 0",
        "CHELDP heldp 0 1",
        "CHELDN heldn 0 1"], supply, pins)

    # GM INTO THE LOAD
    lines += copy("model_gm", [*ac_input, f"XDUT {PINS} vdd 0 waidrive", *load], supply, pins)

    # OUTPUT IMPEDANCE
    # The macro as it is, wired through the loop pins like the servo copy
    lines += copy("model_zout", [*held_input, *loops, *closed, *servo_closed, "VF vf_drv vf_load 0",
                                 "ITP 0 outp dc 0 ac 1", "ITN 0 outn dc 0 ac 1 180"], supply, pins)

    # SERVO ADMITTANCE
    # The servo acts on the outputs only through the core, so its part of the output admittance is
    # the output current per volt at its inputs, read with the outputs held at ac ground. The 1 F
    # holds are open at dc, so this copy rests on the same operating point as the others.
    lines += copy("model_servo", [*held_input, *loops, *closed, "VF vf_drv vf_load 0",
                                  "VSERVOP servo_p outp dc 0 ac 0.5", "VSERVON servo_n outn dc 0 ac 0.5 180",
                                  "VOUTP outp heldp 0", "VOUTN outn heldn 0",
                                  "CHELDP heldp 0 1", "CHELDN heldn 0 1"], supply, pins)

    # LOOP GAIN
    # Tian's two injections go to two copies at one operating point, so that one sweep gives both
    for name, probe_volts, probe_amps in (("model_tian_v", 1, 0), ("model_tian_i", 0, 1)):
        lines += copy(name, [*held_input, *loops, *load, *closed, *servo_closed,
                             f"VPROBE vf_drv vf_load dc 0 ac {probe_volts}",
                             f"IPROBE 0 vf_load dc 0 ac {probe_amps}"], supply, pins)

    # INPUT RESISTOR
    # 1 V ac across the two halves in series, bulk at ground as in tc_stage. They sit at 0 V dc
    # in place of the 2 V or so of xp, which moves Rin by under 10 ppm.
    for (width, length), end in zip(halves, ("rinp", "rinn")):
        lines.append(f"X{end.upper()} {end} rmid 0 rppd w={width:.6g} l={length:.6g}")
    lines += ["VRINP rinp 0 dc 0 ac 0.5", "VRINN rinn 0 dc 0 ac 0.5 180"]

    lines += ["VDD vdd 0 {vdd}"]
    for name in COPIES:
        lines += [f"X{name.upper()} vdd model_{name}", NODESET.format(copy=f"x{name}")]
    return lines + [".end"]


def noise_deck(header, netlist, root):
    benches = root / "benches"
    return ["waidrive model: output current noise density into 2 kOhm from 1 kHz to 1 MHz",
            f'.include "{header}"',
            f'.include "{netlist}"',
            f'.include "{root / "circuit" / "waidrive.spice"}"',
            *[line for line in (benches / "supply.inc").read_text().splitlines() if line.strip()],
            *(benches / "code_zero.inc").read_text().splitlines(),
            "VSP sp 0 dc 1.2 ac 0.5", "VSN sn 0 dc 1.2 ac 0.5 180", "RSP sp vinp 1k", "RSN sn vinn 1k",
            f"XDUT {PINS} vdd 0 waidrive",
            f"CBP outp lp {BLOCKING_F:g}", f"CBN outn ln {BLOCKING_F:g}",
            f"RL lp lm {LOAD_OHM:g} noisy=0", "VSENSE lm ln 0",
            "RLP lp 0 1g noisy=0", "RLN ln 0 1g noisy=0",
            "HSENSE isense 0 VSENSE 1",
            ".nodeset v(outp)=1.32 v(outn)=1.32",
            ".end"]


def quotient(numerator, denominator, what):
    if numpy.any(denominator == 0):
        raise BenchError(f"{what}: the divisor is zero")
    return numerator / denominator


def sweep(ngspice, name, points=None):
    values = numpy.asarray(ngspice.vector(name), dtype=complex)
    if points is not None and values.size != points:
        raise BenchError(f"{name} has {values.size} points, not the sweep's {points}")
    if not numpy.all(numpy.isfinite(values)):
        raise BenchError(f"{name} is not finite over the sweep")
    return values


def measure(ngspice):
    """Block figures at 80 kHz, the transistors' Gm there, and the sweeps."""
    frequency = sweep(ngspice, "frequency").real
    try:
        at = sweep_index(frequency, FREQUENCY_HZ)
    except SpectraError as error:
        raise BenchError(str(error)) from None

    def vector(name):
        return sweep(ngspice, name, frequency.size)

    def branch(copy_name, source):
        return vector(f"v.x{copy_name}.{source}#branch")

    ratio_p = quotient(branch("ratio", "voutp"), branch("ratio", "vm5"), "k_p, current of M5")
    ratio_n = quotient(branch("ratio", "voutn"), branch("ratio", "vm6"), "k_n, current of M6")

    drive = vector("vrinn#branch") - vector("vrinp#branch")
    rin = quotient(vector("rinp") - vector("rinn"), drive / 2, "rin_ohm, current of the halves")

    try:
        loop_gain = numpy.asarray(tian_loop_gain(
            vector("xtian_v.vf_load"), branch("tian_v", "vprobe"),
            vector("xtian_i.vf_load"), branch("tian_i", "vprobe"), node="minus"), dtype=complex)
    except MeasureError as error:
        raise BenchError(f"loop gain: {error}") from None

    zout = vector("xzout.outp") - vector("xzout.outn")

    # Current into the outputs per volt at the servo's inputs. VSERVOP and VSERVON hang from the
    # outputs, so VOUTP and VOUTN carry the current of the servo's inputs as well.
    sense = vector("xservo.servo_p") - vector("xservo.servo_n")
    into_outputs = (branch("servo", "voutn") - branch("servo", "voutp")) / 2
    servo = quotient(into_outputs, sense, "servo admittance, voltage at its inputs")

    load_current = (vector("xgm.lp") - vector("xgm.ln")) / LOAD_OHM
    gm = quotient(load_current, vector("xgm.vinp") - vector("xgm.vinn"), "Gm, input voltage")

    results = {"tc_stage": {"rin_ohm": rin[at]}, "out_stage": {"k_p": ratio_p[at], "k_n": ratio_n[at]},
               "tc_loop": {"loop_gain": loop_gain[at]}, "outputs": {"zout_ohm": zout[at]}}
    sweeps = {"frequency_hz": frequency, "loop_gain": loop_gain, "zout_ohm": zout, "servo_s": servo,
              "gm_s": gm}
    return results, gm[at], sweeps


def encoded(results):
    """Block figures as JSON, a complex figure as [real, imaginary]."""
    def value(number):
        number = complex(number)
        return [number.real, number.imag] if number.imag else number.real
    return {block: {name: value(number) for name, number in figures.items()} for block, figures in results.items()}


def encoded_sweeps(sweeps):
    """Sweeps as JSON, a complex one as its real and imaginary parts."""
    record = {}
    for name, values in sweeps.items():
        values = numpy.asarray(values)
        if numpy.iscomplexobj(values):
            record[name] = {"real": values.real.tolist(), "imag": values.imag.tolist()}
        else:
            record[name] = values.tolist()
    return record


def checked(ngspice, what, temperature):
    """Refuse an analysis whose operating point fell back to a transient or ran at another temperature."""
    fallback = [line for line in ngspice.output if FALLBACK in line.lower()]
    if fallback:
        raise BenchError(f"an operating point fell back to a transient ({fallback[0].strip()}), "
                         "and every figure rests on it")
    analysed = [float(value) for value in re.findall(r"TEMP = (\S+)", "\n".join(ngspice.output))]
    if not analysed:
        raise BenchError(f"ngspice gave no temperature for the {what}")
    if any(abs(value - temperature) > 0.01 for value in analysed):
        raise BenchError(f"the {what} ran at {analysed[0]:g} C, not {temperature:g} C")


def run_noise(ngspice, folder, header, netlist, temperature):
    """Each block's share of the load current noise, from one .noise analysis on one copy."""
    lines = noise_deck(header, netlist, ROOT)
    (folder / "model_noise.sp").write_text("\n".join(lines) + "\n")
    ngspice.load(lines)
    ngspice.analysis(NOISE_SWEEP)
    checked(ngspice, "noise analysis", temperature)

    # The noise analysis leaves its integrated plot current, and the densities in the one before it
    integrated = ngspice.plot()
    match = re.fullmatch(r"noise(\d+)", integrated)
    if not match or int(match.group(1)) < 2:
        raise BenchError(f"the noise analysis left plot {integrated}, not an integrated noise plot")
    raw = folder / "model_noise.raw"
    ngspice.command(f"setplot noise{int(match.group(1)) - 1}")
    ngspice.command("set filetype=ascii")
    ngspice.command(f"write {raw} all")
    ngspice.command("set filetype=binary")
    try:
        return noise_blocks(read_raw_ascii(raw))
    except (DataError, OSError) as error:
        raise BenchError(f"{raw.name}: {error}") from None


def output_figures(sweeps):
    """The output model and its figures against the transistors' sweep."""
    output = fit_output(sweeps)
    zout_model = output.zout(ZOUT_HZ)
    zout_transistors = transistor_zout(sweeps, ZOUT_HZ)
    gdc_model = output.admittance(SERVO_HZ).real
    gdc_transistors = (1 / transistor_zout(sweeps, SERVO_HZ)).real
    return output, {
        "zout_model_kohm": abs(zout_model) / 1e3,
        "zout_transistors_kohm": abs(zout_transistors) / 1e3,
        "zout_error_pct": distance_pct(zout_model, zout_transistors),
        "servo_gdc_model_us": gdc_model * 1e6,
        "servo_gdc_transistors_us": gdc_transistors * 1e6,
        "servo_gdc_error_pct": distance_pct(gdc_model, gdc_transistors),
        "servo_own_gdc_us": output.servo.gdc_s * 1e6,
        "servo_corner_hz": output.servo.corner_hz,
    }


def noise_figures(shares, sweeps, output):
    """The noise model's density and the analysis's at 100 kHz, and each block's share there."""
    noise = fit_noise(shares, interpolate(sweeps["frequency_hz"], sweeps["zout_ohm"], shares.frequency), output)
    model_pa = noise.density(NOISE_HZ) * 1e12
    transistors_pa = shares.total_at(NOISE_HZ) * 1e12
    figures = {"noise_model_pa": model_pa, "noise_transistors_pa": transistors_pa,
               "noise_error_pct": distance_pct(model_pa, transistors_pa)}
    figures.update({f"noise_{block}_pa": share * 1e12 for block, share in shares.at(NOISE_HZ).items()})
    return figures


def main():
    try:
        run = nominal_run("model")
    except SetupError as error:
        print(error, file=sys.stderr)
        return 1
    folder, header, netlist, corner, temperature = (run.folder, run.header, run.netlist, run.corner,
                                                    run.temperature)

    try:
        lines = deck(header, netlist, ROOT)
    except (BenchError, OSError) as error:
        print(f"model: corner {corner}: {error}", file=sys.stderr)
        return 1
    (folder / "model.sp").write_text("\n".join(lines) + "\n")

    # SWEEP
    os.chdir(ROOT)
    started = time.process_time()
    ngspice = shared()
    try:
        ngspice.load_osdi()
        ngspice.load(lines)
        ngspice.analysis(SWEEP)
        checked(ngspice, "sweep", temperature)
        results, gm_transistors, sweeps = measure(ngspice)
        gm = transconductance(results)
        error = error_pct(gm.gm_s, gm_transistors)
        output, spectra = output_figures(sweeps)
    except (NgspiceError, BenchError, ModelError, SpectraError) as error:
        print(f"model: corner {corner}: {error}", file=sys.stderr)
        return 1
    finally:
        (folder / "model.ngspice.log").write_text("\n".join(ngspice.output) + "\n")
    seconds = time.process_time() - started

    print(f"gm_error_pct = {error:.6g}")
    print(f"gm_model_us = {abs(gm.gm_s) * 1e6:.6g}")
    print(f"gm_transistors_us = {abs(gm_transistors) * 1e6:.6g}")
    print(f"k_p = {abs(results['out_stage']['k_p']):.6g}")
    print(f"k_n = {abs(results['out_stage']['k_n']):.6g}")
    print(f"rin_ohm = {abs(gm.rin_ohm):.6g}")
    print(f"loop_gain_mag = {abs(gm.loop_gain):.6g}")
    print(f"zout_kohm = {abs(gm.zout_ohm) / 1e3:.6g}")
    for name, value in spectra.items():
        print(f"{name} = {value:.6g}")
    print(f"model: corner {corner}: K {gm.ratio.real:.4f}{gm.ratio.imag:+.4f}j, T {abs(gm.loop_gain):.1f} at "
          f"{math.degrees(math.atan2(gm.loop_gain.imag, gm.loop_gain.real)):.1f} deg, "
          f"loop share {abs(gm.loop_share):.5f}, load share {abs(gm.load_share):.5f}, "
          f"sweep of {sweeps['frequency_hz'].size} points {seconds:.1f} CPU s", file=sys.stderr)

    # NOISE
    started = time.process_time()
    try:
        shares = run_noise(ngspice, folder, header, netlist, temperature)
        figures = noise_figures(shares, sweeps, output)
    except (NgspiceError, BenchError, SpectraError) as error:
        print(f"model: corner {corner}: noise: {error}", file=sys.stderr)
        return 1
    finally:
        (folder / "model.ngspice.log").write_text("\n".join(ngspice.output) + "\n")
    noise_seconds = time.process_time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: corner {corner}: noise analysis {noise_seconds:.1f} CPU s", file=sys.stderr)

    # DISTORTION
    import model_distortion
    try:
        curves = model_distortion.run(ngspice, header, netlist, ROOT, folder, temperature, results, gm_transistors)
    except model_distortion.DistortionError as error:
        print(f"model: corner {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in curves.figures.items():
        print(f"{name} = {value:.6g}")

    # BLOCK FIGURES
    # for the records outside CI, which run the model again from them
    blocks = encoded(results)
    blocks["distortion"] = curves.block
    record = {"corner": corner, "temperature": temperature, "frequency_hz": FREQUENCY_HZ,
              "blocks": blocks, "gm_transistors_s": [gm_transistors.real, gm_transistors.imag],
              "sweeps": encoded_sweeps(sweeps), "noise": shares.encoded(),
              "cpu_s": {"sweep": round(seconds, 1), "noise": round(noise_seconds, 1)}}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
