import math
import os
import sys
from dataclasses import dataclass

import numpy

import report
from spicefiles import SpiceError, flatten, node_voltage, read_raw

# LIMITS
# SG13G2 Process Specification Rev. 1.2, Sections 2.4 (HV-NMOS) and 2.5 (HV-PMOS). The gate
# maximum holds between gate and drain too, because it is the same oxide. The specification gives
# no operating maximum for Vds, so the least drain breakdown voltage BVDSS bounds it.
LIMITS = {"vgs": 3.3, "vgd": 3.3, "vds": 5.3}     # V
MIN_LENGTH = {"nmos": 0.6e-6, "pmos": 0.5e-6}     # the gate maximum is given from these lengths up
LABELS = {"vgs": "Vgs", "vgd": "Vgd", "vds": "Vds"}
BASES = {"vgs": "VGS maximum", "vgd": "VGS maximum, applied to gate and drain",
         "vds": "least BVDSS, 5.3 V for either type"}
PARTS = (("operating point", "stress_op.raw", False), ("start-up ramp", "stress_ramp.raw", True))
WORST = 5


@dataclass(frozen=True)
class Peak:
    device: str
    kind: str
    quantity: str
    value: float    # V, magnitude
    part: str
    time: float     # s into the ramp, nan on the operating point


def peaks(devices, parts):
    """The largest |Vgs|, |Vgd| and |Vds| of every device over all parts, keyed by (device, quantity).

    parts holds (name, vectors, time) with time None for an operating point.
    """
    best = {}
    for part, vectors, time in parts:
        for device in devices:
            drain, gate, source = (node_voltage(vectors, node, part)
                                   for node in (device.drain, device.gate, device.source))
            for quantity, difference in (("vgs", gate - source), ("vgd", gate - drain), ("vds", drain - source)):
                index = int(numpy.argmax(numpy.abs(difference)))
                peak = Peak(device.name, device.kind, quantity, float(abs(difference[index])), part,
                            math.nan if time is None else float(time[index]))
                key = (device.name, quantity)
                if key not in best or peak.value > best[key].value:
                    best[key] = peak
    return best


def ranked(best, quantity):
    return sorted((peak for (_, name), peak in best.items() if name == quantity),
                  key=lambda peak: (-peak.value, peak.device))


def over(best):
    return [peak for peak in best.values() if peak.value > LIMITS[peak.quantity]]


def short(devices):
    """Devices shorter than the length for which the specification gives its gate maximum."""
    return [device for device in devices if device.length < MIN_LENGTH[device.kind] * (1 - 1e-9)]


def measure(folder):
    with open(os.path.join(folder, "run.sp")) as deck, open(os.path.join(folder, "cells.spice")) as cells:
        devices = flatten(deck.read(), cells.read())
    parts = []
    for part, name, transient in PARTS:
        vectors = read_raw(os.path.join(folder, name))
        time = vectors.get("time")
        if transient != (time is not None):
            raise SpiceError(f"{name}: the {part} {'has no' if transient else 'has a'} time vector")
        if transient and numpy.any(numpy.diff(time) < 0):
            raise SpiceError(f"{name}: time is not increasing")
        parts.append((part, vectors, time))
    return devices, peaks(devices, parts)


# TABLE

def _row(peak):
    when = "" if math.isnan(peak.time) else f"{peak.time * 1e6:.2f}"
    state = "above" if peak.value > LIMITS[peak.quantity] else "within"
    return [f"`{peak.device}`", peak.kind, f"{peak.value:.3f}", peak.part, when, state]


def document(command, devices, best):
    failed = over(best)
    too_short = short(devices)
    lines = ["# Device stress", "", report.stamp("runs/stress.py", command), "",
             "We simulate the whole macro, both DACs at code 0, at ff_cold (ff, 3.6 V, 0 C). The stress "
             "bench (benches/stress.sp) solves the operating point and then repeats the start-up of the "
             "startup bench: a 10 us supply ramp from 0 V with the 1 V p-p 80 kHz sine applied from the "
             f"start, 200 us in all. Every one of the {len(devices)} sg13_hv devices is judged on the node "
             "voltages at its terminals, and every value below is a magnitude.", ""]
    if failed or too_short:
        lines += [f"**FAIL.** Devices above a maximum: {len({peak.device for peak in failed})}. Devices shorter "
                  f"than the length for which the maximum is given: {len(too_short)}.", ""]
    else:
        lines += ["**PASS.** No device is above a maximum, and every device meets the length condition.", ""]

    lines += ["## Limits", "",
              "The maxima are those of the SG13G2 Process Specification Rev. 1.2, Sections 2.4 (HV-NMOS) "
              "and 2.5 (HV-PMOS). The gate maximum is given at 27 C for gate lengths from 0.6 um (NMOS) and "
              "0.5 um (PMOS), and we apply it at 0 C as well.", ""]
    rows = []
    for quantity, limit in LIMITS.items():
        worst = ranked(best, quantity)[0]
        count = sum(1 for peak in failed if peak.quantity == quantity)
        rows.append([LABELS[quantity], f"{limit:.1f}", BASES[quantity], f"{worst.value:.3f}",
                     f"`{worst.device}`", count])
    lines += report.table(["Voltage", "Maximum (V)", "Basis", "Worst (V)", "Worst device", "Devices above"], rows)
    lines.append("")

    for quantity in LIMITS:
        peaks_ranked = ranked(best, quantity)
        above = sum(1 for peak in peaks_ranked if peak.value > LIMITS[quantity])
        shown = peaks_ranked[:max(WORST, above)]
        lines += [f"## {LABELS[quantity]}", ""]
        lines += report.table(["Device", "Type", "Peak (V)", "Part", "Time (us)", "Against the maximum"],
                              [_row(peak) for peak in shown])
        lines.append("")

    if too_short:
        lines += ["## Devices outside the length condition", ""]
        lines += report.table(["Device", "Type", "L (um)"],
                              [[f"`{device.name}`", device.kind, f"{device.length * 1e6:.2f}"]
                               for device in too_short])
    return lines, bool(failed or too_short)


def failure(command, folder, reason):
    return (["# Device stress", "", report.stamp("runs/stress.py", command), "",
             f"**FAIL.** The run did not give a result: {reason}. The run folder is `{folder}`.", ""]
            + report.log_tail(folder))


# ENTRY POINTS

def post():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stress.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        devices, best = measure(folder)
    except (OSError, SpiceError) as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 1
    for quantity in LIMITS:
        print(f"{quantity}_max = {ranked(best, quantity)[0].value:.6g}")
    print(f"devices = {len(devices)}")
    print(f"over_limit = {len(over(best)) + len(short(devices))}")
    return 0


def record(options):
    if options.status != 0:
        lines, failed = failure(options.command, options.run, f"signoff sim exited with {options.status}"), True
    else:
        try:
            lines, failed = document(options.command, *measure(options.run))
        except (OSError, SpiceError) as error:
            lines, failed = failure(options.command, options.run, str(error)), True
    report.write(options.table, lines)
    print(f"stress: {'FAIL' if failed else 'PASS'}, table in {options.table}")
    return 1 if failed else 0


def main(argv=None):
    return report.main(argv, "Peak terminal voltages of every device against the kit's maxima.",
                       "run folder of the stress bench at ff_cold", "make stress", post, record)


if __name__ == "__main__":
    sys.exit(main())
