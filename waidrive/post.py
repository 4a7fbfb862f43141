import argparse
import os
import sys

import numpy

from waidrive.measure import (MeasureError, dc_shift, last_periods, peak_to_peak, phase_floor, phase_margin,
                              settling_time, thd_pct, tian_loop_gain)


SCALES = ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep", "res-sweep")


class DataError(Exception):
    pass


def _parse_row(line, number, path):
    try:
        return [float(token) for token in line.split()]
    except ValueError:
        raise DataError(f"{path}:{number}: garbled line: {line.strip()[:80]}") from None


def _same(first, second):
    return numpy.allclose(first, second, rtol=1e-12, atol=0.0)


def read_wrdata(path, complex_values=False):
    """Read an ngspice wrdata file into (scale, {name: vector}).

    Both layouts are read, a scale column before every vector (the default)
    or one scale column (wr_singlescale), with or without the names line of
    wr_vecnames. A complex vector takes two columns, real then imaginary.
    Vectors without names are called 1, 2 and so on.
    """
    names = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            if names is None and not rows and _looks_like_names(line):
                names = line.split()
                continue
            rows.append(_parse_row(line, number, path))
    if not rows:
        raise DataError(f"{path}: no data")
    width = len(rows[0])
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise DataError(f"{path}: data row {number} has {len(row)} columns, the first has {width}")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise DataError(f"{path}: non-finite values")
    if names is not None and len(names) != width:
        raise DataError(f"{path}: {len(names)} names for {width} columns")

    per_vector = 3 if complex_values else 2
    shared = (width - 1) % (per_vector - 1) == 0 and width > 1
    repeated = width % per_vector == 0 and all(
        _same(data[:, 0], data[:, k]) for k in range(per_vector, width, per_vector))
    if names is not None:
        repeated = width % per_vector == 0 and all(
            names[k] == names[0] for k in range(0, width, per_vector))
        shared = shared and not repeated and names[0] not in names[1:]
    if repeated:
        columns = [k for k in range(width) if k % per_vector]
    elif shared:
        columns = list(range(1, width))
    else:
        kind = "complex" if complex_values else "real"
        raise DataError(f"{path}: {width} columns fit no wrdata layout of {kind} vectors")

    vectors = {}
    step = 2 if complex_values else 1
    for index, k in enumerate(columns[::step], 1):
        name = names[k] if names is not None else str(index)
        if name in vectors:
            raise DataError(f"{path}: vector {name} appears twice")
        if complex_values:
            if names is not None and names[k + 1] != name:
                raise DataError(f"{path}: columns {k + 1} and {k + 2} do not hold one complex vector")
            vectors[name] = data[:, k] + 1j * data[:, k + 1]
        else:
            vectors[name] = data[:, k]
    return data[:, 0], vectors


def read_raw_ascii(path):
    """Read an ngspice ASCII raw file of real vectors into [(name, vector)], in file order.

    Names may contain spaces (the kit's resistor models name their noise generators that way)
    and may repeat, so the pairs are kept as a list.
    """
    with open(path) as handle:
        text = handle.read()
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise DataError(f"{path}: no Values section, so not an ASCII raw file")
    _, marker, listing = head.partition("\nVariables:\n")
    if not marker:
        raise DataError(f"{path}: no Variables section")
    names = []
    for number, line in enumerate(listing.splitlines(), 1):
        fields = line.strip().split("\t")
        if len(fields) != 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise DataError(f"{path}: variable line {number} is garbled: {line.strip()[:80]}")
        names.append(fields[1])
    if not names:
        raise DataError(f"{path}: no variables")
    tokens = body.split()
    width = len(names) + 1
    if not tokens or len(tokens) % width:
        raise DataError(f"{path}: {len(tokens)} values do not fill points of {len(names)} variables")
    try:
        table = numpy.array([float(token) for token in tokens]).reshape(-1, width)
    except ValueError:
        raise DataError(f"{path}: a value is not a real number") from None
    if not numpy.all(numpy.isfinite(table)):
        raise DataError(f"{path}: non-finite values")
    return [(name, table[:, k + 1]) for k, name in enumerate(names)]


def _share(paths, options):
    """Root-sum-square of the noise of the devices whose names contain --match, against the total."""
    if len(paths) != 1 or not options.match:
        raise DataError("share reads one raw file and needs --match")
    vectors = read_raw_ascii(paths[0])
    totals = [values for name, values in vectors if name == "onoise_spectrum"]
    if len(totals) != 1:
        raise DataError(f"{paths[0]}: no single onoise_spectrum")
    # ngspice lists each device's total and then its parts (onoise_r1, onoise_r1_thermal, ...)
    generators = [name for name, _ in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals_only = {name for name in generators
                   if not any(name.startswith(other + "_") for other in generators if other != name)}
    parts = [values for name, values in vectors if name in totals_only and options.match in name]
    if not parts:
        raise DataError(f"{paths[0]}: no noise generator matches {options.match}")
    share = numpy.sqrt(sum(values ** 2 for values in parts))
    name = options.name or "share"
    return [(name, options.scale * float(share[0])), (f"{name}_fraction", float(share[0] / totals[0][0]))]


def _looks_like_names(line):
    tokens = line.split()
    if tokens[0].lower() not in SCALES:
        return False
    for token in tokens:
        try:
            float(token)
            return False
        except ValueError:
            pass
    return True


def _pick(vectors, key, path):
    if key in vectors:
        return vectors[key]
    names = list(vectors)
    if key.isdigit() and 1 <= int(key) <= len(names):
        return vectors[names[int(key) - 1]]
    raise DataError(f"{path}: no vector {key} (has {', '.join(names)})")


def _signal(path, options):
    time, vectors = read_wrdata(path)
    value = _pick(vectors, options.signal, path)
    if options.minus:
        value = value - _pick(vectors, options.minus, path)
    return time, value * options.gain


def _window(time, options):
    if options.start is not None or options.stop is not None:
        if options.start is None or options.stop is None:
            raise MeasureError("give both --start and --stop")
        return options.start, options.stop
    if options.frequency is None:
        raise MeasureError("give --frequency or a window")
    return last_periods(time, options.frequency, options.periods)


def _loop_gain(path, options):
    frequency, vectors = read_wrdata(path, complex_values=True)
    if options.kind == "pm":
        gain = _pick(vectors, options.signal, path)
    else:
        keys = options.vectors.split(",") if options.vectors else ["1", "2", "3", "4"]
        if len(keys) != 4:
            raise DataError("--vectors takes four names")
        if options.node is None:
            raise DataError("tian needs --node, the Vprobe terminal that Iprobe drives (plus or minus)")
        gain = tian_loop_gain(*[_pick(vectors, key, path) for key in keys], node=options.node)
    return phase_margin(frequency, gain), phase_floor(frequency, gain)


def figures(options):
    """Figures as (name, value) pairs, in print order."""
    paths = [_resolve(path) for path in options.files]
    if options.kind in ("thd", "pp", "dc") and len(paths) != 1:
        raise DataError(f"{options.kind} reads one file")

    if options.kind == "thd":
        if options.frequency is None:
            raise MeasureError("thd needs --frequency")
        time, value = _signal(paths[0], options)
        return [(options.name or "thd_pct", thd_pct(time, value, options.frequency, options.periods))]

    if options.kind == "pp":
        time, value = _signal(paths[0], options)
        start, stop = _window(time, options)
        return [(options.name or "pp", options.scale * peak_to_peak(time, value, start, stop))]

    if options.kind == "dc":
        if options.operating_point is None:
            raise MeasureError("dc needs --operating-point")
        time, value = _signal(paths[0], options)
        start, stop = _window(time, options)
        shift = dc_shift(time, value, options.operating_point * options.gain, start, stop)
        return [(options.name or "dc_shift_mv", options.scale * shift)]

    if options.kind == "settle":
        return _settle(paths, options)

    if options.kind == "share":
        return _share(paths, options)

    labels = options.labels.split(",") if options.labels else []
    if len(paths) > 1 and len(labels) != len(paths):
        raise DataError("give one label for each file with --labels")
    loops = [_loop_gain(path, options) for path in paths]
    margins = [margin for margin, _ in loops]
    floors = [floor for _, floor in loops]
    name = options.name or "pm_deg"
    floor_name = name.replace("pm_", "pm_floor_", 1) if name.startswith("pm_") else name + "_floor"
    results = []
    for label, margin, floor in zip(labels, margins, floors):
        results.append((f"{name}_{label}", margin.margin_deg))
        results.append((f"ugf_mhz_{label}", margin.crossover_hz / 1e6))
        results.append((f"{floor_name}_{label}", floor.margin_deg))
        results.append((f"floor_khz_{label}", floor.frequency_hz / 1e3))
    worst = min(margins, key=lambda margin: margin.margin_deg)
    results.append((name, worst.margin_deg))
    results.append(("ugf_mhz", worst.crossover_hz / 1e6))
    lowest = min(floors, key=lambda floor: floor.margin_deg)
    results.append((floor_name, lowest.margin_deg))
    results.append(("floor_khz", lowest.frequency_hz / 1e3))
    return results


def _settle(paths, options):
    """Recovery after start of every vector in the files, the slowest, and the
    largest p-p over the tail."""
    if options.start is None or options.band is None or options.tail is None:
        raise MeasureError("settle needs --start, --band and --tail")
    waveforms = []
    for path in paths:
        time, vectors = read_wrdata(path)
        waveforms += [(time, values) for values in vectors.values()]
    settlings = [settling_time(time, values, options.start, options.band) for time, values in waveforms]
    slowest = max(settlings, key=lambda settling: settling.time)
    if not slowest.settled:
        print(f"waidrive.post: an output is still outside +/-{options.band:g} V at the end, "
              "so the recovery time is the whole window", file=sys.stderr)
    tail = []
    for time, values in waveforms:
        if options.tail <= 0 or time[-1] - options.tail < options.start:
            raise MeasureError(f"tail of {options.tail:g} s does not fit after start")
        tail.append(peak_to_peak(time, values, time[-1] - options.tail, time[-1]))
    return [("recovery_us", slowest.time * 1e6), ("tail_pp_mv", max(tail) * 1e3)]


def _resolve(path):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m waidrive.post",
        description="Figures from ngspice wrdata files, printed as 'name = number'.")
    parser.add_argument("kind", choices=["thd", "pp", "dc", "pm", "tian", "settle", "share"],
                        help="thd, pp or dc of a transient vector; pm of a complex loop gain; "
                             "tian from the four probe vectors; settle of deviations from the operating point; "
                             "share of some noise generators in an ASCII raw file of .noise")
    parser.add_argument("files", nargs="+", metavar="FILE",
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set; "
                             "pm and tian take several and print the worst")
    parser.add_argument("--signal", default="1", help="vector by name or number (default 1)")
    parser.add_argument("--minus", help="vector subtracted from the signal")
    parser.add_argument("--gain", type=float, default=1.0, help="factor on the signal, such as 1/Rload")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on the printed figure, such as 1e3")
    parser.add_argument("--frequency", type=float, help="signal frequency, Hz")
    parser.add_argument("--periods", type=int, default=4, help="last whole periods measured (default 4)")
    parser.add_argument("--start", type=float, help="window start, s")
    parser.add_argument("--stop", type=float, help="window stop, s")
    parser.add_argument("--operating-point", type=float, help="operating-point value of the signal")
    parser.add_argument("--band", type=float, help="settle: half-width of the band, V")
    parser.add_argument("--tail", type=float, help="settle: length of the last stretch whose p-p is printed, s")
    parser.add_argument("--vectors", help="tian: v and i of the voltage run, then of the current run")
    parser.add_argument("--node", choices=["plus", "minus"],
                        help="tian: the Vprobe terminal that Iprobe drives and whose voltage is written")
    parser.add_argument("--labels", help="pm and tian: one label a file, for the figure names")
    parser.add_argument("--match", help="share: text that the generators' names contain, such as an instance path")
    parser.add_argument("--name", help="printed figure name")
    return parser


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        results = figures(options)
    except (OSError, DataError, MeasureError) as error:
        print(f"waidrive.post: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        if not numpy.isfinite(value):
            print(f"waidrive.post: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
