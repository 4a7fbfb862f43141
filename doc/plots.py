"""Plots for the datasheet, drawn from the run folders that signoff leaves in build/."""
import argparse
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waidrive.measure import last_periods, phase_floor, phase_margin, tian_loop_gain  # noqa: E402
from waidrive.post import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = tuple(corner["name"] for corner in
                tomllib.loads((ROOT / "signoff/waidrive.limits.toml").read_text())["corner"])
LOADS = ("float500", "ground500", "float2k7", "ground2k7")
TITLE_CHARACTERS = 110   # at 8 points across an 8 inch figure


def title(text):
    return textwrap.fill(text, TITLE_CHARACTERS)


def run_file(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing, so the plot can't be drawn from this run")
    return path


def output_current(runs, target, stamp):
    figure, (wave, spectrum) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        time, vectors = read_wrdata(run_file(runs / "thd" / corner / "thd.txt"))
        current = next(iter(vectors.values()))
        start, stop = last_periods(time, 80e3, 4)
        keep = (time >= start) & (time <= stop)
        wave.plot((time[keep] - start) * 1e6, current[keep] * 1e3, label=corner)
        if corner == "tt":
            grid = numpy.linspace(start, stop, 4 * 1024, endpoint=False)
            samples = numpy.interp(grid, time, current)
            magnitude = numpy.abs(numpy.fft.rfft(samples)) / len(samples) * 2
            harmonics = numpy.arange(1, 11)
            levels = 20 * numpy.log10(magnitude[4 * harmonics] / magnitude[4])
            spectrum.bar(harmonics, levels + 120, bottom=-120)
    wave.set_xlabel("time (us)")
    wave.set_ylabel("output current (mA)")
    wave.legend(fontsize=7)
    spectrum.set_xlabel("harmonic at tt")
    spectrum.set_ylabel("dBc")
    spectrum.set_ylim(-120, 5)
    figure.suptitle(title(f"1 mA p-p at 80 kHz into 2 kOhm ({stamp})"), fontsize=8)
    figure.tight_layout()
    figure.savefig(target / "output_current.png", dpi=90)


def loop_gain(path):
    frequency, vectors = read_wrdata(path, complex_values=True)
    return frequency, tian_loop_gain(*vectors.values(), node="minus")


def loops(runs, target, stamp):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True)
    curves = [("pm_tc", "pm_tc.txt", "transconductance loop")]
    curves += [("pm_cm", f"pm_cm_{load}.txt", f"common mode, {load}") for load in LOADS]
    curves += [("pm_cm_trim", "pm_cm_trim.txt", "common mode, trim fixture, pin high")]
    curves += [("pm_buffer", f"pm_buffer_{mode}.txt", f"buffer A1, {mode}") for mode in ("use", "trim")]
    curves += [("pm_follower", f"pm_follower_{mode}.txt", f"servo follower, {mode}") for mode in ("use", "trim")]
    curves += [("pm_servo", f"pm_servo_{load}.txt", f"dc servo, {load}") for load in ("float500", "open")]
    for index, (bench, name, label) in enumerate(curves):
        style = "-" if index < 10 else "--"   # past the ten colours of the default cycle
        frequency, gain = loop_gain(run_file(runs / bench / "tt" / name))
        margin = phase_margin(frequency, gain)
        floor = phase_floor(frequency, gain)
        text = f"{label}, {margin.margin_deg:.0f} deg, floor {floor.margin_deg:.0f} deg"
        magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(gain)), style, label=text)
        phase.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(gain))), style)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=6, ncol=2)
    phase.axhline(-135, color="grey", linewidth=0.5, linestyle=":")
    phase.set_ylim(-360, 45)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    figure.suptitle(title(f"Loop gains at tt, Tian probe ({stamp})"), fontsize=8)
    figure.tight_layout()
    figure.savefig(target / "loop_gain.png", dpi=90)


def recovery(runs, target, stamp):
    figure, axis = plt.subplots(figsize=(8, 3))
    for corner in CORNERS:
        time, vectors = read_wrdata(run_file(runs / "recovery" / corner / "recovery.txt"))
        deviation = numpy.max(numpy.abs(numpy.vstack(list(vectors.values()))), axis=0)
        keep = time >= 95e-6
        axis.semilogy((time[keep] - 100e-6) * 1e6, numpy.maximum(deviation[keep], 1e-5) * 1e3, label=corner)
    axis.axhline(10, color="grey", linewidth=0.5)
    axis.set_xlabel("time after the burst (us)")
    axis.set_ylabel("larger output deviation (mV)")
    axis.legend(fontsize=7)
    axis.set_title(title(f"Recovery of open outputs on 10 pF after a full-scale burst ({stamp})"), fontsize=8)
    figure.tight_layout()
    figure.savefig(target / "recovery.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="?", default="build/signoff/waidrive/spec", help="signoff's spec folder")
    parser.add_argument("--stamp", default="", help="the run, named on every plot")
    options = parser.parse_args()
    runs = Path(options.runs)
    target = Path(__file__).resolve().parent / "img"
    target.mkdir(exist_ok=True)
    output_current(runs, target, options.stamp)
    loops(runs, target, options.stamp)
    recovery(runs, target, options.stamp)


if __name__ == "__main__":
    main()
