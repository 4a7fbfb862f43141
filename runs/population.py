import argparse
import json
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from waidrive.offset import (PERCENTILES, RESIDUAL_LIMIT_A, SAMPLES, SEED, Corner, Dac, Fit,  # noqa: E402
                             OffsetError, code_of, drift, normal_within, population, read_trim_run)
from waidrive.trim import LOAD_OHM  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
TRIM_SAMPLES = 16
TRIM_CORNER = "tt"          # the only corner at 27 C, where a part is trimmed
DRIFT_TEMPERATURES = (0, 85)
DRIFT_LIMIT_MV = 80
TITLE_CHARACTERS = 100


class RecordError(Exception):
    pass


# INPUTS

def commit_of(folder, given):
    if given:
        return given
    found = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                           capture_output=True, text=True)
    if found.returncode != 0:
        raise SystemExit(f"population: {folder} is not in a git clone, so name its commit with --commit "
                         "or --trim-commit")
    return found.stdout.strip()


def read_dac(run, corner):
    path = run / "spec" / "model_dac" / corner / "model.json"
    if not path.is_file():
        raise RecordError(f"no {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from None
    block = record.get("blocks", {}).get("trim_dac")
    if block is None:
        raise RecordError(f"{path} has no trim_dac block, so the model_dac bench did not finish")
    try:
        return Dac.from_block(block, str(path)), block
    except OffsetError as error:
        raise RecordError(str(error)) from None


def read_runs(trim_run, corner):
    runs, problems = [], []
    for sample in range(1, TRIM_SAMPLES + 1):
        try:
            runs.append(read_trim_run(trim_run / "spec" / "trim" / f"{corner}_sample_{sample}"))
        except OffsetError as error:
            problems.append(f"sample {sample}: {error}")
    return runs, problems


def read_values(trim_run, row):
    """{where: value} of one row of spec/values.csv."""
    path = trim_run / "spec" / "values.csv"
    if not path.is_file():
        return {}
    found = {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split(",")
        if len(fields) >= 3 and fields[0] == row:
            try:
                found[fields[1]] = float(fields[2])
            except ValueError:
                raise SystemExit(f"population: {path}: {line!r} has no number") from None
    return found


def read_drift_table(path):
    """The 10 kOhm current at each drift temperature from the drift table, signed as its open output."""
    text = path.read_text()
    commit = re.search(r"on commit (\w+)", text)
    tables = {}
    for temperature in DRIFT_TEMPERATURES:
        section = re.search(rf"^## tt, {temperature} C, 3 V\n(.*?)(?=^## |\Z)", text, re.M | re.S)
        if not section:
            raise SystemExit(f"population: {path} has no section for tt at {temperature} C")
        rows = {}
        for line in section[1].splitlines():
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 13 and cells[0].isdigit():
                try:
                    here, opened, conductance = float(cells[3]), float(cells[5]), float(cells[6])
                except ValueError:
                    raise SystemExit(f"population: {path}: row {line.strip()!r} has no numbers") from None
                rows[int(cells[0])] = (numpy.copysign(here, opened), opened, conductance)
        if len(rows) != TRIM_SAMPLES:
            raise SystemExit(f"population: {path}: {len(rows)} samples at {temperature} C, not {TRIM_SAMPLES}")
        tables[temperature] = rows
    return (commit[1] if commit else "unnamed"), tables


# MODEL AT EACH CORNER

def corner_record(run, trim_run, corner):
    dac, block = read_dac(run, corner)
    runs, problems = read_runs(trim_run, corner)
    if problems:
        raise RecordError(f"{len(problems)} of {TRIM_SAMPLES} trim runs unreadable, first {problems[0]}")
    model = Corner.of(dac, runs)
    parts = population(model)

    # Each transistor sample again on the model, with its own offset, step and conductance
    nominal_ratio = dac.unit_a / (dac.weights_a["f4"] / 16)
    replayed, misses = [], []
    for trim in runs:
        part = model.part(trim.offset_units, trim.conductance_s(dac),
                          trim.coarse_step_v / trim.fine_step_v / nominal_ratio)
        replayed.append(part.trim())
        misses += [(volts - part.reading(code)) / LOAD_OHM for code, pin, volts in trim.readings if pin == 1]
    return {"dac": dac, "block": block, "runs": runs, "model": model, "parts": parts, "replayed": replayed,
            "miss_a": max(abs(miss) for miss in misses)}


def drift_fits(record, table):
    """Fits against the signed offset: open output from the trim logs, 10 kOhm current from the drift table."""
    runs = record["runs"]
    offsets = [trim.offset_units for trim in runs]
    fits = {}
    for temperature in DRIFT_TEMPERATURES:
        missing = [trim.where for trim in runs if float(temperature) not in trim.open_outputs]
        if missing:
            raise RecordError(f"no open output at {temperature} C in {missing[0]}/trim.log")
        opened = [trim.open_outputs[float(temperature)] * 1e3 for trim in runs]
        fits[("open", temperature)] = (Fit.of(offsets, opened, f"open output at {temperature} C"), opened)
        if table is not None:
            here = [table[temperature][sample][0] for sample in range(1, TRIM_SAMPLES + 1)]
            fits[("load", temperature)] = (Fit.of(offsets, here, f"10 kOhm current at {temperature} C"), here)
    return fits


# TABLE

def number(value, digits=3):
    return f"{value:.{digits}g}"


def write_table(path, results, fits, shifts, stamp, trim_stamp, drift_commit, command, servo_gdc):
    lines = ["# Trim over a population of mismatch samples", "",
             f"Generated by runs/population.py for `{command}` from the model runs of commit {stamp} and the "
             f"trim bench's runs of commit {trim_stamp}. It is written again on every run, so edit the script "
             "and not this file.", "",
             "We model a part in the trim fixture (input shorted, 10 kOhm across the outputs) by its "
             "differential dc current, which splits between the load and the outputs' dc differential "
             "conductance G (the servo and Rdm):", "",
             "```",
             "I(code)        = I_offset + direction(code) * (I_sign + sum of the weights of the set bits)",
             "V(code, pin)   = I(code) / (1 / 10 kOhm + G(pin))",
             "residual       = V(kept code, pin low) / 10 kOhm",
             "```", "",
             "Each bit's weight is the mean of its source and sink weights from the DAC deck of the model bench "
             "at that corner, so the steps and each bit's DNL are those of the transistors without mismatch. "
             "The trim procedure of the macro (waidrive/trim.py) runs unchanged on V as its reading.", "",
             f"Each corner draws {SAMPLES} parts with seed {SEED}. The offset, G and the fine step (against the "
             "coarse step) are drawn independently from normal distributions with the mean and sigma of the "
             f"trim bench's {TRIM_SAMPLES} samples at that corner. From each sample's trim.log we take:",
             "- the offset, as the code-0 reading over the coarse step that the search measures (code 0 to "
             "coarse 8), signed and in coarse units of that step, so that the servo's share cancels",
             "- G, from that coarse step and the DAC deck's weight of c3",
             "- the spread of the fine step, from the ratio of the coarse step to the step over fine 16, which "
             "does not depend on G and is the only DAC mismatch that the runs show", "",
             "G is the same with the pin low as with it high. The trim bench's pin_shift (the change of the load "
             "current when the pin falls at the kept code) supports this, since it stays far below a fine step "
             "(first table).", "",
             "Sixteen samples fix sigma only to within -26% and +55% (95% interval of chi-square with 15 "
             "degrees of freedom), and the mean to within sigma/4. The tails of the population therefore rest "
             "on the normal assumption more than on the runs, and the offset table also gives the fraction "
             "within range at the upper end of sigma's interval.", ""]

    ran = [corner for corner in CORNERS if "error" not in results[corner]]
    lines.append(f"Corners run: {', '.join(ran) or 'none'}.")
    for corner in CORNERS:
        if "error" in results[corner]:
            lines.append(f"{corner} is missing: {results[corner]['error']}.")
    lines.append("")

    # DAC AND CONDUCTANCE
    lines += ["## DAC steps and output conductance", "",
              "G is the mean and sigma over the 16 trim runs. The servo bench's G_dc (Re(1/Z) at 1 Hz, without "
              "mismatch) is beside it where the trim runs' folder holds it.", "",
              "| Corner | Coarse step (uA) | Fine step (nA) | Coarse over fine | Full scale (uA) | Sum of bits (uA) | "
              "Worst bit DNL (fine steps) | G (uS) | Servo bench G_dc (uS) | Fine step sigma (%) | Pin shift, largest (nA) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in ran:
        record = results[corner]
        dac, block, model = record["dac"], record["block"], record["model"]
        dnl = dac.dnl()
        worst = max(dnl, key=lambda bit: abs(dnl[bit]))
        gdc = servo_gdc.get(corner)
        pin_shifts = [trim.figures.get("pin_shift_na") for trim in record["runs"]]
        pin_shift = "not in the runs" if None in pin_shifts else f"{max(pin_shifts):.3f}"
        lines.append(
            f"| {corner} | {dac.coarse_a * 1e6:.4f} | {dac.fine_a * 1e9:.2f} | {dac.coarse_a / dac.fine_a:.2f} | "
            f"{block.get('full_scale_a', float('nan')) * 1e6:.3f} | {dac.full_scale_a * 1e6:.3f} | "
            f"{dnl[worst]:+.2f} ({worst}) | {model.conductance.mean * 1e6:.1f} +/- {model.conductance.sigma * 1e6:.1f} | "
            f"{'not in the run' if gdc is None else f'{gdc:.1f}'} | {model.fine_scale.sigma * 100:.2f} | {pin_shift} |")
    lines += ["", "Full scale is read at the full code, whereas the model uses the sum of the bits, each read "
              "alone, so the model leaves out whatever the bits do to each other when several are on. DNL is in "
              "fine steps, against 25 fine steps a coarse unit.", ""]

    # OFFSET
    lines += ["## Untrimmed offset", "",
              "Offsets are in coarse units of the measured step and are converted to current at an eighth of "
              "the DAC deck's c3 weight. Within range is the fraction of the population whose offset the DAC's "
              "full scale covers. The last column is the same fraction for a normal population at the upper end "
              "of sigma's interval.", "",
              "| Corner | Mean (units) | Sigma (units) | Sigma 95% interval (units) | Sigma (uA) | "
              "Transistors, largest (uA) | Within range | Within range, sigma high |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in ran:
        record = results[corner]
        model, dac, parts = record["model"], record["dac"], record["parts"]
        low, high = model.offset.sigma_interval
        largest = max(abs(trim.offset_units) for trim in record["runs"]) * dac.unit_a
        pessimistic = type(model.offset)(model.offset.mean, high, model.offset.count)
        lines.append(
            f"| {corner} | {model.offset.mean:+.2f} +/- {model.offset.mean_error:.2f} | {model.offset.sigma:.2f} | "
            f"{low:.2f} to {high:.2f} | {model.offset.sigma * dac.unit_a * 1e6:.2f} | {largest * 1e6:.2f} | "
            f"{parts.within.mean():.4f} | {normal_within(pessimistic, dac.full_scale_a / dac.unit_a):.6f} |")
    lines.append("")

    # RESIDUAL
    heads = " | ".join(f"P{point} (nA)" for point in PERCENTILES)
    lines += ["## Residual after trim", "",
              f"The residual is the magnitude of the dc current in 10 kOhm with the trim pin low, and its limit "
              f"is {RESIDUAL_LIMIT_A * 1e9:g} nA. Failed is the fraction of parts on which the procedure stopped "
              "with an error. The last three columns replay each of the 16 transistor samples on the model with "
              "its own offset, G and fine step. They compare the kept codes, and give the largest difference "
              "between a transistor reading and the model of its sample, as current in the load. That "
              "difference is the mismatch of single bits, which the model does not draw.", "",
              f"| Corner | Failed | Mean (nA) | Sigma (nA) | {heads} | Worst (nA) | Above limit | "
              "Transistors, mean / worst (nA) | Codes within 1 step | Largest code difference | Largest reading miss (nA) |",
              "|---" * (10 + len(PERCENTILES)) + "|"]
    for corner in ran:
        record = results[corner]
        summary = record["parts"].summary()
        transistors = [abs(trim.residual_a) * 1e9 for trim in record["runs"]]
        differences = [abs(result.code.value - trim.kept[0].value)
                       for result, trim in zip(record["replayed"], record["runs"])]
        percentiles = " | ".join(f"{summary['percentiles_na'][str(point)]:.1f}" for point in PERCENTILES)
        lines.append(
            f"| {corner} | {1 - summary['trimmed']:.4f} | {summary['mean_na']:.1f} | {summary['sigma_na']:.1f} | "
            f"{percentiles} | {summary['worst_na']:.1f} | {summary['above_limit']:.4f} | "
            f"{numpy.mean(transistors):.1f} / {max(transistors):.1f} | "
            f"{sum(difference <= 1 for difference in differences)} of {len(differences)} | {max(differences)} | "
            f"{record['miss_a'] * 1e9:.1f} |")
        for message, count in record["parts"].failures.items():
            lines.append(f"| {corner} failures | {count} | {message} |" + " |" * (7 + len(PERCENTILES)))
    lines.append("")

    # DRIFT
    lines += ["## Drift of a room-temperature trim", ""]
    if TRIM_CORNER not in ran:
        lines += [f"Missing, because the {TRIM_CORNER} corner is missing.", ""]
    else:
        lines += [f"A part is trimmed once at {TRIM_CORNER} (27 C) and then used at 0 C and 85 C at 3.0 V with "
                  "the code found. The other corners trim at their own temperature, so this section covers tt "
                  "alone.", "",
                  "Each shift is fitted as a straight line against the signed offset in coarse units. Every part "
                  "of the population gets the line's value at its own offset plus normal scatter of the fit's "
                  "rms. The scatter stands for the drift that does not follow the offset, such as the different "
                  "temperature coefficients of the mismatch sources and the residual's own share of about 1 mV. "
                  "With 16 samples we can't tell whether that scatter grows with the offset, so it is drawn "
                  "independent of it.", "",
                  f"The open output comes from the trim bench's runs (open outputs at 3.0 V), and the current in "
                  f"10 kOhm from the drift table of commit {drift_commit} (its Here column, signed as its open "
                  f"output). The drift limit is {DRIFT_LIMIT_MV} mV on the open output, and the current in 10 "
                  f"kOhm is set against the residual limit of {RESIDUAL_LIMIT_A * 1e9:g} nA, which only binds at "
                  "the trim temperature.", "",
                  "| Shift | Slope per unit | Intercept | Fit rms | r squared | Population mean | Sigma | P1 | "
                  "P99 | Worst magnitude | Above limit | Transistors, worst magnitude |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for (kind, temperature), (fit, values) in fits.items():
            shifted = shifts[(kind, temperature)]
            unit = "mV" if kind == "open" else "nA"
            name = f"open output at {temperature} C ({unit})" if kind == "open" else \
                f"10 kOhm current at {temperature} C ({unit})"
            limit = DRIFT_LIMIT_MV if kind == "open" else RESIDUAL_LIMIT_A * 1e9
            lines.append(
                f"| {name} | {fit.slope:+.3g} | {fit.intercept:+.3g} | {fit.rms:.3g} | {fit.r_squared:.3f} | "
                f"{shifted.mean():+.3g} | {shifted.std(ddof=1):.3g} | {numpy.percentile(shifted, 1):+.3g} | "
                f"{numpy.percentile(shifted, 99):+.3g} | {numpy.abs(shifted).max():.3g} | "
                f"{numpy.mean(numpy.abs(shifted) > limit):.4f} | {max(abs(value) for value in values):.3g} |")
        lines.append("")
    lines += ["## Plots", ""]
    lines += ["![Trim transfer](img/trim_transfer.png)" if ran else "The transfer plot is not drawn, since no "
              "corner ran.", ""]
    lines += ["![Drift over the population](img/population_drift.png)" if fits else "The drift plot is not "
              f"drawn, since the drift at {TRIM_CORNER} is missing.", ""]
    path.write_text("\n".join(lines))


# PLOTS

def title(text):
    return textwrap.fill(text, TITLE_CHARACTERS)


def plot_transfer(path, results, stamp):
    figure, (axes, error) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, gridspec_kw={"height_ratios": (3, 1)})
    values = numpy.arange(-406, 407)
    for corner in CORNERS:
        if "error" in results[corner]:
            continue
        record = results[corner]
        dac = record["dac"]
        part = record["model"].part(0.0, record["model"].conductance.mean)
        current = [part.reading(code_of(value)) / LOAD_OHM * 1e6 for value in values]
        line, = axes.plot(values, current, linewidth=1, label=f"{corner} model")

        # Each reading less the model of its own sample, whose offset and G it shares
        nominal_ratio = dac.unit_a / (dac.weights_a["f4"] / 16)
        codes, readings, misses = [], [], []
        for trim in record["runs"]:
            own = record["model"].part(trim.offset_units, trim.conductance_s(dac),
                                       trim.coarse_step_v / trim.fine_step_v / nominal_ratio)
            for code, pin, volts in trim.readings:
                if pin == 1:
                    codes.append(code.value)
                    readings.append((volts - trim.offset_v) / LOAD_OHM * 1e6)
                    misses.append((volts - own.reading(code)) / LOAD_OHM * 1e9)
        axes.plot(codes, readings, "o", markersize=3, markerfacecolor="none", color=line.get_color(),
                  label=f"{corner} transistors")
        error.plot(codes, misses, "o", markersize=3, markerfacecolor="none", color=line.get_color())
    axes.set_ylabel("dc current in 10 kOhm\nless code 0 (uA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    error.set_xlabel("signed code (fine steps)")
    error.set_ylabel("transistors\nless model (nA)")
    error.grid(True, linewidth=0.3)
    figure.suptitle(title(f"Trim DAC transfer with the pin high, model at the mean G, and the trim bench's "
                          f"readings ({stamp})"), fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_drift(path, fits, shifts, stamp):
    figure, axes = plt.subplots(figsize=(8, 5))
    for temperature in DRIFT_TEMPERATURES:
        fit, values = fits[("open", temperature)]
        shifted = shifts[("open", temperature)]
        counts, edges, patches = axes.hist(shifted, bins=80, histtype="step", label=f"{temperature} C, model")
        color = patches[0].get_edgecolor()
        axes.plot(values, numpy.full(len(values), -0.03 * counts.max() * (1 + DRIFT_TEMPERATURES.index(temperature))),
                  "|", markersize=10, color=color, label=f"{temperature} C, 16 transistor samples")
    for limit in (-DRIFT_LIMIT_MV, DRIFT_LIMIT_MV):
        axes.axvline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("open output at 3.0 V after a trim at 27 C (mV)")
    axes.set_ylabel(f"parts of {SAMPLES}")
    axes.legend(fontsize=7)
    figure.suptitle(title(f"Dc shift of a room-temperature trim over the tt population, limit dashed ({stamp})"),
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim over a population of mismatch samples, from the model "
                                                 "bench's model.json and the trim bench's runs.")
    parser.add_argument("--run", default="build/signoff/waidrive", help="folder with spec/model_dac/CORNER/model.json")
    parser.add_argument("--trim-run", help="folder with spec/trim/CORNER_sample_N (default: --run)")
    parser.add_argument("--commit", help="commit of --run, where it is not in a git clone")
    parser.add_argument("--trim-commit", help="commit of --trim-run, where it is not in a git clone")
    parser.add_argument("--drift", default="doc/drift.md", help="the drift table of make drift")
    parser.add_argument("--table", default="doc/population.md")
    parser.add_argument("--images", default="doc/img")
    parser.add_argument("--command", default="make record-population")
    options = parser.parse_args(argv)

    run = (ROOT / options.run).resolve()
    trim_run = (ROOT / (options.trim_run or options.run)).resolve()
    for folder in (run, trim_run):
        if not folder.is_dir():
            raise SystemExit(f"population: {folder} is missing")
    stamp = commit_of(run, options.commit)
    trim_stamp = commit_of(trim_run, options.trim_commit)
    drift_path = ROOT / options.drift
    if not drift_path.is_file():
        raise SystemExit(f"population: {drift_path} is missing")
    drift_commit, table = read_drift_table(drift_path)

    results = {}
    for corner in CORNERS:
        try:
            results[corner] = corner_record(run, trim_run, corner)
        except (RecordError, OffsetError) as error:
            results[corner] = {"error": str(error)}
        print(f"population: {corner}: {results[corner].get('error', 'done')}", file=sys.stderr)

    fits, shifts = {}, {}
    if "error" not in results[TRIM_CORNER]:
        try:
            fits = drift_fits(results[TRIM_CORNER], table)
        except (RecordError, OffsetError) as error:
            results[TRIM_CORNER] = {"error": f"drift: {error}"}
        offsets = results[TRIM_CORNER]["parts"].offset_units if "error" not in results[TRIM_CORNER] else []
        for key, (fit, _) in fits.items():
            shifts[key] = drift(fit, offsets, SEED + DRIFT_TEMPERATURES.index(key[1]))

    both = f"model {stamp}, trim runs {trim_stamp}, {options.command}"
    images = ROOT / options.images
    images.mkdir(parents=True, exist_ok=True)
    write_table(ROOT / options.table, results, fits, shifts, stamp, trim_stamp, drift_commit, options.command,
                read_values(trim_run, "servo_gdc"))
    # A plot that can't be drawn is removed, so that an old one is not taken for this run's
    transfer, spread = images / "trim_transfer.png", images / "population_drift.png"
    if any("error" not in results[corner] for corner in CORNERS):
        plot_transfer(transfer, results, both)
    else:
        transfer.unlink(missing_ok=True)
    if fits:
        plot_drift(spread, fits, shifts, both)
    else:
        spread.unlink(missing_ok=True)
    missing = [corner for corner in CORNERS if "error" in results[corner]]
    if missing:
        print(f"population: missing {', '.join(missing)}, listed in {options.table}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
