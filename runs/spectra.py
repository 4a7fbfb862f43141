import argparse
import csv
import json
import math
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib
import matplotlib.ticker
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import report  # noqa: E402
from waidrive.spectra import (BLOCKS, NOISE_HZ, ZOUT_HZ, SpectraError, corner_model, distance_pct,  # noqa: E402
                              sweep_index, transistor_zout)

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
ROWS = {"noise": "pA/rtHz", "zout": "kOhm", "servo_gdc": "uS"}
SERVO_HZ = 1.0
ZOUT_RANGE = (10e3, 10e6)
NOISE_RANGE = (1e3, 1e6)
TABLE_ZOUT_HZ = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6)
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
FOOTNOTE_CHARACTERS = 120


class RecordError(Exception):
    pass


# INPUTS

def commit_of(run):
    """Short commit of the clone that holds the run folder."""
    try:
        found = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"],
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"the commit of {run} can't be read from git ({error}); give it as COMMIT=...") from None
    return found.stdout.strip()


def log_cause(folder):
    """The last line of a failed bench's log, as the cause of its missing record."""
    for name in ("command.log", "run.log"):
        path = folder / name
        if path.is_file():
            lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
            if lines:
                return f"its {name} ends: {lines[-1][:160]}"
    return "the bench left no log there"


def load_corner(run, corner):
    """The model of one corner from its model.json, or the cause of its absence as a string."""
    folder = run / "spec" / "model" / corner
    path = folder / "model.json"
    if not folder.is_dir():
        return f"the model bench did not run at {corner} ({folder} is missing)"
    if not path.is_file():
        log = folder / "command.log"
        if log.is_file() and "gm_error_pct =" in log.read_text(errors="replace"):
            return (f"{path.relative_to(run)} is missing, though the bench printed its figures, so the run was "
                    "made by a model bench that did not record its sweeps")
        return f"{path.relative_to(run)} is missing, and {log_cause(folder)}"
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        return f"{path.relative_to(run)} is not JSON ({error})"
    try:
        return corner_model(record)
    except SpectraError as error:
        return f"{path.relative_to(run)}: {error}"


def ci_values(run):
    """CI's figures of the rows noise, zout and servo_gdc at each corner, or the cause of their absence."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        return {}, f"{path} is missing"
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") in ROWS and row.get("where") in CORNERS:
                if row.get("unit") != ROWS[row["row"]]:
                    raise RecordError(f"{path}: row {row['row']} is in {row.get('unit')}, not {ROWS[row['row']]}")
                try:
                    values[row["row"], row["where"]] = float(row["value"])
                except (TypeError, ValueError):
                    raise RecordError(f"{path}: row {row['row']} at {row['where']} is not a number: "
                                      f"{row.get('value')!r}") from None
    return values, None


# TABLES

def number(value, digits=4):
    return f"{value:.{digits}g}"


def hertz(value):
    return f"{number(value / 1e6)} MHz" if value >= 1e6 * 0.9999 else f"{number(value / 1e3)} kHz"


def ci_cell(values, problem, row, corner):
    if problem:
        return "missing"
    return number(values[row, corner]) if (row, corner) in values else "missing"


def sweep_points(frequency, wanted, low, high):
    """Indices of the sweep points nearest each wanted frequency inside the range."""
    frequency = numpy.asarray(frequency)
    chosen = []
    for value in wanted:
        index = int(numpy.argmin(abs(numpy.log(frequency / value))))
        if low <= frequency[index] <= high * 1.0001 and abs(math.log(frequency[index] / value)) < math.log(1.13):
            chosen.append(index)
    return chosen


def document(options, commit, models, values, problem):
    present = [corner for corner in CORNERS if not isinstance(models[corner], str)]
    missing = [corner for corner in CORNERS if isinstance(models[corner], str)]
    lines = ["# Output spectra", "",
             "The model gives the macro's output impedance and output current noise against frequency from "
             "the block figures of the model bench, beside the transistors' sweep and noise analysis.", "",
             "We model the output admittance as the rest of the output (out_stage, the common-mode sense and "
             "the DACs) plus the dc servo:", "",
             "- Zout(f) = 1 / (G_o + j 2 pi f C_o + Y_servo(f)), with G_o and C_o from the 80 kHz point of the "
             "sweep less the servo's admittance there.",
             "- Y_servo(f) = G_dc / ((1 + j f/f1)(1 + j f/f2)), fitted to the sweep at 0.8 Hz, 8 Hz, 80 Hz, "
             "800 Hz and 8 kHz. The second pole stands for the lag of the filter's distributed resistor "
             "capacitance, which turns the servo's conductance negative above some 20 kHz.",
             "- Each block's share of the load current noise is taken back to the short-circuit current through "
             "the transistors' Zout and the load (2 kOhm through 10 nF a side), and fitted as "
             "W + F / f^a. The model's density is their sum in power times |Zout / (Zout + Zload)|.", "",
             f"Generated by runs/spectra.py for `{options.command}` from the run `{options.run_command}` in "
             f"{options.run}, made on commit {commit}. It is written again on every run, so edit the script "
             "and not this file.", "",
             "The model bench ran its sweep (ac dec 10 0.8 8meg, one operating point) and its noise analysis "
             "(dec 2 from 1 kHz to 1 MHz, one copy) at "
             + (", ".join(present) if present else "no corner") + ". "
             "The transistors' Zout at 500 kHz is interpolated between the sweep's two nearest points "
             "(log magnitude and phase straight in log frequency). Above 8 MHz the sweep has no points, "
             "so 10 MHz is the model's alone.", ""]

    absent = [] if problem else [f"{row} at {corner}" for corner in present for row in ROWS
                                 if (row, corner) not in values]
    if missing or problem or absent:
        lines += ["## Missing", ""]
        lines += [f"- {corner}: {models[corner]}" for corner in missing]
        if problem:
            lines.append(f"- CI rows noise, zout and servo_gdc: {problem}")
        if absent:
            lines.append(f"- CI rows not in {options.run}/spec/values.csv, because their benches did not run "
                         f"there: {', '.join(absent)}")
        lines.append("")

    # CI ROWS
    lines += ["## Against the rows that CI runs", "",
              "The rows noise (100 kHz), zout (500 kHz) and servo_gdc (Re(1/Zout) at 1 Hz, servo and the rest "
              "together) come from their benches in the same run. Errors are complex distances, "
              "so a wrong sign shows as plainly as a wrong magnitude.", ""]
    rows = []
    for corner in present:
        model = models[corner]
        noise_model = model.noise.density(NOISE_HZ) * 1e12
        noise_sweep = model.shares.total_at(NOISE_HZ) * 1e12
        zout_model = model.output.zout(ZOUT_HZ)
        zout_sweep = transistor_zout(model.sweeps, ZOUT_HZ)
        rows.append([corner, number(noise_model), number(noise_sweep), ci_cell(values, problem, "noise", corner),
                     number(100 * abs(noise_model - noise_sweep) / noise_sweep, 2),
                     number(abs(zout_model) / 1e3), number(abs(zout_sweep) / 1e3),
                     ci_cell(values, problem, "zout", corner), number(distance_pct(zout_model, zout_sweep), 2),
                     number(model.output.admittance(SERVO_HZ).real * 1e6),
                     ci_cell(values, problem, "servo_gdc", corner)])
    lines += report.table(["corner", "noise model, pA/rtHz", "noise analysis", "row noise", "error %",
                           "Zout model, kOhm", "Zout sweep", "row zout", "error %",
                           "Re(1/Zout) 1 Hz model, uS", "row servo_gdc"], rows)
    lines.append("")

    # MODEL TERMS
    lines += ["## Model terms", ""]
    rows = []
    for corner in present:
        output = models[corner].output
        servo = output.servo
        rows.append([corner, number(output.g_s * 1e6), number(output.c_f * 1e12), number(servo.gdc_s * 1e6),
                     number(servo.corner_hz), "none" if math.isinf(servo.second_hz) else number(servo.second_hz / 1e3)])
    lines += report.table(["corner", "G_o, uS", "C_o, pF", "servo G_dc, uS", "f1, Hz", "f2, kHz"], rows)
    lines.append("")

    # ZOUT
    lines += ["## Output impedance", "",
              "The magnitude of Zout in kOhm, model / transistors, at the sweep's points nearest 1, 2 and 5 "
              "a decade.", ""]
    reference = next((models[corner].sweeps["frequency_hz"] for corner in present), None)
    rows = []
    if reference is not None:
        for index in sweep_points(reference, TABLE_ZOUT_HZ, *ZOUT_RANGE):
            frequency = reference[index]
            cells = []
            for corner in present:
                sweeps = models[corner].sweeps
                model = abs(models[corner].output.zout(frequency)) / 1e3
                point = sweep_index(sweeps["frequency_hz"], frequency)
                cells.append(f"{number(model)} / {number(abs(sweeps['zout_ohm'][point]) / 1e3)}")
            rows.append([hertz(frequency), *cells])
        rows.append(["10 MHz", *[f"{number(abs(models[corner].output.zout(10e6)) / 1e3)} / none"
                                 for corner in present]])
    lines += report.table(["frequency", *present], rows)
    lines.append("")

    # NOISE
    lines += ["## Output noise", "",
              "Output current noise density into the load in pA/rtHz, model / transistors, at the analysis's "
              "points.", ""]
    rows = []
    if present:
        frequencies = models[present[0]].shares.frequency
        for index, frequency in enumerate(frequencies):
            cells = []
            for corner in present:
                model = models[corner]
                point = sweep_index(model.shares.frequency, frequency)
                cells.append(f"{number(model.noise.density(frequency) * 1e12)} / "
                             f"{number(model.shares.total[point] * 1e12)}")
            rows.append([hertz(frequency), *cells])
    lines += report.table(["frequency", *present], rows)
    lines.append("")

    lines += ["Each block's share at 100 kHz in pA/rtHz, from the analysis. The extracted core is one block, "
              "since its device names no longer say which sub-block they are in. The input is the two 1 kOhm "
              "source resistors, and the references are the bench's supply, vcm and code-pin resistors.", ""]
    rows = [[corner, *[number(models[corner].shares.at(NOISE_HZ)[block] * 1e12, 3) for block in BLOCKS]]
            for corner in present]
    lines += report.table(["corner", *BLOCKS], rows)
    lines.append("")

    lines += ["The fitted terms of the short-circuit current of the blocks that matter at tt: white density, "
              "flicker exponent a, and the frequency where the flicker term equals the white one.", ""]
    rows = []
    if "tt" in present:
        for block, (white, flicker, exponent) in models["tt"].noise.terms.items():
            if white <= 0 or math.sqrt(white) < 0.1e-12:
                continue
            corner_hz = (flicker / white) ** (1 / exponent) if flicker > 0 else 0.0
            if flicker <= 0:
                shown = "none"
            elif corner_hz < NOISE_RANGE[0]:
                shown = "below 1 kHz"
            else:
                shown = hertz(corner_hz)
            rows.append([block, number(math.sqrt(white) * 1e12, 3), number(exponent, 3), shown])
    lines += report.table(["block", "white, pA/rtHz", "a", "flicker corner"], rows)
    lines += ["", "![Output impedance](img/zout.png)", "", "![Output noise](img/noise.png)"]
    return lines


# PLOTS

def footnote(figure, options, commit):
    text = (f"{options.command}, from `{options.run_command}` on commit {commit}. "
            "Lines: model. Points: transistors' sweep or analysis. Crosses: CI's row.")
    figure.text(0.01, 0.01, textwrap.fill(text, FOOTNOTE_CHARACTERS), fontsize=6.5, va="bottom")


def plain(axes):
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def empty(path, options, commit, title):
    """A plot that says that the run has no corner to draw."""
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.set_axis_off()
    axes.set_title(title, fontsize=10)
    axes.text(0.5, 0.5, "No corner of the run has a model record; doc/spectra.md lists the causes.",
              ha="center", va="center", fontsize=9)
    footnote(figure, options, commit)
    figure.savefig(path)
    plt.close(figure)


def finish(figure, axes, ylabel, title, path, options, commit):
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel(ylabel)
    plain(axes)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    footnote(figure, options, commit)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_zout(path, options, commit, models, values):
    if all(isinstance(model, str) for model in models.values()):
        return empty(path, options, commit, "Differential output impedance, model and transistors")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    grid = numpy.logspace(math.log10(ZOUT_RANGE[0]), math.log10(ZOUT_RANGE[1]), 200)
    for corner in CORNERS:
        model = models[corner]
        if isinstance(model, str):
            continue
        colour = COLOURS[corner]
        axes.loglog(grid, abs(model.output.zout(grid)) / 1e3, color=colour, linewidth=1, label=corner)
        frequency = model.sweeps["frequency_hz"]
        inside = (frequency >= ZOUT_RANGE[0]) & (frequency <= ZOUT_RANGE[1])
        axes.loglog(frequency[inside], abs(model.sweeps["zout_ohm"][inside]) / 1e3, "o", color=colour,
                    markersize=2.5, markerfacecolor="none")
        if ("zout", corner) in values:
            axes.loglog([ZOUT_HZ], [values["zout", corner]], "x", color=colour, markersize=7)
    finish(figure, axes, "|Zout|, kOhm", "Differential output impedance, model and transistors", path, options, commit)


def plot_noise(path, options, commit, models, values):
    if all(isinstance(model, str) for model in models.values()):
        return empty(path, options, commit, "Output current noise into 2 kOhm, model and transistors")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    grid = numpy.logspace(math.log10(NOISE_RANGE[0]), math.log10(NOISE_RANGE[1]), 200)
    for corner in CORNERS:
        model = models[corner]
        if isinstance(model, str):
            continue
        colour = COLOURS[corner]
        axes.loglog(grid, [model.noise.density(value) * 1e12 for value in grid], color=colour, linewidth=1,
                    label=corner)
        axes.loglog(model.shares.frequency, model.shares.total * 1e12, "o", color=colour, markersize=3,
                    markerfacecolor="none")
        if ("noise", corner) in values:
            axes.loglog([NOISE_HZ], [values["noise", corner]], "x", color=colour, markersize=7)
    finish(figure, axes, "output current noise, pA/rtHz", "Output current noise into 2 kOhm, model and transistors", path, options, commit)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Zout and output noise of the model at every corner, "
                                     "from the model bench's records in a signoff run folder.")
    parser.add_argument("--run", default="build/signoff/waidrive", help="signoff output folder")
    parser.add_argument("--commit", default="", help="commit of the run (default: of the clone that holds it)")
    parser.add_argument("--command", default="make record-spectra", help="command named in the table")
    parser.add_argument("--run-command", default="signoff run signoff/waidrive.toml",
                        help="command that made the run, named in the table")
    parser.add_argument("--table", default=str(ROOT / "doc" / "spectra.md"))
    parser.add_argument("--images", default=str(ROOT / "doc" / "img"))
    options = parser.parse_args(argv)

    run = Path(options.run)
    try:
        if not run.is_dir():
            raise RecordError(f"run folder {run} is missing")
        commit = options.commit or commit_of(run)
        models = {corner: load_corner(run, corner) for corner in CORNERS}
        values, problem = ci_values(run)
    except RecordError as error:
        print(f"record-spectra: {error}", file=sys.stderr)
        return 1

    report.write(options.table, document(options, commit, models, values, problem))
    images = Path(options.images)
    images.mkdir(parents=True, exist_ok=True)
    plot_zout(images / "zout.png", options, commit, models, values)
    plot_noise(images / "noise.png", options, commit, models, values)

    missing = [corner for corner in CORNERS if isinstance(models[corner], str)]
    for corner in missing:
        print(f"record-spectra: {corner} is missing: {models[corner]}", file=sys.stderr)
    if problem:
        print(f"record-spectra: CI rows are missing: {problem}", file=sys.stderr)
    # The table lists what is missing, and make fails so that it is not taken for a whole record
    return 1 if missing or problem else 0


if __name__ == "__main__":
    sys.exit(main())
