import os
import re
import sys
from dataclasses import dataclass

import numpy

import report
from spicefiles import SpiceError, flatten, node_voltage, read_raw

CORNERS = ("ss_hot", "ss_cold")
FREQUENCY = 80e3
MIN_POINTS = 32                                      # in the measured period
OUT_STAGE = "xdut.xloops.xcore.xout."
UNIT = re.compile(r"xm(7|8|9|10|11|12|13|14)([a-z])")
COMMON_MODE_UNIT = re.compile(r"xm(11|12)c(\d+)")
GROUPS = ("M7", "M8", "M9", "M10", "M11", "M12", "M13", "M14", "M11C", "M12C")
OUTPUT = {"M7": "outp", "M9": "outp", "M11": "outp", "M13": "outp", "M11C": "outp",
          "M8": "outn", "M10": "outn", "M12": "outn", "M14": "outn", "M12C": "outn"}
ROLE = {"M7": "mirror output", "M8": "mirror output", "M9": "PMOS cascode", "M10": "PMOS cascode",
        "M11": "sink", "M12": "sink", "M13": "NMOS cascode", "M14": "NMOS cascode",
        "M11C": "common-mode sink", "M12C": "common-mode sink"}


@dataclass(frozen=True)
class Least:
    group: str
    unit: str
    value: float    # V, vds - vdsat
    time: float     # s


def group_of(name):
    """(group, unit) of an output device of out_stage, or None."""
    if not name.startswith(OUT_STAGE):
        return None
    local = name[len(OUT_STAGE):]
    match = COMMON_MODE_UNIT.fullmatch(local)
    if match:
        return f"M{match.group(1)}C", match.group(2)
    match = UNIT.fullmatch(local)
    if match:
        return f"M{match.group(1)}", match.group(2).upper()
    return None


def vdsat_name(device):
    return f"@n.{device.name}.nsg13_hv_{device.kind}[vdss]"


def margin(vectors, device, origin):
    """vds - vdsat over time, both counted positive in saturation for either type."""
    drain = node_voltage(vectors, device.drain, origin)
    source = node_voltage(vectors, device.source, origin)
    vds = drain - source if device.kind == "nmos" else source - drain
    name = vdsat_name(device)
    if name not in vectors:
        raise SpiceError(f"{origin}: {name} was not saved")
    vdsat = vectors[name]
    if numpy.any(vdsat < 0):
        raise SpiceError(f"{origin}: negative vdss of {device.name}, which PSP gives as a magnitude")
    return vds - vdsat


def least(devices, vectors, origin, frequency=FREQUENCY):
    """The least vds - vdsat of each group over the last period, with its unit and time."""
    time = vectors.get("time")
    if time is None:
        raise SpiceError(f"{origin}: no time vector")
    stop = time[-1]
    start = stop - 1 / frequency
    if start < time[0]:
        raise SpiceError(f"{origin}: the transient is shorter than one period")
    window = time >= start
    if numpy.count_nonzero(window) < MIN_POINTS:
        raise SpiceError(f"{origin}: {numpy.count_nonzero(window)} points in the last period are too few")

    result = {}
    for device in devices:
        found = group_of(device.name)
        if found is None:
            continue
        group, unit = found
        values = margin(vectors, device, origin)[window]
        index = int(numpy.argmin(values))
        candidate = Least(group, unit, float(values[index]), float(time[window][index]))
        if group not in result or candidate.value < result[group].value:
            result[group] = candidate
    missing = [group for group in GROUPS if group not in result]
    if missing:
        raise SpiceError(f"{origin}: no devices of {', '.join(missing)} in the netlist")
    return result


def measure(folder):
    with open(os.path.join(folder, "run.sp")) as deck, open(os.path.join(folder, "cells.spice")) as cells:
        devices = flatten(deck.read(), cells.read())
    path = os.path.join(folder, "headroom.raw")
    return least(devices, read_raw(path), path)


# TABLE

def _rows(result):
    rows = []
    for group in GROUPS:
        entry = result[group]
        phase = (entry.time * FREQUENCY % 1) * 360
        state = "saturated" if entry.value >= 0 else "**out of saturation**"
        rows.append([group, ROLE[group], OUTPUT[group], f"{entry.value * 1e3:.0f}", entry.unit,
                     f"{entry.time * 1e6:.2f}", f"{phase:.0f}", state])
    return rows


def document(command, results, failures):
    lines = ["# Output headroom", "", report.stamp("runs/headroom.py", command), "",
             "We run the whole macro at full scale, 1 V p-p differential at 80 kHz into 2.7 kOhm behind "
             "10 nF blocking capacitors, as the 2.7 kOhm copy of the gm_load bench is driven and with the "
             "same steady-state start by .ic (benches/headroom.sp). Over the last of six periods we take "
             "vds - vdsat of every unit of the output devices of out_stage, with vdsat from the vdss of "
             "the kit's PSP model, and give the least value of each group. A negative value means that "
             "the unit leaves saturation at that moment. The time counts from the start of the transient, "
             "and the phase is that of the input cosine, which is at its positive peak at 0 degrees. The run "
             "has no mismatch, so the units of a group differ only by numerical noise.", ""]
    negative = [(corner, entry) for corner, result in results.items() for entry in result.values() if entry.value < 0]
    if failures:
        lines += [f"**FAIL.** No result at {', '.join(failures)}.", ""]
    if negative:
        lines += ["Out of saturation: " + ", ".join(f"{entry.group} at {corner} ({entry.value * 1e3:.0f} mV, "
                                                    f"unit {entry.unit})" for corner, entry in negative) + ".", ""]
    elif results:
        lines += ["Every unit stays in saturation at " + " and ".join(results) + ".", ""]

    for corner in CORNERS:
        lines += [f"## {corner}", ""]
        if corner in results:
            lines += report.table(["Group", "Role", "Output", "Least vds - vdsat (mV)", "Unit", "Time (us)",
                                   "Phase (deg)", "State"], _rows(results[corner]))
            lines.append("")
        else:
            lines += failures[corner]
    return lines


# ENTRY POINTS

def post():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("headroom.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result = measure(folder)
    except (OSError, SpiceError) as error:
        print(f"headroom.py: {error}", file=sys.stderr)
        return 1
    for group in GROUPS:
        print(f"headroom_{group.lower()}_mv = {result[group].value * 1e3:.6g}")
    return 0


def record(options):
    results, failures = {}, {}
    for corner in CORNERS:
        folder = os.path.join(options.run, corner)
        try:
            results[corner] = measure(folder)
        except (OSError, SpiceError) as error:
            failures[corner] = [f"The run did not give a result: {error}. The run folder is `{folder}`.", ""]
            failures[corner] += report.log_tail(folder)
    lines = document(options.command, results, failures)
    if options.status != 0:
        lines[4:4] = [f"**FAIL.** signoff sim exited with {options.status}.", ""]
    report.write(options.table, lines)
    for corner, result in results.items():
        for entry in (result[group] for group in GROUPS):
            state = "OUT OF SATURATION" if entry.value < 0 else "saturated"
            print(f"{corner} {entry.group}: {entry.value * 1e3:.0f} mV, unit {entry.unit} at "
                  f"{entry.time * 1e6:.2f} us, {state}")
    failed = failures or options.status != 0
    print(f"headroom: {'FAIL' if failed else 'done'}, table in {options.table}")
    return 1 if failed else 0


def main(argv=None):
    return report.main(argv, "Least vds - vdsat of the output devices at both slow corners.",
                       "folder that holds one run folder a corner", "make headroom", post, record)


if __name__ == "__main__":
    sys.exit(main())
