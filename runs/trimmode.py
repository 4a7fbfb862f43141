import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

import report
from crossings import CROSSINGS, load

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "runs/trimmode.toml"
OUT = ROOT / "build" / "trimmode"
REST = OUT / "rest"   # the corners that a stopped run left unfinished, run again
RAMPS = ("2u", "10u", "1m")
PINS = ("1", "0")
LOADS = (("0", "10 kOhm"), ("1", "open, 10 pF"))
FALL_CORNERS = ("tt", "ss_cold", "ff_cold", "ss_hot", "ff_hot")
SAMPLES = 4   # signoff sim takes 0, or 2 or more
CM_LIMIT_MV = 50
PP_LIMIT_MV = 10
MOVE_LIMIT_UV = 100
SHIFT_LIMIT_NA = 10
STEP_LIMIT_PCT = 0.3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

def simulate(bench, corners, extra, jobs, base=OUT):
    folder = base / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(folder.relative_to(ROOT)), *extra]
    base.mkdir(parents=True, exist_ok=True)
    log = base / f"{bench}.log"
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT).returncode
    (base / f"{bench}.status").write_text(f"{status}\n")
    return " ".join(command), status, folder / "spec" / bench


def rest_run(bench, corners, extra, jobs, rest):
    """The rest of a stopped run: run now (rest is True), or the folders of one already run on the commit rest."""
    if rest is True:
        command, status, runs = simulate(bench, corners, extra, jobs, REST)
        return command, f"exit {status}", runs, report.revision()
    out = REST / bench
    out = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    command = " ".join(["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(jobs),
                        "--out", str(out), *extra])
    status = REST / f"{bench}.status"
    status = f"exit {status.read_text().strip()}" if status.is_file() else "its exit status was not kept"
    return command, status, REST / bench / "spec" / bench, rest


def find(figures, problems, corner, wanted):
    """The run of a corner whose conditions are wanted, matched on the values whatever their printed form."""
    def same(printed):
        values = dict(item.split("=", 1) for item in printed)
        return all(_equal(values.get(name), value) for name, value in wanted.items())
    for source in (figures, problems):
        for (where, printed, _), value in source.items():
            if where == corner and same(printed):
                return value
    return None


def _equal(printed, value):
    if printed is None:
        return False
    scale = {"u": 1e-6, "m": 1e-3, "n": 1e-9}

    def number(text):
        text = text.strip()
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    try:
        return abs(number(printed) - number(value)) <= 1e-9 * max(1.0, abs(number(value)))
    except ValueError:
        return False


FOLDER = re.compile(r"(?P<corner>\w+?)_open_(?P<open>[\d.]+)_pin_(?P<pin>[\d.]+)_ramp_(?P<ramp>\w+)")


def folder_figures(runs, stopped=False):
    """Figures of each power-up run folder as {(corner, conditions, None): figures or the reason there are none}.

    A folder without figures is a failed run, or in a run stopped before its end, one that had not
    finished unless its log shows an error.
    """
    figures, problems = {}, {}
    for folder in sorted(runs.iterdir()) if runs.is_dir() else []:
        match = FOLDER.fullmatch(folder.name)
        if not match:
            continue
        key = (match["corner"], tuple(f"{name}={match[name]}" for name in ("open", "pin", "ramp")), None)
        log = folder / "run.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        found = {}
        for line in text.splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name.strip() in ("powerup_cm_mv", "powerup_pp_mv") and re.fullmatch(NUMBER, value.strip()):
                found[name.strip()] = float(value)
        if len(found) == 2:
            figures[key] = found
        else:
            cut_short = stopped and not re.search(r"(?i)error|too small|abort", text)
            problems[key] = "not finished" if cut_short else (report.log_tail_text(text) if text.strip() else "empty log")
    return figures, problems


def summary(count, misses, things, verb):
    unfinished = [miss for miss in misses if miss.endswith("(not finished)") or miss.endswith(" not finished")]
    others = [miss for miss in misses if miss not in unfinished]
    text = f"{count - len(misses)} of {count} {things} {verb}."
    if others:
        text += f" Not {verb} or failed: {'; '.join(others)}."
    if unfinished:
        text += f" Not finished when the run was stopped: {len(unfinished)}."
    return text


def unfinished(found):
    return found is None or found == "not finished" or (isinstance(found, str) and found.startswith("no "))


def powerup_cases():
    return [{"ramp": ramp, "pin": pin, "open": load} for load, _ in LOADS for pin in PINS for ramp in RAMPS]


def powerup_section(corners, jobs, from_runs=None, rest=False):
    """The power-up table: of a whole run, of a stopped run's folders, or of those with the rest run again."""
    extra = ["--at", "ramp=" + ",".join(RAMPS), "--at", "pin=" + ",".join(PINS),
             "--at", "open=" + ",".join(load for load, _ in LOADS)]
    source = {}
    if from_runs:
        command = "signoff sim runs/trimmode.toml powerup " + " ".join(extra)
        figures, problems = folder_figures(OUT / "powerup" / "spec" / "powerup", stopped=True)
        source = {corner: from_runs for corner in corners}
        ran = f"`{command}` on commit {from_runs}, stopped before its end"
        redo = [corner for corner in corners
                if any(unfinished(find(figures, problems, corner, case)) for case in powerup_cases())]
        if rest and redo:
            command, status, runs, revision = rest_run("powerup", redo, extra, jobs, rest)
            new_figures, new_problems = folder_figures(runs)
            figures = {key: value for key, value in figures.items() if key[0] not in redo} | new_figures
            problems = {key: value for key, value in problems.items() if key[0] not in redo} | new_problems
            source.update({corner: revision for corner in redo})
            ran += (f"; the corners it left unfinished ({', '.join(redo)}) whole again by `{command}` "
                    f"on commit {revision} ({status})")
    else:
        command, status, runs = simulate("powerup", corners, extra, jobs)
        figures, problems = folder_figures(runs)
        ran = f"`{command}` (exit {status})"
    header = ["Corner", "Load", "Pin"] + [f"{ramp}s ramp" for ramp in RAMPS] + (["Commit"] if source else [])
    rows, misses, count = [], [], 0
    for corner in corners:
        for load, load_name in LOADS:
            for pin in PINS:
                cells = []
                for ramp in RAMPS:
                    found = find(figures, problems, corner, {"ramp": ramp, "pin": pin, "open": load})
                    count += 1
                    if isinstance(found, dict) and "powerup_cm_mv" in found and "powerup_pp_mv" in found:
                        cm, pp = found["powerup_cm_mv"], found["powerup_pp_mv"]
                        settled = cm <= CM_LIMIT_MV and pp <= PP_LIMIT_MV
                        cells.append(f"{cm:.3g} / {pp:.3g}" + ("" if settled else ", not settled"))
                        if not settled:
                            misses.append(f"{corner}, {load_name}, pin {pin}, {ramp}s ramp")
                    elif found in (None, "not finished"):
                        cells.append("not run" if found is None else "not finished")
                        misses.append(f"{corner}, {load_name}, pin {pin}, {ramp}s ramp (not finished)")
                    else:
                        cells.append("failed: " + (found if isinstance(found, str) else "no figures"))
                        misses.append(f"{corner}, {load_name}, pin {pin}, {ramp}s ramp (failed)")
                rows.append([corner, load_name, "high" if pin == "1" else "low", *cells]
                            + ([source[corner]] if source else []))
    lines = [
        "## Power-up",
        "",
        f"{ran}, with benches/powerup.sp. Each cell gives the largest distance of the "
        "output common mode from vcm and its peak-to-peak, in mV, over 100 to 150 us after the end of the ramp. "
        f"A power-up has settled where they are at most {CM_LIMIT_MV} mV and {PP_LIMIT_MV} mV. The input is "
        "shorted at 1.2 V through 1 kOhm a side and the codes are 0.",
        "",
        *report.table(header, rows),
        "",
        summary(count, misses, "power-ups", "settled"),
        "",
    ]
    return lines, misses


def sample_figures(folder, stopped=False):
    """The figures that a pinfall run printed in its folder, or the reason it has none."""
    log = folder / "command.log"
    if not log.is_file():
        return f"no {log.relative_to(ROOT) if log.is_relative_to(ROOT) else log}"
    text = log.read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and re.fullmatch(r"\w+", name) and re.fullmatch(NUMBER, value.strip()):
            figures[name] = float(value)
    if not figures and not text.strip():
        return "not finished" if stopped else "empty log"
    return figures or report.log_tail_text(text)


def fall_section(jobs, from_runs=None, rest=False):
    """The pin-fall table: of a whole run, of a stopped run's folders, or of those with the rest run again."""
    extra = ["--samples", str(SAMPLES)]
    folders = {corner: OUT / "pinfall" / "spec" / "pinfall" for corner in FALL_CORNERS}
    stopped = {corner: bool(from_runs) for corner in FALL_CORNERS}
    source = {}
    if from_runs:
        command = f"signoff sim runs/trimmode.toml pinfall {' '.join(extra)}"
        source = {corner: from_runs for corner in FALL_CORNERS}
        ran = f"`{command}` on commit {from_runs}, stopped before its end"
        redo = [corner for corner in FALL_CORNERS
                if any(unfinished(sample_figures(folders[corner] / f"{corner}_sample_{sample}", True))
                       for sample in range(1, SAMPLES + 1))]
        if rest and redo:
            command, status, runs, revision = rest_run("pinfall", redo, extra, jobs, rest)
            for corner in redo:
                folders[corner], stopped[corner], source[corner] = runs, False, revision
            ran += (f"; the corners it left unfinished ({', '.join(redo)}) whole again by `{command}` "
                    f"on commit {revision} ({status})")
    else:
        command, status, runs = simulate("pinfall", FALL_CORNERS, extra, jobs)
        folders = {corner: runs for corner in FALL_CORNERS}
        ran = f"`{command}` (exit {status})"
    names = ("follower_offset_mv", "offset_ua", "step_coarse8_error_pct", "step_fine1_error_pct",
             "pinfall_settle_us", "pinfall_move_uv", "pin_shift_na", "residual_na")
    header = ["Corner", "Sample", "Follower offset difference (mV)", "Offset (uA)", "Eight coarse units at 8 us (%)",
              "One fine unit at 8 us (%)", "Settle after the fall (us)", "Move 8 us to 1 ms (uV)",
              "Pin low against high (nA)", "Residual (nA)"] + (["Commit"] if source else [])
    rows, misses, settle = [], [], []
    for corner in FALL_CORNERS:
        for sample in range(1, SAMPLES + 1):
            value = sample_figures(folders[corner] / f"{corner}_sample_{sample}", stopped[corner])
            commit = [source[corner]] if source else []
            if stopped[corner] and unfinished(value):
                rows.append([corner, sample, "not finished" if value == "not finished" else "not run"]
                            + [""] * (len(names) - 1) + commit)
                misses.append(f"{corner} sample {sample} not finished")
                continue
            if isinstance(value, str) or not all(name in value for name in names):
                reason = value if isinstance(value, str) else "missing figures"
                rows.append([corner, sample, f"failed: {reason}"] + [""] * (len(names) - 1) + commit)
                misses.append(f"{corner} sample {sample} failed")
                continue
            rows.append([corner, sample, *(f"{value[name]:.3g}" for name in names), *commit])
            settle.append(value["pinfall_settle_us"])
            checks = [(value["step_coarse8_error_pct"] <= STEP_LIMIT_PCT, "eight coarse units"),
                      (value["step_fine1_error_pct"] <= STEP_LIMIT_PCT, "one fine unit"),
                      (value["pinfall_move_uv"] < MOVE_LIMIT_UV, "move after the fall"),
                      (value["pin_shift_na"] < SHIFT_LIMIT_NA, "pin low against high")]
            misses += [f"{corner} sample {sample}: {what}" for ok, what in checks if not ok]
    worst = max(settle) if settle else None
    lines = [
        "## Trim pin fall",
        "",
        f"{ran}, with runs/pinfall.py on samples 1 to {SAMPLES} of each corner. In the trim "
        "fixture with the pin high, each sample first takes a step of eight coarse units and one of one fine unit "
        "from code 0, each read at 8 us against its value 200 us after the step, as a percentage of the step. "
        "The trim procedure then finds the sample's code, and the pin falls at that code. The settle time is "
        "when the differential output across 10 kOhm last leaves 20 uV of its value 1 ms after the fall. The "
        "move is the reading 8 us after the fall, when the trim bench reads the residual, against the one at "
        "1 ms. The follower offset difference is that of the servo's two followers at code 0.",
        "",
        f"The limits are {STEP_LIMIT_PCT}% for each step at 8 us, {MOVE_LIMIT_UV} uV for the move and "
        f"{SHIFT_LIMIT_NA} nA between the readings with the pin high and 1 ms after it fell.",
        "",
        *report.table(header, rows),
        "",
        (f"The longest settle after the fall was {worst:.3g} us. " if worst is not None else "No settle time was measured. ")
        + (f"Missed or failed: {'; '.join(misses)}." if misses else "Every check was met."),
        "",
    ]
    return lines, misses


def main():
    parser = argparse.ArgumentParser(description="Recorded runs of the trim mode: power-up and the trim pin's fall.")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="simulators at a time in each section")
    parser.add_argument("--output", default="doc/trimmode.md")
    parser.add_argument("--command", default="make trimmode")
    parser.add_argument("--from-runs", metavar="COMMIT",
                        help="write the table from the run folders in build/trimmode of a run started on COMMIT and "
                        "stopped before its end, without simulating")
    parser.add_argument("--rest", action="store_true",
                        help="with --from-runs: run again, whole, each corner that the stopped run left unfinished, "
                        "into build/trimmode/rest, and write the table from both")
    parser.add_argument("--rest-ran", metavar="COMMIT",
                        help="with --from-runs: write the table from the stopped run's folders and those of a "
                        "--rest run already made on COMMIT in build/trimmode/rest, without simulating")
    options = parser.parse_args()
    if (options.rest or options.rest_ran) and not options.from_runs:
        parser.error("--rest and --rest-ran go with --from-runs COMMIT")
    rest = options.rest_ran or options.rest

    corners = [corner["name"] for corner in load(CONFIG)["corner"]]
    missing = [name for name in CROSSINGS if name not in corners]
    if missing:
        sys.exit(f"trimmode: {CONFIG} lacks the crossings {', '.join(missing)}")
    stamp = report.stamp("runs/trimmode.py", options.command)
    if options.from_runs and rest:
        how = f"--rest-ran {options.rest_ran}" if options.rest_ran else "--rest"
        stamp = (f"Generated by runs/trimmode.py --from-runs {options.from_runs} {how} on commit {report.revision()}: "
                 f"the run folders of `{options.command}` on commit {options.from_runs}, which was stopped before its "
                 "end, and the corners that it left unfinished run again whole, as each section says. The Commit "
                 "column names the run of each row. It is written again on every run, so edit the script and not "
                 "this file.")
    elif options.from_runs:
        stamp = (f"Generated by runs/trimmode.py --from-runs from the run folders of `{options.command}` on commit "
                 f"{options.from_runs}, which was stopped before its end, so runs that had not finished are marked so. "
                 "It is written again on every run, so edit the script and not this file.")
    lines = ["# Trim mode", "", stamp, "",
             "The trim pin closes the bypass of the servo's low-pass, so the production trim runs the macro in a "
             "mode of its own. These runs power the macro up in both states of the pin and let the pin fall at a "
             f"trimmed code, at the five corners and the {len(CROSSINGS)} crossings of the crossings run.", ""]
    # the two sections run side by side, each with its own jobs
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        powerup_run = pool.submit(powerup_section, corners, options.jobs, options.from_runs, rest)
        fall_run = pool.submit(fall_section, options.jobs, options.from_runs, rest)
        powerup, powerup_misses = powerup_run.result()
        fall, fall_misses = fall_run.result()
    lines += powerup + fall
    misses = powerup_misses + fall_misses
    report.write(ROOT / options.output, lines)
    print(f"wrote {options.output}" + (f", {len(misses)} misses" if misses else ""))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
