import pytest

from waidrive.bench import SetupError, environment, nominal_run


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_CORNER", "ss_cold"), ("SIGNOFF_TEMP", "0")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return tmp_path


def test_nominal_run_reads_what_signoff_sets(signoff_run):
    run = nominal_run("model")
    assert run.folder == signoff_run.resolve()
    assert run.corner == "ss_cold" and run.temperature == 0.0
    assert run.header.name == "header.spice" and run.netlist.name == "cells.spice"


def test_nominal_run_refuses_a_seed(signoff_run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(SetupError, match="model_dac: corner ss_cold: runs without mismatch only, not at seed 3"):
        nominal_run("model_dac")


def test_nominal_run_refuses_a_missing_netlist(signoff_run):
    (signoff_run / "cells.spice").unlink()
    with pytest.raises(SetupError, match="cells.spice is missing"):
        nominal_run("model")


def test_a_variable_that_is_not_set_stops_the_bench(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit, match=r"trim: \$SIGNOFF_VDD is not set"):
        environment("trim", "SIGNOFF_VDD")
