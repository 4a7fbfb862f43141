import argparse
import csv
import json
import math
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import report  # noqa: E402
from waidrive.distortion import distortion, stages  # noqa: E402
from waidrive.model import FREQUENCY_HZ, ModelError  # noqa: E402

CORNERS = tuple(corner["name"] for corner in
                tomllib.loads((ROOT / "signoff/waidrive.limits.toml").read_text())["corner"])
AMPLITUDES_PP_A = tuple(step * 0.1e-3 for step in range(1, 13))
FREQUENCIES_HZ = (10e3, 20e3, 50e3, 80e3, 100e3, 200e3, 300e3, 500e3)
POINT_PP_A = 1e-3                  # where the transistors' THD is measured
PLOT_POINTS = 48
PLOT_SIZE_IN = (6.4, 4.0)          # 640 x 400 px at 100 dpi
TITLE_CHARACTERS = 90


class RecordError(Exception):
    pass


# RUN FOLDER

def complex_figure(value):
    """A block figure as model.json writes it: a number, or [real, imaginary]."""
    if isinstance(value, list) and len(value) == 2:
        return complex(value[0], value[1])
    return value


def corner_model(run, corner):
    """(stages, block figures) of one corner, or RecordError naming why there are none."""
    path = run / "spec" / "model" / corner / "model.json"
    if not path.is_file():
        log = path.parent / "command.log"
        tail = report.log_tail_text(log.read_text(errors="replace")) if log.is_file() else "no command.log either"
        raise RecordError(f"{path.relative_to(run)} is missing ({tail})")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path.relative_to(run)} is not JSON: {error}") from None
    blocks = record.get("blocks") if isinstance(record, dict) else None
    if not isinstance(blocks, dict) or "distortion" not in blocks:
        raise RecordError(f"{path.relative_to(run)} holds no distortion block, so its run had no distortion sweep")
    results = {block: {name: complex_figure(value) for name, value in figures.items()}
               for block, figures in blocks.items() if block != "distortion" and isinstance(figures, dict)}
    try:
        return stages(blocks["distortion"]), results
    except ModelError as error:
        raise RecordError(f"{path.relative_to(run)}: {error}") from None


def transistor_thd(run):
    """{corner: THD in percent} of the row thd, without mismatch samples."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path.relative_to(run)} is missing")
    found = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "thd":
                continue
            where = row.get("where", "").split()
            if len(where) == 1 and where[0] in CORNERS:
                found[where[0]] = float(row["value"])
    return found


def run_commit(run, given):
    if given:
        return given
    try:
        return subprocess.run(["git", "-C", str(run), "log", "-1", "--format=%h"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (subprocess.CalledProcessError, OSError):
        raise RecordError(f"{run} is not in a git clone, so its commit is unknown: pass COMMIT=...") from None


# MODEL SWEEPS

def sweeps(stages_, results):
    """THD against amplitude at 80 kHz and against frequency at 1 mA p-p, with the parts at the point."""
    amplitude = {value: distortion(stages_, results, value).thd_pct for value in AMPLITUDES_PP_A}
    frequency = {value: distortion(stages_, results, POINT_PP_A, value).thd_pct for value in FREQUENCIES_HZ}
    point = distortion(stages_, results, POINT_PP_A)
    parts = {"model": point.thd_pct, "hd3": point.hd_pct(3), "hd5": point.hd_pct(5),
             "constant": distortion(stages_, results, POINT_PP_A, vf_term="constant").thd_pct,
             "static": distortion(stages_, results, POINT_PP_A, vf_term=None).thd_pct,
             "vf_pf": point.node.capacitance_f * 1e12, "gates_pf": point.node.gate_f * 1e12,
             "gain": point.node.differential_gain, "input_v": point.input_v}
    return amplitude, frequency, parts


def curve_points(stages_, results):
    amplitudes = [0.1e-3 + (1.2e-3 - 0.1e-3) * index / (PLOT_POINTS - 1) for index in range(PLOT_POINTS)]
    frequencies = [10e3 * (50 ** (index / (PLOT_POINTS - 1))) for index in range(PLOT_POINTS)]
    return (amplitudes, [distortion(stages_, results, value).thd_pct for value in amplitudes],
            frequencies, [distortion(stages_, results, POINT_PP_A, value).thd_pct for value in frequencies])


# DOCUMENT

def listed(names):
    if len(names) < 2:
        return "".join(names) or "none"
    return ", ".join(names[:-1]) + " and " + names[-1]


def cell(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def document(command, run, commit, models, missing, transistors, transistor_problem, benches):
    lines = ["# Distortion model", "",
             f"Generated by runs/distortion.py for `{command}` from the run folder {run} of commit {commit}, "
             f"which holds the benches {listed(benches)}. "
             "It is written again on every run, so edit the script and not this file.", "",
             "The model gives the THD of the differential output current from the static curves of the two "
             "stages, which the model bench sweeps on one macro copy at each corner, and from the block figures "
             "of the same run. Its frequency-dependent terms are the charge current of the vf nodes, which the "
             "FVF must take through M1 and which therefore reaches the current of M5 and the mirror, and the "
             "share of each harmonic that Zout leaves to the load. The first sets the THD.", "",
             "## Model", "",
             "The bench sweeps the differential input vd from 0 to +span and down to -span with the outputs and "
             "the servo's inputs held at vcm (1.32 V), so that the currents out of the held outputs are the "
             "short-circuit currents of out_stage and the servo, whose low-pass removes the signal at 80 kHz, "
             "stays at rest. The span is 1.05 times the input of 1.2 mA p-p at the corner's Gm. Each curve is a "
             "power series in x = vd / span, of degree 15 for stage 1 and 9 for stage 2. The same sweep saves "
             "cgg of every device whose gate is on vfp or vfn (M5, the eleven M7 units and the replica, and "
             "their mirror images) and gm of M1 and M2.", "",
             "For vd = V cos(wt) the model evaluates, per half:", "",
             "- e_p = C_vf(x) dvfp/dt, the charge current of the vf node, with C_vf(x) = C_rest + C_gate(x)",
             "- i5 = I5(x) + g_d (e_p - e_n) / 2 + (e_p + e_n) / 2, and i6 alike with the differential part negated",
             "- i_out = (OUTP(i5) - OUTN(i6)) / 2, then each harmonic into the load by Zout(hw) / (Zout(hw) + "
             "Zload(hw)), with Zout a conductance and a capacitance from its value at 80 kHz", "",
             "The loop gain fixes the size of the node. Its dominant pole at vf gives 1/T(jw) = 1/T(0) + jw/w_u, "
             "so one point at 80 kHz gives C_T = gm5 Im(1/T) / w. In the single-sided probe the error ends on "
             "the held xn through Rin, so C_T is the node capacitance over gm1 Rin / (1 + gm1 Rin). For the "
             "signal the error ends on rmid through Rin / 2, which gives the differential gain "
             "g_d = 1 + 2 / (gm1 Rin). C_rest is the part of the node that is not gate (wiring, the drains of M15 "
             "and M19), taken constant. The static error 1/T(0) is already in the dc curves. The amplitude is "
             "that of the fundamental into 2 kOhm through 10 nF a side, and THD counts harmonics 2 to 10, as the "
             "thd bench does.", "",
             "## At 1 mA p-p and 80 kHz", "",
             "The transistors' figure is the row thd of the same run folder. The constant-capacitance column holds "
             "C_vf at its value at rest, and the static column leaves the vf current out.", ""]

    rows = []
    for corner in CORNERS:
        if corner in missing:
            rows.append([corner, cell(transistors.get(corner)) or "missing", "missing", "", "", "", "", "", "", ""])
            continue
        parts = models[corner][2]
        measured = transistors.get(corner)
        difference = "" if measured is None else f"{100 * (parts['model'] / measured - 1):+.1f}"
        rows.append([corner, cell(measured) or "missing", cell(parts["model"]), difference, cell(parts["hd3"]),
                     cell(parts["constant"]), cell(parts["static"]), f"{parts['vf_pf']:.2f}",
                     f"{parts['gates_pf']:.2f}", f"{parts['gain']:.3f}"])
    lines += report.table(["Corner", "Transistors (%)", "Model (%)", "Difference (%)", "Model HD3 (%)",
                           "Constant C_vf (%)", "Static curves (%)", "C_vf at rest (pF)", "Gates (pF)", "g_d"], rows)
    lines.append("")
    compared = [corner for corner in CORNERS if corner not in missing and corner in transistors]
    if compared:
        def spread(key, reference=True):
            values = [models[corner][2][key] / (transistors[corner] if reference else 1) for corner in compared]
            return min(values), max(values)
        model_low, model_high = spread("model")
        constant_low, constant_high = spread("constant")
        static_low, static_high = spread("static", reference=False)
        lines += [f"At the {len(compared)} corners compared, the model lies {100 * (model_low - 1):+.1f}% to "
                  f"{100 * (model_high - 1):+.1f}% from the transistors. Nearly all of the THD is the third "
                  "harmonic of the vf current, in quadrature with the fundamental, since the static curves alone "
                  f"give {static_low:.3g}% to {static_high:.3g}%. With C_vf held at its value at rest the model "
                  f"reads {100 * (constant_low - 1):+.0f}% to {100 * (constant_high - 1):+.0f}%. The gate "
                  "capacitance of M5 and M7 falls with their current toward the bottom of the swing, so their "
                  "charge bends less than vf does, and the third harmonic of its current is smaller than a fixed "
                  "capacitance gives.", ""]
    if transistor_problem:
        lines += [f"The transistors' figures are missing: {transistor_problem}.", ""]
    for corner in CORNERS:
        if corner in missing:
            lines += [f"- {corner}: no model, because {missing[corner]}."]
        elif corner not in transistors and not transistor_problem:
            lines += [f"- {corner}: the run holds no row thd at this corner."]
    if missing or (set(CORNERS) - set(transistors)):
        lines.append("")

    lines += ["## THD against amplitude at 80 kHz", "", "Model THD in percent.", ""]
    present = [corner for corner in CORNERS if corner not in missing]
    rows = [[f"{value * 1e3:.1f}", *[cell(models[corner][0][value], 3) for corner in present]]
            for value in AMPLITUDES_PP_A]
    lines += report.table(["Amplitude (mA p-p)", *present], rows)
    lines += ["", "![THD against amplitude](img/thd_amplitude.png)", "",
              "## THD against frequency at 1 mA p-p", "", "Model THD in percent.", ""]
    rows = [[f"{value / 1e3:g}", *[cell(models[corner][1][value], 3) for corner in present]]
            for value in FREQUENCIES_HZ]
    lines += report.table(["Frequency (kHz)", *present], rows)
    lines += ["", "![THD against frequency](img/thd_frequency.png)", "",
              "## Limits of the model", "",
              "- The corners carry no mismatch, so the even harmonics cancel between the halves. The model keeps "
              "each half's own curves and shows even harmonics when a run's halves differ.",
              "- The loop gain is taken as one pole from its point at 80 kHz. The third harmonic of 500 kHz lies at "
              "1.5 MHz, below the crossover of 4 to 14 MHz, where the next poles add little.",
              "- The output swing enters only through the linear Zout. Its own nonlinearity (the drain junctions "
              "and output conductance against the output voltage) is left out.",
              "- C_rest is taken constant, and the drains of the vf devices are taken as held.",
              "- Only the transistors' point at 1 mA p-p and 80 kHz is simulated. Every other point of the sweeps "
              "is the model's alone."]
    return lines


def title(text):
    return textwrap.fill(text, TITLE_CHARACTERS)


def plots(images, models, missing, transistors, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    images.mkdir(parents=True, exist_ok=True)
    for name, index, point, label, log in (("thd_amplitude.png", 0, POINT_PP_A * 1e3, "amplitude (mA p-p)", False),
                                           ("thd_frequency.png", 2, FREQUENCY_HZ / 1e3, "frequency (kHz)", True)):
        figure, axes = plt.subplots(figsize=PLOT_SIZE_IN)
        for number, corner in enumerate(CORNERS):
            colour = f"C{number}"
            if corner in missing:
                axes.plot([], [], color=colour, label=f"{corner}: missing")
                continue
            curves = models[corner][3]
            scale = 1e3 if index == 0 else 1e-3
            axes.plot([value * scale for value in curves[index]], curves[index + 1], color=colour, label=corner)
            if corner in transistors:
                axes.plot([point], [transistors[corner]], "o", color=colour, markerfacecolor="none")
        axes.plot([], [], "o", color="black", markerfacecolor="none", label="transistors")
        if len(missing) == len(CORNERS):
            axes.text(0.5, 0.5, "no corner has a model", transform=axes.transAxes, ha="center")
        elif log:
            axes.set_xscale("log")
            axes.set_yscale("log")
            for axis in (axes.xaxis, axes.yaxis):
                axis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
                axis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
                axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axes.set_xlabel(label)
        axes.set_ylabel("THD (%)")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
        what = "against amplitude at 80 kHz" if index == 0 else "against frequency at 1 mA p-p"
        axes.set_title(title(f"Model THD {what}, 2 kOhm through 10 nF ({stamp})"), fontsize=8)
        figure.tight_layout()
        figure.savefig(images / name, dpi=100)
        plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the model against amplitude and frequency at every "
                                     "corner, from the model bench's model.json in a signoff run folder.")
    parser.add_argument("--run", default="build/signoff/waidrive", help="signoff output folder")
    parser.add_argument("--commit", help="commit of the run (default: the head of the clone that holds it)")
    parser.add_argument("--table", default="doc/distortion.md")
    parser.add_argument("--images", default="doc/img")
    parser.add_argument("--command", default="make record-thd")
    options = parser.parse_args(argv)

    run = Path(options.run)
    if not (run / "spec").is_dir():
        print(f"distortion: {run} holds no spec folder, so it is not a signoff run", file=sys.stderr)
        return 1
    try:
        commit = run_commit(run, options.commit)
    except RecordError as error:
        print(f"distortion: {error}", file=sys.stderr)
        return 1

    models, missing = {}, {}
    for corner in CORNERS:
        try:
            stages_, results = corner_model(run, corner)
            models[corner] = (*sweeps(stages_, results), curve_points(stages_, results))
        except (RecordError, ModelError) as error:
            missing[corner] = str(error)
    try:
        transistors, transistor_problem = transistor_thd(run), None
    except RecordError as error:
        transistors, transistor_problem = {}, str(error)

    report.write(ROOT / options.table if not Path(options.table).is_absolute() else options.table,
                 document(options.command, options.run, commit, models, missing, transistors, transistor_problem,
                          sorted(path.name for path in (run / "spec").iterdir() if path.is_dir())))
    images = Path(options.images)
    plots(images if images.is_absolute() else ROOT / images, models, missing, transistors,
          f"{options.command}, run of {commit}")
    for corner in CORNERS:
        text = missing.get(corner) or f"model {models[corner][2]['model']:.4f} %"
        print(f"distortion: {corner}: {text}, transistors {cell(transistors.get(corner)) or 'missing'}")
    return 1 if missing or transistor_problem else 0


if __name__ == "__main__":
    sys.exit(main())
