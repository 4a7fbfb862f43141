import argparse
import os
import re
import signal
import subprocess
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "runs/crossings.toml"
CROSSINGS = ("ss_cold_bcs", "ff_cold_wcs", "ff_hot_wcs", "ss_cold_3v6")
LOGS = ROOT / "build" / "crossings"

# SHORTEST BENCH OF EACH BLOCK
BLOCKS = {
    "pm_cm": ("cm_amp", "cm_sense"),
    "function": ("bias",),
    "zout": ("out_stage",),
    "servo": ("dc_servo conductance",),
    "servo_range": ("dc_servo range",),
    "pm_tc": ("tc_stage",),
    "pm_buffer": ("cm_buffer",),
    "trim": ("trim_dac",),
    "pm_servo": ("dc_servo",),
    "pm_follower": ("dc_servo followers",),
    "powerup": ("trim mode",),
    "pm_cm_trim": ("trim mode",),
}
SAMPLED = "trim"
SAMPLES = 2
WORKERS = 2             # with one core each, two simulators at a time

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(?:{NUMBER}|{NUMBER}\.\.{NUMBER}\(sigma {NUMBER}\))")
PAIRS = re.compile(r"\w+=[^,]+(?:, \w+=[^,]+)*")
ROW = re.compile(r"row (?P<name>\S+), (?P<status>[^:]+): (?P<detail>.*)")
JUDGED = re.compile(rf"(?P<value>{NUMBER}) (?P<unit>\S+) \(")
CLOSING = "Not a sign-off."


@dataclass
class Verdict:
    row: str
    verdict: str        # met, missed, failed, not run where the bench prints the figure elsewhere, or
                        # not applicable where the row is held at other corners alone
    value: str = ""
    note: str = ""


@dataclass
class Run:
    bench: str
    corner: str
    cpu_s: float = 0.0
    problem: str = ""
    figures: dict = field(default_factory=dict)
    verdicts: list = field(default_factory=list)


# CONFIGURATION

def load(path):
    """The tables of a configuration with those of every file it includes."""
    text = tomllib.loads((ROOT / path).read_text())
    tables = {"spec": [], "corner": []}
    if "include" in text:
        for key, found in load(text["include"]).items():
            tables[key] += found
    for key in tables:
        tables[key] += text.get(key, [])
    return tables


def rows_of(bench, rows):
    return [row for row in rows if row["figure"].split(".", 1)[0] == bench]


# READING THE PRINTED RESULT

def read(text, bench, corner, rows, returncode, timed_out=False, timeout_s=0, locked=()):
    run = Run(bench, corner)
    lines = [line.strip() for line in text.splitlines()]
    printed = {}
    for line in lines:
        match = ROW.fullmatch(line)
        if match:
            printed[match["name"]] = match
        for prefix in (f"{bench} {corner}: ", f"{bench} {corner} mismatch: "):
            if not line.startswith(prefix):
                continue
            body = line[len(prefix):]
            if PAIRS.fullmatch(body):
                for pair in body.split(", "):
                    name, value = pair.split("=", 1)
                    run.figures[name] = value
            else:
                run.problem = run.problem or body

    if timed_out:
        run.problem = f"timed out after {timeout_s:g} s"
    elif not any(line.startswith(CLOSING) for line in lines):
        run.problem = run.problem or f"output ends early (exit {returncode})"
    elif returncode not in (0, 1):
        run.problem = f"signoff exited with {returncode}"
    elif not any(FIGURE.fullmatch(value) for value in run.figures.values()):
        run.problem = run.problem or "no figure printed"

    for row in rows:
        run.verdicts.append(judge(row, printed.get(row["name"]), run, corner, locked))

    # signoff sim exits 1 where a row is missed or not measured, so exit 1 with every row met is a
    # fault of the run
    if not run.problem and returncode == 1 and all(v.verdict == "met" for v in run.verdicts):
        run.problem = "signoff exited with 1 though every row was met"
        for verdict in run.verdicts:
            verdict.verdict, verdict.note = "failed", run.problem
    return run


def judge(row, match, run, corner, locked):
    name = row["name"]
    figure = row["figure"].split(".", 1)[1]
    if run.problem:
        return Verdict(name, "failed", note=run.problem)
    # a row held at some of the locked corners alone, such as the supply current at tt
    partial = not set(locked) <= set(row.get("corners", locked))
    if partial and figure not in run.figures and corner not in row["corners"]:
        # a figure that the bench measures only at the row's own corners, such as the drift of a
        # trim taken at 27 C
        return Verdict(name, "not run", note="measured only at " + ", ".join(row["corners"]))
    if not FIGURE.fullmatch(run.figures.get(figure, "")):
        return Verdict(name, "failed", note=f"no figure {figure}")
    if partial:
        # signoff sim judges every row that a bench prints, but the configuration holds this one at
        # its own corners alone
        return Verdict(name, "not applicable", note="held at " + ", ".join(row["corners"]) + " only")
    if match is None:
        return Verdict(name, "failed", note="no verdict printed")

    status = match["status"].split(" on the ")[0]
    judged = JUDGED.match(match["detail"])
    if status not in ("met", "missed") or not judged:
        return Verdict(name, "failed", note=f"{match['status']}: {match['detail']}")
    value = f"{float(judged['value']):.4g} {judged['unit']}"
    spread = re.search(r"(\d+) values from", match["detail"])
    if spread:
        value += f" (worst of {spread[1]})"
    return Verdict(name, status, value)


# RUNNING

def tree(pid):
    """A process and its descendants, parents first."""
    children = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            parent = int(stat.read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            continue
        children.setdefault(parent, []).append(int(stat.parent.name))
    found = [pid]
    for member in found:
        found += children.get(member, [])
    return found


def simulate(bench, corner, rows, timeout_s, locked):
    LOGS.mkdir(parents=True, exist_ok=True)
    log = LOGS / f"{bench}.{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--out", str(LOGS / f"{bench}.{corner}")]
    if bench == SAMPLED:
        command += ["--samples", str(SAMPLES)]
    timed_out = threading.Event()
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)

        # signoff starts ngspice in a process group of its own, so the whole tree is killed by pid
        def stop():
            timed_out.set()
            for pid in tree(process.pid):
                try:
                    os.kill(pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass

        timer = threading.Timer(timeout_s, stop)
        timer.start()
        # wait4 rather than wait, for the CPU time of signoff and of the simulators it waited for
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    run = read(text, bench, corner, rows, process.returncode, timed_out.is_set(), timeout_s, locked)
    run.cpu_s = usage.ru_utime + usage.ru_stime
    print(f"{bench} {corner}: {run.cpu_s:.0f} CPU s, " + (run.problem or ", ".join(
        f"{v.row} {v.verdict}" for v in run.verdicts)), flush=True)
    return run


def run_all(rows, timeout_s, locked):
    results = {}
    waiting = [(bench, corner) for bench in BLOCKS for corner in CROSSINGS]
    lock = threading.Lock()

    def worker():
        for _ in range(len(waiting)):
            with lock:
                if not waiting:
                    return
                bench, corner = waiting.pop(0)
            results[bench, corner] = simulate(bench, corner, rows_of(bench, rows), timeout_s, locked)

    threads = [threading.Thread(target=worker) for _ in range(WORKERS)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


# TABLE

def revision():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    return commit + (" plus uncommitted changes" if git("status", "--porcelain") else "")


def cell(text):
    return str(text).replace("|", "/").replace("\n", " ")


def markdown(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell(item) for item in line) + " |" for line in lines]
    return "\n".join(text)


def verdict_text(verdict):
    text = verdict.verdict if not verdict.value else f"{verdict.value}, {verdict.verdict}"
    return text + (f" ({verdict.note})" if verdict.note else "")


def document(results, corners, rows, commit):
    chosen = {corner["name"]: corner for corner in corners if corner["name"] in CROSSINGS}
    corner_lines = [[name, chosen[name]["process"], f"{chosen[name]['vdd']:.1f} V", f"{chosen[name]['temp']:g} C",
                     ", ".join(chosen[name].get(key, "") for key in ("res", "cap", "hbt"))] for name in CROSSINGS]
    run_lines, row_lines = [], []
    failed = []
    for bench, blocks in BLOCKS.items():
        for corner in CROSSINGS:
            run = results[bench, corner]
            figures = ", ".join(f"{name} {value}" for name, value in run.figures.items())
            run_lines.append([", ".join(blocks), bench, corner, f"{run.cpu_s:.0f}",
                              figures or "none", f"failed: {run.problem}" if run.problem else "ran"])
        for row in rows_of(bench, rows):
            verdicts = [next(v for v in results[bench, corner].verdicts if v.row == row["name"])
                        for corner in CROSSINGS]
            failed += [f"{row['name']} at {corner}" + (f" ({verdict.note})" if verdict.note else "")
                       for corner, verdict in zip(CROSSINGS, verdicts)
                       if verdict.verdict not in ("met", "not run", "not applicable")]
            limits = [f"at least {row['min']:g}"] if "min" in row else []
            limits += [f"at most {row['max']:g}"] if "max" in row else []
            row_lines.append([", ".join(blocks), bench, row["name"], ", ".join(limits),
                              row.get("unit", ""), *(verdict_text(v) for v in verdicts)])
    total = sum(run.cpu_s for run in results.values())
    count = sum(1 for run in results.values() for verdict in run.verdicts
                if verdict.verdict not in ("not run", "not applicable"))

    text = [
        "<!-- generated by runs/crossings.py (make crossings), do not edit -->",
        "# Crossings",
        "",
        "The specification holds waidrive from 3.0 to 3.6 V and from 0 to 85 C at every process and passive "
        "corner. The five locked corners pair slow transistors with high passives and fast transistors with low "
        "ones, and put the slow corners at the low supply, so we also run each leaf block's shortest bench once "
        f"at {len(CROSSINGS)} crossings that they do not hold. "
        "Every bench runs on the whole macro, and a bench that several blocks share runs once a crossing.",
        "",
        markdown(["Corner", "Process", "Supply", "Temperature", "res, cap, hbt"], corner_lines),
        "",
        "These runs are outside CI. `make crossings` runs "
        "`signoff sim runs/crossings.toml BENCH --corner NAME -j 1` for each bench and crossing, two at a time, "
        "where runs/crossings.toml adds these corners to "
        "signoff/waidrive.toml. The trim bench runs on the first two mismatch samples, whose seeds are fixed, "
        "against the 16 of the trim rows in CI, because signoff sim takes no fewer than two for a row that has "
        "samples. A run that crashes, times out or prints no figure fails every row of its bench.",
        "",
        "## Results",
        "",
        f"Generated by runs/crossings.py (`make crossings`) on commit {commit}. CPU seconds are the user and "
        "system time of signoff sim and of the simulators that it started. The printed output and the run folder "
        "of each run are in build/crossings/.",
        "",
        markdown(["Blocks", "Bench", "Crossing", "CPU s", "Figures", "Run"], run_lines),
        "",
        markdown(["Blocks", "Bench", "Row", "Limit", "Unit", *CROSSINGS], row_lines),
        "",
        f"{count - len(failed)} of {count} verdicts were met in {total:.0f} CPU seconds. "
        + (f"Not met: {', '.join(failed)}." if failed else "Every verdict was met."),
        "",
    ]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossings of the corners.")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds a run may take")
    parser.add_argument("--output", default="doc/crossings.md")
    options = parser.parse_args()

    commit = revision()
    tables = load(CONFIG)
    locked = [corner["name"] for corner in tables["corner"] if corner["name"] not in CROSSINGS]
    results = run_all(tables["spec"], options.timeout, locked)
    (ROOT / options.output).write_text(document(results, tables["corner"], tables["spec"], commit))
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main()
