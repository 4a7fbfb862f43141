import math
import sys
from pathlib import Path

import numpy
import pytest

import waidrive.offset
import waidrive.trim
from waidrive.offset import (Corner, Dac, Fit, OffsetError, Part, Spread, code_of, drift, normal_within, population,
                             read_trim_run)
from waidrive.trim import COARSE_A, FINE_A, LOAD_OHM, TrimCode, TrimError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "runs"))

import model_dac  # noqa: E402
import population as record  # noqa: E402

CONDUCTANCE_S = 25e-6   # a share of exactly 0.2 in 10 kOhm


def measured_dac():
    weights = dict(Dac.nominal().weights_a)
    weights["c0"] = 1.30e-6
    return Dac(weights)


def fixed_corner(dac, sigma_units):
    return Corner(dac, Spread(0.0, sigma_units, 16), Spread(CONDUCTANCE_S, 0.0, 16), Spread(1.0, 0.0, 16))


# DAC

def test_one_coarse_step_each_sign():
    dac = measured_dac()
    assert dac.current(TrimCode(1, 1, 0)) == pytest.approx(1.30e-6, rel=1e-12)
    assert dac.current(TrimCode(-1, 1, 0)) == pytest.approx(-1.30e-6, rel=1e-12)
    assert dac.current(TrimCode(1, 0, 0)) == 0.0


def test_coarse_step_in_the_load_with_the_share():
    part = Part(Dac.nominal(), 0.0, CONDUCTANCE_S)
    assert part.share() == pytest.approx(0.2)
    assert part.reading(TrimCode(1, 1, 0)) == pytest.approx(1.25e-6 * LOAD_OHM * 0.8)
    assert part.reading(TrimCode(-1, 1, 0)) == pytest.approx(-1.25e-6 * LOAD_OHM * 0.8)


def test_missing_bit_gives_its_dnl():
    weights = dict(Dac.nominal().weights_a)
    weights["c1"] = 0.0
    dac = Dac(weights)
    dnl = dac.dnl()
    assert dnl["c1"] == pytest.approx(-50)
    assert dnl["c0"] == pytest.approx(0, abs=1e-9)
    assert dnl["f4"] == pytest.approx(0, abs=1e-9)
    assert dac.current(code_of(50)) == 0.0
    assert dac.current(code_of(49)) == pytest.approx(1.25e-6 + 24 * 50e-9)


def test_nominal_dac_has_no_dnl():
    dac = Dac.nominal()
    assert dac.coarse_a == pytest.approx(COARSE_A)
    assert dac.fine_a == pytest.approx(FINE_A)
    assert dac.full_scale_a == pytest.approx(20.3e-6)
    assert all(abs(value) < 1e-9 for value in dac.dnl().values())


def test_code_of_signed_steps():
    assert code_of(-60) == TrimCode(-1, 2, 10)
    assert code_of(406) == TrimCode(1, 15, 31)
    with pytest.raises(OffsetError):
        code_of(407)


# PROCEDURE ON THE MODEL

def test_procedure_is_that_of_the_macro():
    assert waidrive.offset.procedure is waidrive.trim


@pytest.mark.parametrize("offset_a, code, residual_a", [
    (3.01e-6, -60, 0.01e-6 * 0.8),             # -60.2 fine steps, nearest -60
    (-4.337e-6, 87, 0.013e-6 * 0.8),           # 86.74 fine steps, nearest 87
])
def test_procedure_finds_the_hand_code(offset_a, code, residual_a):
    result = Part(Dac.nominal(), offset_a, CONDUCTANCE_S).trim()
    assert result.code.value == code
    assert result.residual_a == pytest.approx(residual_a, abs=1e-12)
    assert result.offset_coarse * COARSE_A == pytest.approx(offset_a, rel=1e-9)


def test_pin_low_conductance_sets_the_residual():
    part = Part(Dac.nominal(), 3.01e-6, CONDUCTANCE_S, conductance_low_s=0.0)
    assert part.trim().residual_a == pytest.approx(0.01e-6)


def test_offset_beyond_full_scale_fails_the_trim():
    with pytest.raises(TrimError):
        Part(Dac.nominal(), 22e-6, CONDUCTANCE_S).trim()


# POPULATION

def test_population_gives_its_spread_back():
    parts = population(fixed_corner(Dac.nominal(), 2.0), count=4000, seed=3)
    sigma = parts.offset_units.std(ddof=1)
    assert abs(sigma - 2.0) < 3 * 2.0 / math.sqrt(2 * 4000)
    summary = parts.summary()
    # A linear DAC leaves a residual uniform up to half a fine step, 25 nA less the share
    assert summary["mean_na"] == pytest.approx(10.0, abs=0.5)
    assert summary["worst_na"] <= 20.0 + 1e-6
    assert summary["above_limit"] == 0.0
    assert summary["trimmed"] == 1.0


def test_population_counts_parts_out_of_range():
    parts = population(fixed_corner(Dac.nominal(), 16.24 / 2), count=2000, seed=4)
    expected = normal_within(Spread(0.0, 16.24 / 2, 16), 16.24)
    assert parts.within.mean() == pytest.approx(expected, abs=3 * math.sqrt(expected * (1 - expected) / 2000))
    assert 1 - parts.trimmed.mean() == pytest.approx(1 - parts.within.mean(), abs=0.01)
    assert sum(parts.failures.values()) == numpy.sum(~parts.trimmed)


def test_population_is_repeatable():
    corner = fixed_corner(measured_dac(), 3.0)
    first, second = population(corner, 200, seed=1), population(corner, 200, seed=1)
    assert numpy.array_equal(first.residual_a, second.residual_a)


def test_spread_and_its_interval():
    spread = Spread.of([1, 2, 3, 4, 5])
    assert spread.mean == 3 and spread.sigma == pytest.approx(math.sqrt(2.5))
    low, high = Spread(0.0, 1.0, 16).sigma_interval
    assert low == pytest.approx(0.739, abs=0.005)
    assert high == pytest.approx(1.548, abs=0.01)
    with pytest.raises(OffsetError):
        Spread.of([1.0, float("nan"), 2.0])


def test_fit_of_a_known_line():
    x = numpy.arange(-4.0, 5.0)
    scatter = numpy.where(numpy.arange(x.size) % 2, 0.5, -0.5)
    fit = Fit.of(x, 3.0 * x - 1.0 + scatter - scatter.mean())
    assert fit.slope == pytest.approx(3.0, abs=0.05)
    assert fit.intercept == pytest.approx(-1.0, abs=0.05)
    assert 0.4 < fit.rms < 0.6
    shifted = drift(Fit(3.0, -1.0, 0.0, 1.0, 16), [1.0, -2.0])
    assert list(shifted) == [2.0, -7.0]


# TRANSISTOR RUNS

def test_trim_run_of_the_bench():
    run = read_trim_run(CASES / "offset_trim_ok")
    step = (71.6854e-3 + 16.3059e-3) / 8
    assert run.offset_units == pytest.approx(-16.3059e-3 / step)
    assert run.coarse_step_v == pytest.approx(step)
    assert run.fine_step_v == pytest.approx((2.0368e-3 + 5.0214e-3) / 16)
    assert run.kept[0].value == 36
    assert run.residual_a == pytest.approx(-0.2026e-3 / LOAD_OHM)
    assert run.open_outputs == {0.0: pytest.approx(-8.8987e-3), 85.0: pytest.approx(10.1808e-3)}
    assert run.conductance_s(Dac.nominal()) == pytest.approx(1.25e-6 / step - 1e-4)


def test_model_replays_the_bench_sample():
    run = read_trim_run(CASES / "offset_trim_ok")
    part = Part(Dac.nominal(), run.offset_units * COARSE_A, run.conductance_s(Dac.nominal()))
    assert part.reading(TrimCode(1, 0, 0)) == pytest.approx(run.offset_v)
    assert part.reading(TrimCode(1, 8, 0)) == pytest.approx(run.at(1, 8))


@pytest.mark.parametrize("case, message", [
    ("offset_trim_garbled", "not a reading"),
    ("offset_trim_unfinished", "did not finish"),
    ("offset_trim_disagrees", "command.log 3.70"),
    ("offset_trim_absent", "no trim.log"),
])
def test_bad_trim_run_fails(case, message):
    with pytest.raises(OffsetError, match=message):
        read_trim_run(CASES / case)


@pytest.mark.parametrize("block, message", [
    ({"weights_a": {"c3": 10e-6}}, "no weight for c2"),
    ({"weights_a": {**Dac.nominal().weights_a, "f0": "50n"}}, "not a number"),
    ({"weights_a": {**Dac.nominal().weights_a, "c3": -10e-6}}, "times its nominal"),
    ({"weights_a": {**Dac.nominal().weights_a, "f1": float("inf")}}, "not finite"),
    ([], "not a block"),
])
def test_bad_dac_block_fails(block, message):
    with pytest.raises(OffsetError, match=message):
        Dac.from_block(block)


# DAC DECK

def bench_currents(source_scale=1.0, sink_scale=1.0):
    found = {"s0_zero": 0.0, "s1_zero": 0.0}
    for bit, weight in Dac.nominal().weights_a.items():
        found[f"s1_{bit}"] = source_scale * weight
        found[f"s0_{bit}"] = -sink_scale * weight
    found["s1_full"] = source_scale * 20.3e-6
    found["s0_full"] = -sink_scale * 20.3e-6
    return found


def test_dac_deck_steps_from_currents():
    steps = model_dac.steps(bench_currents(source_scale=1.1, sink_scale=0.9))
    assert steps["coarse_a"] == pytest.approx(COARSE_A)
    assert steps["fine_a"] == pytest.approx(FINE_A)
    assert steps["full_scale_a"] == pytest.approx(20.3e-6)
    assert steps["source_weights_a"]["c3"] == pytest.approx(1.1e-5)
    assert steps["sink_weights_a"]["c3"] == pytest.approx(0.9e-5)


def test_dac_deck_catches_a_swapped_sign():
    with pytest.raises(model_dac.DacError, match="coarse step"):
        model_dac.steps(bench_currents(source_scale=-1.0))


def test_dac_deck_needs_every_current():
    found = bench_currents()
    del found["s1_f2"]
    with pytest.raises(model_dac.DacError, match="s1_f2"):
        model_dac.steps(found)


@pytest.mark.parametrize("first, second", [(0.4, -1.2), (-1.2, 0.4)])
def test_dac_deck_prints_the_worst_dnl(first, second):
    result = model_dac.steps(bench_currents())
    result["dnl_fine"] = {**result["dnl_fine"], "c3": first, "f4": second}
    assert "dac_dnl_lsb = 1.2" in model_dac.printed(result)


def test_dac_deck_pins_follow_their_segment():
    lines = model_dac.deck(Path("/header.spice"), Path("/cells.spice"), ROOT)
    assert sum(line.endswith("trim_dac") for line in lines) == 2
    pulses = model_dac.pulses("c2")
    levels = pulses[4:-1].split()[1::2]
    # segments: zero, c3, c2, ..., full, each with its start and end point
    high = [index for index, level in enumerate(levels[1:]) if level == "{vdd}"]
    assert high == [4, 5, 20, 21]


# RECORD

def test_drift_table_is_signed_as_its_open_output():
    commit, tables = record.read_drift_table(CASES / "population_drift.md")
    assert commit == "68f1e07"
    assert tables[0][1] == (-148.98, -8.9, 20.1)
    assert tables[85][1][0] == pytest.approx(179.06)
    assert len(tables[85]) == 16


def test_drift_table_with_a_sample_missing_fails():
    with pytest.raises(SystemExit, match="15 samples"):
        record.read_drift_table(CASES / "population_drift_short.md")


def test_record_lists_every_missing_corner(tmp_path):
    run = tmp_path / "run"
    (run / "spec" / "model_dac" / "tt").mkdir(parents=True)
    (run / "spec" / "model_dac" / "tt" / "model.json").write_text('{"blocks": {"tc_stage": {}}}')
    table = tmp_path / "population.md"
    status = record.main(["--run", str(run), "--commit", "abc1234", "--trim-commit", "abc1234",
                          "--drift", str(CASES / "population_drift.md"), "--table", str(table),
                          "--images", str(tmp_path / "img"), "--command", "test"])
    assert status == 1
    text = table.read_text()
    assert "tt is missing: " in text and "has no trim_dac block" in text
    for corner in ("ss_hot", "ss_cold", "ff_cold", "ff_hot"):
        assert f"{corner} is missing: no " in text
    assert "Corners run: none." in text
    assert "transfer plot is not drawn" in text and "drift plot is not drawn" in text
    assert not (tmp_path / "img" / "trim_transfer.png").exists()
