import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import tables

CASES = Path(__file__).resolve().parent / "cases"
WHOLE = {"thd/tt": "extracted", "thd/ss_hot": "extracted", "thd/ff_cold": "schematic",
         "zout/tt": "extracted", "zout/ss_hot": "extracted",
         "trim/tt_sample_1": "extracted", "trim/tt_sample_2": "extracted"}
SCHEMATIC = {"thd/tt": "schematic", "thd/ss_hot": "schematic", "zout/tt": "schematic", "zout/ss_hot": "schematic"}
MARKED = f"""# test

{tables.START}
old results
{tables.END}

{tables.BESIDE_START}
old comparison
{tables.BESIDE_END}

{tables.MODEL_START}
old model
{tables.MODEL_END}
"""


def make_run(folder, values, netlists):
    """A run folder as signoff leaves it: spec/values.csv beside spec/BENCH/POINT/cells.spice."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / values, spec / "values.csv")
    for point, kind in netlists.items():
        (spec / point).mkdir(parents=True)
        shutil.copy(CASES / f"tables_{kind}.spice", spec / point / "cells.spice")
    return spec / "values.csv"


def row(values, name):
    return next(line for line in values if line[0] == name)


# NETLISTS

def test_netlist_read_from_cells_spice():
    assert tables.netlist(CASES / "tables_extracted.spice") == "extracted"
    assert tables.netlist(CASES / "tables_schematic.spice") == "schematic"


def test_missing_cells_spice_fails(tmp_path):
    with pytest.raises(tables.RunError, match="missing"):
        tables.netlist(tmp_path / "cells.spice")


def test_source_names_the_corners_only_when_mixed():
    assert tables.source({"tt": {"extracted"}, "ff_cold": {"extracted"}}) == "extracted"
    assert tables.source({"tt": set()}) == "none"
    assert tables.source({"tt": {"extracted"}, "ss_hot": {"extracted"}, "ff_cold": {"schematic"}}) \
        == "extracted (tt, ss_hot), schematic (ff_cold)"


# RESULTS TABLE

def test_source_column_follows_the_run_folders(tmp_path):
    lines = tables.table(tables.read(make_run(tmp_path, "tables_values.csv", WHOLE)))
    header = lines[0]
    assert row(lines, "thd")[header.index("Source")] == "extracted (tt, ss_hot), schematic (ff_cold)"
    assert row(lines, "zout")[header.index("Source")] == "extracted"
    assert row(lines, "trim_residual")[header.index("Source")] == "extracted"
    assert row(lines, "trim_residual")[header.index("tt")] == "22.4"
    assert row(lines, "noise")[header.index("Source")] == "none"


def test_missing_run_folder_fails(tmp_path):
    netlists = dict(WHOLE)
    del netlists["trim/tt_sample_2"]
    values = make_run(tmp_path, "tables_values.csv", netlists)
    with pytest.raises(tables.RunError, match="tt_sample_2"):
        tables.read(values)


# EXTRACTION BESIDE SCHEMATIC

def test_beside_pairs_the_two_runs(tmp_path):
    whole = {point: "extracted" for point in WHOLE}
    extracted = tables.read(make_run(tmp_path / "whole", "tables_values.csv", whole))
    schematic = tables.read(make_run(tmp_path / "schematic", "tables_schematic_values.csv", SCHEMATIC))
    lines = tables.beside(extracted, schematic)
    header = lines[0]
    assert [line[0] for line in lines[1:]] == [line["name"] for line in tables.rows()
                                               if tables.bench(line) in tables.BESIDE_BENCHES]
    assert {"thd", "zout", "gm_load", "pm_tc", "pm_cm", "pm_floor", "pm_buffer", "pm_servo"} <= {line[0] for line in lines}
    assert row(lines, "zout")[header.index("tt")] == "612.5 / 607.7"
    assert row(lines, "thd")[header.index("ff_cold")] == "0.067 / none"
    assert row(lines, "thd")[1:3] == ["at most 0.5", "%"]


def test_beside_refuses_a_whole_run_on_the_schematic(tmp_path):
    extracted = tables.read(make_run(tmp_path / "whole", "tables_values.csv", WHOLE))
    schematic = tables.read(make_run(tmp_path / "schematic", "tables_schematic_values.csv", SCHEMATIC))
    with pytest.raises(tables.RunError, match="whole run .* thd at ff_cold"):
        tables.beside(extracted, schematic)


def test_missing_schematic_run_is_written_and_fails(tmp_path, monkeypatch):
    whole = {point: "extracted" for point in WHOLE}
    values = make_run(tmp_path / "whole", "tables_values.csv", whole)
    model_logs(tmp_path / "whole" / "spec")
    for name in ("README", "DATASHEET"):
        document = tmp_path / f"{name}.md"
        document.write_text(MARKED)
        monkeypatch.setattr(tables, name, document)
    with pytest.raises(SystemExit, match="missing"):
        tables.main([str(values), "--run", "run A", "--schematic-run", "run B",
                     "--schematic-values", str(tmp_path / "absent" / "values.csv")])
    datasheet = (tmp_path / "DATASHEET.md").read_text()
    assert "No table could be made, because" in datasheet and "absent" in datasheet
    assert "old results" not in datasheet and "old comparison" not in datasheet
    assert "old comparison" in (tmp_path / "README.md").read_text()


def test_both_tables_written(tmp_path, monkeypatch):
    whole = {point: "extracted" for point in WHOLE}
    values = make_run(tmp_path / "whole", "tables_values.csv", whole)
    schematic = make_run(tmp_path / "schematic", "tables_schematic_values.csv", SCHEMATIC)
    model_logs(tmp_path / "whole" / "spec")
    for name in ("README", "DATASHEET"):
        document = tmp_path / f"{name}.md"
        document.write_text(MARKED)
        monkeypatch.setattr(tables, name, document)
    tables.main([str(values), "--run", "run A", "--schematic-run", "run B", "--schematic-values", str(schematic)])
    datasheet = (tmp_path / "DATASHEET.md").read_text()
    assert "| zout | at least 150 | kOhm | 612.5 / 607.7 |" in datasheet
    assert "from run A, then the schematic value from run B" in datasheet
    assert "| Rin (Ohm) |" in datasheet and "old model" not in datasheet


def test_a_model_row_says_that_its_figure_is_the_model(tmp_path):
    values = tmp_path / "values.csv"
    (tmp_path / "model" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "tables_extracted.spice", tmp_path / "model" / "tt" / "cells.spice")
    values.write_text("row,where,value,unit,netlist\nmodel_gm,tt,0.12,%,schematic\n")
    found = tables.read(values)
    assert found["model_gm", "tt"] == [(0.12, "model, blocks extracted")]
    assert row(tables.table(found), "model_gm")[-2:] == ["model, blocks extracted", "met"]


def model_logs(spec, skip=()):
    for corner in tables.CORNERS:
        for bench in tables.MODEL_BENCHES:
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            text = "".join(f"{name} = {index + 1}.5\n" for index, (name, _) in enumerate(tables.MODEL_FIGURES)
                           if name not in skip and tables.model_bench(name) == bench)
            (folder / "command.log").write_text(text + f"{bench}: corner {corner}: done\n")


def test_model_table_takes_the_dac_figures_from_model_dac(tmp_path):
    model_logs(tmp_path, skip=("dac_coarse_ua",))
    with pytest.raises(tables.RunError, match="model_dac.*lacks dac_coarse_ua"):
        tables.model_table(tmp_path)


def test_model_table_reads_each_corner(tmp_path):
    model_logs(tmp_path)
    lines = tables.model_table(tmp_path)
    assert lines[0] == ["Figure", *tables.CORNERS]
    assert row(lines, "Rin (Ohm)") == ["Rin (Ohm)", *["3.5"] * len(tables.CORNERS)]


def test_model_table_fails_on_a_missing_figure(tmp_path):
    model_logs(tmp_path, skip=("zout_kohm",))
    with pytest.raises(tables.RunError, match="lacks zout_kohm"):
        tables.model_table(tmp_path)
