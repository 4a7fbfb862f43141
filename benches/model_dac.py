import json
import os
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from waidrive.bench import SetupError, nominal_run  # noqa: E402
from waidrive.ngshared import NgspiceError, shared  # noqa: E402
from waidrive.offset import Dac, OffsetError  # noqa: E402
from waidrive.trim import COARSE_A, FINE_A, FINE_PER_COARSE, PIN_NAMES  # noqa: E402

HOLD_V = 1.32       # outputs' operating point
PIN_OHM = 1e3       # code pins as benches/code_zero.inc drives them
BITS = ("c3", "c2", "c1", "c0", "f4", "f3", "f2", "f1", "f0")
UNITS = {"c3": 8, "c2": 4, "c1": 2, "c0": 1, "f4": 16, "f3": 8, "f2": 4, "f1": 2, "f0": 1}
COARSE_BITS = ("c3", "c2", "c1", "c0")
FINE_BITS = ("f4", "f3", "f2", "f1", "f0")
STEP_LIMITS = (0.5, 2.0)   # measured step against nominal, wider than a factor of 2 is a broken deck
SEGMENT_S = 20e-6   # one code
EDGE_S = 10e-9
TAIL_S = 2e-6
SETTLED_A = 0.1e-9  # a 500th of a fine step
STEP_S = 1e-9       # a first step of 10 ns stopped the deck with c3 one unit short at tt
MAX_STEP_S = 0.5e-6


class DacError(Exception):
    pass


def codes():
    """Codes in the order of their segments: 0, each bit alone, then full scale."""
    return ("zero", *BITS, "full")


def deck(header, netlist, root):
    """One DAC a sign, whose code pins step through the codes in time.

    An operating point of many DAC copies at once fell back to a transient, and a dc sweep over
    the codes needed gmin stepping at every point and still fell back at both slow corners, where
    the weak high of the pass devices leaves the keepers to decide. So the deck solves one
    operating point at code 0 and then steps the codes in a transient, a segment a code, and each
    current is read at the end of its segment once it has settled.
    """
    lines = ["waidrive model: trim DAC steps at the outputs' operating point",
             f'.include "{header}"',
             f'.include "{netlist}"',
             # The idle steering half of each DAC floats without a shunt, as in the trim bench
             ".options rshunt=1e12 noinit",
             *[line for line in (root / "benches" / "supply.inc").read_text().splitlines() if line.strip()],
             "XBIAS ibias vbn vbp vcg vcn vcp vbuf vdac vbs vdd 0 bias",
             f"VHOLD hold 0 {HOLD_V:g}"]
    for sign in (0, 1):
        copy = f"s{sign}"
        pins = [f"{copy}_{pin}" for pin in PIN_NAMES]
        lines += [f"XD_{copy} out_{copy} {' '.join(pins)} vdac vdd 0 trim_dac",
                  f"VO_{copy} hold out_{copy} 0",
                  f"RP_{copy}_sign {copy}_sign {'vdd' if sign else '0'} {PIN_OHM:g}"]
        for bit in BITS:
            lines += [f"VP_{copy}_{bit} drive_{copy}_{bit} 0 {pulses(bit)}",
                      f"RP_{copy}_{bit} drive_{copy}_{bit} {copy}_{bit} {PIN_OHM:g}"]
    return lines + [".end"]


def pulses(bit):
    """PWL of one code pin, high in the segment of its own bit and in that of full scale."""
    points = [(0.0, 0.0)]
    for segment, name in enumerate(codes()):
        level = "{vdd}" if name in (bit, "full") else "0"
        start = segment * SEGMENT_S
        points += [(start + EDGE_S, level), ((segment + 1) * SEGMENT_S, level)]
    return "PWL(" + " ".join(f"{time:.9g} {level}" for time, level in points) + ")"


def currents(ngspice):
    """Current that each DAC drives into its held output at the end of every segment, A, positive where it sources."""
    time_s = ngspice.vector("time").real
    ends = [(segment + 1) * SEGMENT_S for segment in range(len(codes()))]
    if time_s[-1] < ends[-1] * (1 - 1e-6):
        raise DacError(f"the transient stopped at {time_s[-1]:.4g} s, short of {ends[-1]:.4g} s")
    found = {}
    for sign in (0, 1):
        # The 0 V source runs from the hold node into the DAC, so a sourcing DAC reads negative
        values = -ngspice.vector(f"vo_s{sign}#branch").real
        if not numpy.all(numpy.isfinite(values)):
            raise DacError(f"sign {sign} reads a value that is not finite")
        for name, end in zip(codes(), ends):
            tail = (time_s >= end - TAIL_S) & (time_s <= end)
            if tail.sum() < 2:
                raise DacError(f"sign {sign}, {name}: fewer than 2 points in the last {TAIL_S * 1e6:g} us")
            moving = float(numpy.ptp(values[tail]))
            if moving > SETTLED_A:
                raise DacError(f"sign {sign}, {name}: not settled, {moving * 1e9:.3f} nA over the last "
                               f"{TAIL_S * 1e6:g} us")
            found[f"s{sign}_{name}"] = float(numpy.interp(end, time_s, values))
    return found


def steps(found):
    """Differential weights of the signed code, from each copy's current.

    A positive code sets the outp DAC to source and the outn DAC to sink the same magnitude, and
    half the difference of the two flows in the load, so each bit's differential weight is the
    mean of its source and sink weights. The sign term is what the sign bit alone moves.
    """
    missing = [f"s{sign}_{name}" for sign in (0, 1) for name in codes() if f"s{sign}_{name}" not in found]
    if missing:
        raise DacError(f"no current for {', '.join(missing)}")
    source = {bit: found[f"s1_{bit}"] - found["s1_zero"] for bit in BITS}
    sink = {bit: found["s0_zero"] - found[f"s0_{bit}"] for bit in BITS}
    weights = {bit: (source[bit] + sink[bit]) / 2 for bit in BITS}
    coarse = sum(weights[bit] for bit in COARSE_BITS) / sum(UNITS[bit] for bit in COARSE_BITS)
    fine = sum(weights[bit] for bit in FINE_BITS) / sum(UNITS[bit] for bit in FINE_BITS)
    full = (found["s1_full"] - found["s0_full"]) / 2
    for name, value, nominal in (("coarse", coarse, COARSE_A), ("fine", fine, FINE_A)):
        if not STEP_LIMITS[0] <= value / nominal <= STEP_LIMITS[1]:
            raise DacError(f"{name} step {value:.4g} A is {value / nominal:.3g} times its nominal {nominal:g} A")
    return {
        "coarse_a": coarse,
        "fine_a": fine,
        "full_scale_a": full,
        "sign_a": (found["s1_zero"] - found["s0_zero"]) / 2,
        "weights_a": weights,
        "source_weights_a": source,
        "sink_weights_a": sink,
        "dnl_fine": {bit: weights[bit] / fine - UNITS[bit] * (FINE_PER_COARSE if bit in COARSE_BITS else 1)
                     for bit in BITS},
    }


def measure(ngspice, header, netlist, root, folder, temperature):
    """The DAC's steps at this corner. The transient's operating point at code 0 must converge
    without ngspice's transient fallback, or analysis() raises."""
    lines = deck(header, netlist, root)
    (folder / "model_dac.sp").write_text("\n".join(lines) + "\n")
    started = time.process_time()
    start = len(ngspice.output)
    try:
        ngspice.load(lines)
        ngspice.command("save time vo_s0#branch vo_s1#branch")
        ngspice.analysis(f"tran {STEP_S:g} {len(codes()) * SEGMENT_S:g} 0 {MAX_STEP_S:g}")
    finally:
        (folder / "model_dac.ngspice.log").write_text("\n".join(ngspice.output[start:]) + "\n")
    result = steps(currents(ngspice))
    result["temperature"] = temperature
    result["hold_v"] = HOLD_V
    result["cpu_s"] = time.process_time() - started
    return result


def printed(result):
    lines = [f"dac_coarse_ua = {result['coarse_a'] * 1e6:.6g}",
             f"dac_fine_na = {result['fine_a'] * 1e9:.6g}",
             f"dac_full_scale_ua = {result['full_scale_a'] * 1e6:.6g}"]
    worst = max(BITS, key=lambda bit: abs(result["dnl_fine"][bit]))
    lines.append(f"dac_dnl_lsb = {abs(result['dnl_fine'][worst]):.6g}")
    return lines


def main():
    try:
        run = nominal_run("model_dac")
    except SetupError as error:
        print(error, file=sys.stderr)
        return 1
    folder, header, netlist, corner, temperature = (run.folder, run.header, run.netlist, run.corner,
                                                    run.temperature)

    os.chdir(ROOT)
    ngspice = shared()
    try:
        ngspice.load_osdi()
        dac = measure(ngspice, header, netlist, ROOT, folder, temperature)
        model = Dac.from_block(dac, "trim_dac")
    except (NgspiceError, DacError, OffsetError) as error:
        print(f"model_dac: corner {corner}: {error}", file=sys.stderr)
        return 1

    # The model's range is the current at the full code from the sum of the bits' weights
    print("\n".join(printed(dac)))
    print(f"dac_range_model_ua = {model.full_scale_a * 1e6:.6g}")
    print(f"model_dac: corner {corner}: trim DAC deck {dac['cpu_s']:.1f} CPU s", file=sys.stderr)
    record = {"corner": corner, "temperature": temperature, "blocks": {"trim_dac": dac}}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
