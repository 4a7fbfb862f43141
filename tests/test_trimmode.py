import importlib.util
import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "runs"))

import trimmode  # noqa: E402

SPEC = importlib.util.spec_from_file_location("pinfall", ROOT / "runs" / "pinfall.py")
pinfall = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pinfall)


# POWER-UP FOLDERS

def powerup_case(root):
    """Run folders as signoff names them, from the printed lines of a power-up run."""
    for line in (CASES / "trimmode_powerup.txt").read_text().splitlines():
        if not line.startswith("powerup "):
            continue
        where, body = line[len("powerup "):].split(": ", 1)
        corner, *conditions = where.split()
        values = dict(item.split("=") for item in conditions)
        folder = root / f"{corner}_open_{values['open']}_pin_{values['pin']}_ramp_{values['ramp']}"
        folder.mkdir(parents=True)
        pairs = [item.split("=") for item in body.split(", ")] if "=" in body else []
        text = "".join(f"{name} = {value}\n" for name, value in pairs) if pairs else body + "\n"
        (folder / "run.log").write_text(text)
    return trimmode.folder_figures(root)


def test_powerup_figures_and_problems_are_told_apart(tmp_path):
    figures, problems = powerup_case(tmp_path)
    assert len(figures) == 2 and len(problems) == 1
    run = trimmode.find(figures, problems, "ss_cold", {"ramp": "2u", "pin": "1", "open": "0"})
    assert run["powerup_pp_mv"] == pytest.approx(11.72)
    assert run["powerup_cm_mv"] == pytest.approx(22.584)


def test_conditions_match_by_value_not_by_text(tmp_path):
    figures, problems = powerup_case(tmp_path)
    slow = trimmode.find(figures, problems, "ss_cold", {"ramp": "1m", "pin": "1", "open": "0"})
    assert slow["powerup_pp_mv"] == pytest.approx(0.1)
    # 10u is not 1m, and 1 is not 0
    assert trimmode.find(figures, problems, "ss_cold", {"ramp": "10u", "pin": "1", "open": "0"}) is None
    assert trimmode.find(figures, problems, "ss_cold", {"ramp": "2u", "pin": "0", "open": "0"}) is None


def test_a_failed_powerup_keeps_its_reason(tmp_path):
    figures, problems = powerup_case(tmp_path)
    failed = trimmode.find(figures, problems, "ss_cold", {"ramp": "10u", "pin": "0", "open": "1"})
    assert isinstance(failed, str) and "Timestep too small" in failed


def test_other_corners_are_not_taken(tmp_path):
    figures, problems = powerup_case(tmp_path)
    assert trimmode.find(figures, problems, "tt", {"ramp": "2u", "pin": "1", "open": "0"}) is None


# PIN-FALL FOLDERS

def folder_with(tmp_path, case):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "command.log")
    return folder


def test_pinfall_figures_are_read(tmp_path):
    figures = trimmode.sample_figures(folder_with(tmp_path, "trimmode_pinfall_ok.log"))
    assert figures["pinfall_move_uv"] == pytest.approx(1.3181)
    assert figures["pinfall_settle_us"] == 0.0
    assert len(figures) == 8


def test_pinfall_without_figures_gives_its_error(tmp_path):
    reason = trimmode.sample_figures(folder_with(tmp_path, "trimmode_pinfall_failed.log"))
    assert isinstance(reason, str) and "Timestep too small" in reason


def test_pinfall_without_a_log_fails(tmp_path):
    assert "no " in trimmode.sample_figures(tmp_path)


# PIN-FALL MEASURES

def test_settling_is_the_last_exit_from_the_band():
    time = numpy.linspace(0, 10e-6, 11)
    values = numpy.array([0, 50, -40, 30, 25, 10, 5, 0, 0, 0, 0]) * 1e-6
    assert pinfall.settling(time, values, 0.0, 20e-6) == pytest.approx(4e-6)
    assert pinfall.settling(time, -values, 0.0, 20e-6) == pytest.approx(4e-6)
    assert pinfall.settling(time, values * 0, 0.0, 20e-6) == 0.0


def test_reading_between_points_is_interpolated():
    time = numpy.array([0.0, 4e-6, 12e-6])
    values = numpy.array([0.0, 1.0, 3.0])
    assert pinfall.at(time, values, 8e-6) == pytest.approx(2.0)


# RUN FOLDERS OF A STOPPED RUN

def powerup_folder(root, name, text):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_powerup_folders_give_figures_stopped_and_failed_runs(tmp_path):
    powerup_folder(tmp_path, "ss_cold_open_0.0_pin_1.0_ramp_2u", "powerup_cm_mv = 9.5e+00\npowerup_pp_mv = 4.0e-01\n")
    powerup_folder(tmp_path, "ss_cold_open_1.0_pin_1.0_ramp_1m", "Circuit: waidrive powerup\nDoing analysis\n")
    powerup_folder(tmp_path, "ss_cold_open_1.0_pin_0.0_ramp_10u", "doAnalyses: TRAN:  Timestep too small\n")
    figures, problems = trimmode.folder_figures(tmp_path, stopped=True)
    done = trimmode.find(figures, problems, "ss_cold", {"ramp": "2u", "pin": "1", "open": "0"})
    assert done == {"powerup_cm_mv": 9.5, "powerup_pp_mv": 0.4}
    assert trimmode.find(figures, problems, "ss_cold", {"ramp": "1m", "pin": "1", "open": "1"}) == "not finished"
    failed = trimmode.find(figures, problems, "ss_cold", {"ramp": "10u", "pin": "0", "open": "1"})
    assert "Timestep too small" in failed


def test_powerup_folder_with_one_figure_is_not_a_result(tmp_path):
    powerup_folder(tmp_path, "tt_open_0.0_pin_1.0_ramp_10u", "powerup_cm_mv = 9.5e+00\n")
    figures, problems = trimmode.folder_figures(tmp_path, stopped=True)
    assert figures == {}
    assert trimmode.find(figures, problems, "tt", {"ramp": "10u", "pin": "1", "open": "0"}) == "not finished"


def test_a_whole_run_counts_a_folder_without_figures_as_failed(tmp_path):
    powerup_folder(tmp_path, "tt_open_0.0_pin_1.0_ramp_10u", "Circuit: waidrive powerup\n")
    figures, problems = trimmode.folder_figures(tmp_path)
    found = trimmode.find(figures, problems, "tt", {"ramp": "10u", "pin": "1", "open": "0"})
    assert found != "not finished" and "Circuit" in found


def test_pinfall_folder_with_an_empty_log_is_not_finished(tmp_path):
    (tmp_path / "command.log").write_text("")
    assert trimmode.sample_figures(tmp_path, stopped=True) == "not finished"
    assert trimmode.sample_figures(tmp_path) == "empty log"


# THE REST OF A STOPPED RUN

def test_rest_runs_again_only_the_corners_left_unfinished(tmp_path, monkeypatch):
    out = tmp_path / "trimmode"
    stopped = out / "powerup" / "spec" / "powerup"
    for case in trimmode.powerup_cases():
        name = f"open_{case['open']}.0_pin_{case['pin']}.0_ramp_{case['ramp']}"
        powerup_folder(stopped, "tt_" + name, "powerup_cm_mv = 1.0\npowerup_pp_mv = 0.1\n")
        if case["ramp"] != "1m":
            powerup_folder(stopped, "ss_cold_" + name, "powerup_cm_mv = 2.0\npowerup_pp_mv = 0.2\n")
    calls = []

    def simulate(bench, corners, extra, jobs, base):
        calls.append(corners)
        runs = base / bench / "spec" / bench
        for case in trimmode.powerup_cases():
            name = f"open_{case['open']}.0_pin_{case['pin']}.0_ramp_{case['ramp']}"
            powerup_folder(runs, "ss_cold_" + name, "powerup_cm_mv = 3.0\npowerup_pp_mv = 0.3\n")
        return "signoff sim rest", 0, runs

    monkeypatch.setattr(trimmode, "OUT", out)
    monkeypatch.setattr(trimmode, "REST", out / "rest")
    monkeypatch.setattr(trimmode, "simulate", simulate)
    monkeypatch.setattr(trimmode.report, "revision", lambda: "new")
    lines, misses = trimmode.powerup_section(["tt", "ss_cold"], 1, "old", rest=True)
    assert calls == [["ss_cold"]]
    assert misses == []
    rows = [line for line in lines if line.startswith("| ss_cold") or line.startswith("| tt")]
    assert all(row.endswith("| new |") for row in rows if row.startswith("| ss_cold"))
    assert all(row.endswith("| old |") for row in rows if row.startswith("| tt"))
    assert any("3 / 0.3" in row for row in rows)
    assert not any("2 / 0.2" in row for row in rows)


def test_without_rest_the_unfinished_corner_stays_unfinished(tmp_path, monkeypatch):
    out = tmp_path / "trimmode"
    stopped = out / "powerup" / "spec" / "powerup"
    powerup_folder(stopped, "tt_open_0.0_pin_1.0_ramp_10u", "powerup_cm_mv = 1.0\npowerup_pp_mv = 0.1\n")
    monkeypatch.setattr(trimmode, "OUT", out)
    monkeypatch.setattr(trimmode, "simulate", lambda *arguments: pytest.fail("simulated without --rest"))
    lines, misses = trimmode.powerup_section(["tt"], 1, "old")
    assert len(misses) == 11 and all(miss.endswith("(not finished)") for miss in misses)


def test_rest_of_the_pin_falls_reads_the_new_folders(tmp_path, monkeypatch):
    out = tmp_path / "trimmode"
    old = out / "pinfall" / "spec" / "pinfall"
    good = (CASES / "trimmode_pinfall_ok.log").read_text()
    for corner in trimmode.FALL_CORNERS:
        for sample in range(1, trimmode.SAMPLES + 1):
            folder = old / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            done = corner != "ff_hot" and not (corner == "ff_cold" and sample == 4)
            (folder / "command.log").write_text(good if done else "")

    def simulate(bench, corners, extra, jobs, base):
        assert corners == ["ff_cold", "ff_hot"]
        runs = base / bench / "spec" / bench
        for corner in corners:
            for sample in range(1, trimmode.SAMPLES + 1):
                folder = runs / f"{corner}_sample_{sample}"
                folder.mkdir(parents=True)
                (folder / "command.log").write_text(good if sample != 2 else "")
        return "signoff sim rest", 0, runs

    monkeypatch.setattr(trimmode, "OUT", out)
    monkeypatch.setattr(trimmode, "REST", out / "rest")
    monkeypatch.setattr(trimmode, "simulate", simulate)
    monkeypatch.setattr(trimmode.report, "revision", lambda: "new")
    lines, misses = trimmode.fall_section(1, "old", rest=True)
    # in the whole rest run an empty log is a failure, not an unfinished run
    assert misses == ["ff_cold sample 2 failed", "ff_hot sample 2 failed"]


def test_a_rest_already_run_is_read_without_simulating(tmp_path, monkeypatch):
    out = tmp_path / "trimmode"
    stopped = out / "powerup" / "spec" / "powerup"
    rest = out / "rest" / "powerup" / "spec" / "powerup"
    for case in trimmode.powerup_cases():
        name = f"open_{case['open']}.0_pin_{case['pin']}.0_ramp_{case['ramp']}"
        powerup_folder(stopped, "tt_" + name, "powerup_cm_mv = 1.0\npowerup_pp_mv = 0.1\n")
        powerup_folder(rest, "ss_cold_" + name, "powerup_cm_mv = 3.0\npowerup_pp_mv = 0.3\n")
    monkeypatch.setattr(trimmode, "OUT", out)
    monkeypatch.setattr(trimmode, "REST", out / "rest")
    monkeypatch.setattr(trimmode, "simulate", lambda *arguments: pytest.fail("simulated a rest already run"))
    lines, misses = trimmode.powerup_section(["tt", "ss_cold"], 3, "old", rest="ran")
    assert misses == []
    text = "\n".join(lines)
    assert "on commit ran (its exit status was not kept)" in text
    assert all(line.endswith("| ran |") for line in lines if line.startswith("| ss_cold"))
    (out / "rest" / "powerup.status").write_text("0\n")
    lines, _ = trimmode.powerup_section(["tt", "ss_cold"], 3, "old", rest="ran")
    assert "on commit ran (exit 0)" in "\n".join(lines)


def test_the_pin_fall_table_has_a_commit_column_where_rows_have_one(tmp_path, monkeypatch):
    out = tmp_path / "trimmode"
    good = (CASES / "trimmode_pinfall_ok.log").read_text()
    for corner in trimmode.FALL_CORNERS:
        for sample in range(1, trimmode.SAMPLES + 1):
            folder = out / "pinfall" / "spec" / "pinfall" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(good)
    monkeypatch.setattr(trimmode, "OUT", out)
    lines, misses = trimmode.fall_section(1, "old")
    table = [line for line in lines if line.startswith("|")]
    assert len({line.count("|") for line in table}) == 1
    assert table[0].endswith("| Commit |")
