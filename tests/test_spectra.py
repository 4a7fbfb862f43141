import importlib.util
import json
import math
from pathlib import Path

import numpy
import pytest

from waidrive.model import load_impedance
from waidrive.spectra import (BLOCKS, Output, Servo, Shares, SpectraError, corner_model, distance_pct, fit_noise,
                              fit_output, fit_servo, fit_white_flicker, interpolate, noise_blocks, read_shares,
                              read_sweeps, rss, sweep_index)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FREQUENCY = 0.8 * 10 ** (numpy.arange(71) / 10)    # ac dec 10 0.8 8meg
NOISE_FREQUENCY = 1e3 * 10 ** (numpy.arange(7) / 2)    # dec 2 1k 1meg


def output(g_s=1e-7, c_f=2e-12, servo=Servo(20e-6, 1e3, 40e3)):
    return Output(g_s, c_f, servo)


def sweeps(model=None, frequency=FREQUENCY):
    """Sweeps of an output that is exactly the model, as the bench would record them."""
    model = model or output()
    zout = model.zout(frequency)
    return {"frequency_hz": frequency, "loop_gain": 100 / (1 + 1j * frequency / 1e3), "zout_ohm": zout,
            "servo_s": model.servo.admittance(frequency), "gm_s": numpy.full(frequency.size, 1e-3 + 0j)}


def recorded(values):
    """Sweeps as model.json holds them."""
    record = {}
    for name, array in values.items():
        array = numpy.asarray(array)
        record[name] = ({"real": array.real.tolist(), "imag": array.imag.tolist()} if numpy.iscomplexobj(array)
                        else array.tolist())
    return json.loads(json.dumps(record))


# KNOWN ANSWERS

def test_pure_rc_gives_its_zout():
    # 1 MOhm in parallel with 1 pF at 159.155 kHz, where wRC is 1: Zout = R / (1 + j)
    rc = Output(1e-6, 1e-12, Servo(0.0, 1.0))
    frequency = 1 / (2 * math.pi * 1e-6)
    assert rc.zout(frequency) == pytest.approx(1e6 / (1 + 1j), rel=1e-12)
    assert abs(rc.zout(frequency)) == pytest.approx(707.107e3, rel=1e-6)


def test_servo_adds_its_conductance_at_dc():
    model = output(g_s=1e-7, c_f=0, servo=Servo(20e-6, 1e3))
    assert model.admittance(1e-3) == pytest.approx(20.1e-6, rel=1e-6)
    assert model.servo.admittance(1e3) == pytest.approx(20e-6 / (1 + 1j))


def test_noise_adds_in_power():
    assert rss(3, 4) == 5
    assert rss(3e-12, 4e-12) == pytest.approx(5e-12)


def test_sweep_holds_80_khz_and_8_mhz():
    assert FREQUENCY[50] == pytest.approx(80e3, rel=1e-12)
    assert sweep_index(FREQUENCY, 80e3) == 50
    assert sweep_index(FREQUENCY, 8e6) == 70
    assert sweep_index(NOISE_FREQUENCY, 100e3) == 4


def test_sweep_without_the_point_fails():
    with pytest.raises(SpectraError, match="no point at 100000 Hz"):
        sweep_index(FREQUENCY, 100e3)
    with pytest.raises(SpectraError, match="no point at 80000 Hz"):
        sweep_index(FREQUENCY * (1 + 1e-8), 80e3)


def test_interpolation_is_exact_on_a_power_law():
    values = 1e6 / (1j * FREQUENCY)
    assert interpolate(FREQUENCY, values, 500e3)[0] == pytest.approx(1e6 / (1j * 500e3), rel=1e-9)
    with pytest.raises(SpectraError, match="outside the sweep"):
        interpolate(FREQUENCY, values, 10e6)
    with pytest.raises(SpectraError, match="outside the sweep"):
        interpolate(FREQUENCY, values, 0.5)


def test_fit_returns_output_it_was_made_from():
    model = output()
    fitted = fit_output(read_sweeps(recorded(sweeps(model))))
    assert fitted.g_s == pytest.approx(model.g_s, rel=1e-6)
    assert fitted.c_f == pytest.approx(model.c_f, rel=1e-6)
    assert fitted.servo.gdc_s == pytest.approx(20e-6, rel=1e-6)
    assert fitted.servo.corner_hz == pytest.approx(1e3, rel=1e-6)
    assert fitted.servo.second_hz == pytest.approx(40e3, rel=1e-4)
    assert fitted.zout(500e3) == pytest.approx(model.zout(500e3), rel=1e-6)


def test_fit_of_one_pole_has_no_second():
    model = output(servo=Servo(18e-6, 1.1e3))
    fitted = fit_servo(FREQUENCY, model.servo.admittance(FREQUENCY))
    assert fitted.gdc_s == pytest.approx(18e-6, rel=1e-6)
    assert fitted.corner_hz == pytest.approx(1.1e3, rel=1e-6)
    assert fitted.second_hz > 1e9


def test_white_and_flicker_terms_of_a_synthetic_spectrum():
    white, flicker = 50e-12 ** 2, 50e-12 ** 2 * 20e3    # corner at 20 kHz
    density = numpy.sqrt(white + flicker / NOISE_FREQUENCY)
    fitted = fit_white_flicker(NOISE_FREQUENCY, density)
    assert fitted == pytest.approx((white, flicker, 1.0), rel=1e-9)


def test_flicker_exponent_of_a_steeper_spectrum():
    white, flicker = 2e-12 ** 2, 2e-12 ** 2 * 5e3 ** 1.5
    density = numpy.sqrt(white + flicker / NOISE_FREQUENCY ** 1.5)
    assert fit_white_flicker(NOISE_FREQUENCY, density) == pytest.approx((white, flicker, 1.5), rel=1e-9)


def test_white_spectrum_has_no_flicker():
    white, flicker, _ = fit_white_flicker(NOISE_FREQUENCY, numpy.full(NOISE_FREQUENCY.size, 5.8e-12))
    assert (white, flicker) == pytest.approx((5.8e-12 ** 2, 0), rel=1e-9, abs=1e-40)


@pytest.mark.parametrize("density, message", [
    ([1e-12, 1e-12], "three or more frequencies"),
    ([1e-12, 0.0, 1e-12], "positive at every frequency"),
    ([1e-12, math.nan, 1e-12], "positive at every frequency"),
])
def test_spectrum_that_cannot_be_fitted(density, message):
    with pytest.raises(SpectraError, match=message):
        fit_white_flicker(NOISE_FREQUENCY[:len(density)], density)


def test_model_density_is_the_load_share_of_the_blocks():
    model = output()
    frequency = NOISE_FREQUENCY
    shortcircuit = {"tc_stage": numpy.full(frequency.size, 30e-12), "waidrive_core": 40e-12 * numpy.sqrt(1e4 / frequency)}
    zout = model.zout(frequency)
    share = abs(zout / (zout + numpy.array([load_impedance(value) for value in frequency])))
    shares = Shares(frequency, numpy.sqrt(sum(values ** 2 for values in shortcircuit.values())) * share,
                    {block: values * share for block, values in shortcircuit.items()})
    noise = fit_noise(shares, zout, model)
    assert noise.terms["tc_stage"][:2] == pytest.approx((900e-24, 0), abs=1e-30)
    assert noise.terms["waidrive_core"] == pytest.approx((0, 1600e-24 * 1e4, 1.0), rel=1e-9, abs=1e-30)
    assert noise.block("tc_stage", 1e4) == pytest.approx(30e-12 * share[2], rel=1e-9)
    for index, value in enumerate(frequency):
        assert noise.density(value) == pytest.approx(shares.total[index], rel=1e-9)
    # 30 and 40 pA/rtHz add to 50 at 10 kHz, less the load's share
    assert noise.density(1e4) == pytest.approx(50e-12 * share[2], rel=1e-9)


# FAULTS THAT THE MODEL MUST SHOW

def test_doubled_or_negated_servo_gdc_is_caught():
    model = output(servo=Servo(20e-6, 1e3))
    doubled = output(servo=Servo(40e-6, 1e3))
    negated = output(servo=Servo(-20e-6, 1e3))
    assert doubled.admittance(1.0).real == pytest.approx(2 * model.admittance(1.0).real, rel=0.01)
    assert negated.admittance(1.0).real < 0
    assert distance_pct(doubled.zout(1.0), model.zout(1.0)) == pytest.approx(50, rel=0.01)
    assert distance_pct(negated.zout(1.0), model.zout(1.0)) == pytest.approx(200, rel=0.01)
    with pytest.raises(SpectraError, match="not a positive one"):
        fit_servo(FREQUENCY, negated.servo.admittance(FREQUENCY))


def test_doubled_or_negated_capacitance_is_caught():
    model = output(servo=Servo(20e-6, 1e3))
    doubled = output(c_f=4e-12, servo=Servo(20e-6, 1e3))
    negated = output(c_f=-2e-12, servo=Servo(20e-6, 1e3))
    assert distance_pct(doubled.zout(500e3), model.zout(500e3)) > 40
    assert distance_pct(negated.zout(500e3), model.zout(500e3)) > 150
    given = sweeps(model)
    given["zout_ohm"] = 1 / (1 / given["zout_ohm"] - 2j * 2 * math.pi * FREQUENCY * model.c_f)
    with pytest.raises(SpectraError, match="not capacitive"):
        fit_output(given)


def test_distance_of_unequal_values_in_both_orders():
    assert distance_pct(1.1, 1.0) == pytest.approx(10)
    assert distance_pct(1.0, 1.1) == pytest.approx(100 / 11)
    assert distance_pct(-1j, 1j) == pytest.approx(200)
    with pytest.raises(SpectraError, match="finite and nonzero"):
        distance_pct(1.0, 0.0)


# MISSING AND GARBLED SWEEPS

@pytest.mark.parametrize("name", ["frequency_hz", "loop_gain", "zout_ohm", "servo_s", "gm_s"])
def test_missing_sweep(name):
    record = recorded(sweeps())
    del record[name]
    with pytest.raises(SpectraError, match=f"no {name}"):
        read_sweeps(record)


@pytest.mark.parametrize("garble, message", [
    (lambda record: record["zout_ohm"]["real"].pop(), "real parts"),
    (lambda record: record["servo_s"].pop("imag"), "real and an imaginary part"),
    (lambda record: record["gm_s"].update(real=["x"] * len(record["gm_s"]["real"])), "not a list of numbers"),
    (lambda record: record["loop_gain"].update(real=[math.nan] * len(record["loop_gain"]["real"])), "finite"),
    (lambda record: record.update(frequency_hz=record["frequency_hz"][::-1]), "must rise"),
    (lambda record: record.update(frequency_hz=record["frequency_hz"][:-1]), "not the 70 of frequency_hz"),
    (lambda record: record.update(frequency_hz=[value * 1.01 for value in record["frequency_hz"]]), "80000 Hz"),
])
def test_garbled_sweep(garble, message):
    record = recorded(sweeps())
    garble(record)
    with pytest.raises(SpectraError, match=message):
        read_sweeps(record)


def test_sweeps_that_are_not_a_table():
    with pytest.raises(SpectraError, match="not a table"):
        read_sweeps([1, 2, 3])


# NOISE GENERATORS BY BLOCK

# Every generator's share as ngspice's noise analysis names it, the same at 10 kHz and 100 kHz
NOISE_PARTS = (
    ("inoise_spectrum", 1e-9),
    ("onoise_spectrum", 5.136156150274250e-11),
    ("onoise_n.xdut.xloops.xtc.xm1.nsg13_hv_pmos", 3e-11),
    ("onoise_n.xdut.xloops.xtc.xm1.nsg13_hv_pmos_flicker", 2e-11),
    ("onoise_n.xdut.xloops.xtc.xm1.nsg13_hv_pmos_idid", 2.2e-11),
    ("onoise_r.xdut.xloops.xtc.xrinp", 1e-11),
    ("onoise_r.xdut.xloops.xtc.xrinp_thermal", 1e-11),
    ("onoise_n.xdut.xloops.xcore.x0.nsg13_hv_nmos", 4e-11),
    ("onoise_n.xdut.xloops.xcore.x0.nsg13_hv_nmos_idid", 4e-11),
    ("onoise_n.xdut.xloops.xdacp.xsw1.nsg13_hv_nmos", 1e-12),
    ("onoise_n.xdut.xloops.xdacn.xsw1.nsg13_hv_nmos", 1e-12),
    ("onoise_n.xdut.xloops.xservo.xpairp.nsg13_hv_nmos", 2e-12),
    ("onoise_rsp", 4e-12),
    ("onoise_rsp_thermal", 4e-12),
    ("onoise_rsn", 4e-12),
    ("onoise_rbias", 1e-13),
)


def noise_parts():
    """The vectors that waidrive.post.read_raw_ascii gives for a noise analysis holding NOISE_PARTS."""
    return [("frequency", numpy.array([1e4, 1e5]))] + [(name, numpy.full(2, value)) for name, value in NOISE_PARTS]

def test_generators_by_block():
    vectors = noise_parts()
    shares = noise_blocks(vectors)
    at = shares.at(1e5)
    assert at["tc_stage"] == pytest.approx(math.sqrt(3e-11 ** 2 + 1e-11 ** 2))
    assert at["waidrive_core"] == pytest.approx(4e-11)
    assert at["trim_dac"] == pytest.approx(math.sqrt(2) * 1e-12)
    assert at["input"] == pytest.approx(math.sqrt(2) * 4e-12)
    assert at["references"] == pytest.approx(1e-13)
    assert at["dc_servo"] == pytest.approx(2e-12)
    assert at["bias"] == 0
    assert shares.total_at(1e5) == pytest.approx(rss(*at.values()))


def test_generator_outside_every_block_fails():
    vectors = noise_parts()
    vectors = [(name.replace("xservo", "xmystery"), values) for name, values in vectors]
    with pytest.raises(SpectraError, match="lies in no known block"):
        noise_blocks(vectors)


def test_blocks_that_miss_the_total_fail():
    vectors = noise_parts()
    vectors = [(name, values) for name, values in vectors if "xcore" not in name]
    with pytest.raises(SpectraError, match="not the total"):
        noise_blocks(vectors)


def test_noise_without_total_fails():
    vectors = [(name, values) for name, values in noise_parts()
               if name != "onoise_spectrum"]
    with pytest.raises(SpectraError, match="no onoise_spectrum"):
        noise_blocks(vectors)


# MODEL RECORDS

def model_record(model=None):
    """A model.json whose sweeps and noise shares come from a known output and known blocks."""
    model = model or output()
    shortcircuit = {block: numpy.zeros(NOISE_FREQUENCY.size) for block in BLOCKS}
    shortcircuit["tc_stage"] = numpy.sqrt(30e-12 ** 2 * (1 + 1e5 / NOISE_FREQUENCY))
    shortcircuit["input"] = numpy.full(NOISE_FREQUENCY.size, 5.8e-12)
    zout = model.zout(NOISE_FREQUENCY)
    share = abs(zout / (zout + numpy.array([load_impedance(value) for value in NOISE_FREQUENCY])))
    blocks = {block: (values * share).tolist() for block, values in shortcircuit.items()}
    total = numpy.sqrt(sum(numpy.asarray(values) ** 2 for values in blocks.values()))
    return {"corner": "tt", "sweeps": recorded(sweeps(model)),
            "noise": {"frequency_hz": NOISE_FREQUENCY.tolist(), "total_a": total.tolist(), "blocks_a": blocks}}


def test_corner_model_from_its_record():
    corner = corner_model(json.loads(json.dumps(model_record())))
    assert corner.output.c_f == pytest.approx(2e-12, rel=1e-6)
    assert corner.noise.density(1e5) == pytest.approx(corner.shares.total_at(1e5), rel=1e-6)
    assert corner.noise.density(1e5) == pytest.approx(rss(30e-12 * math.sqrt(2), 5.8e-12), rel=2e-3)


@pytest.mark.parametrize("name", ["sweeps", "noise"])
def test_record_written_before_the_spectra(name):
    record = model_record()
    del record[name]
    with pytest.raises(SpectraError, match=f"no {name}, so it was written before"):
        corner_model(record)


@pytest.mark.parametrize("garble, message", [
    (lambda noise: noise["blocks_a"].pop("dc_servo"), "must name the blocks"),
    (lambda noise: noise["blocks_a"]["tc_stage"].pop(), "tc_stage is not one density"),
    (lambda noise: noise.update(total_a=[value * 1.01 for value in noise["total_a"]]), "do not add up"),
    (lambda noise: noise.pop("total_a"), "no total_a"),
    (lambda noise: noise.update(frequency_hz=noise["frequency_hz"][::-1]), "three or more, rising"),
])
def test_garbled_noise_shares(garble, message):
    record = model_record()
    garble(record["noise"])
    with pytest.raises(SpectraError, match=message):
        read_shares(record["noise"])


# RECORD OF A RUN

RECORD_SPEC = importlib.util.spec_from_file_location("spectra_record", ROOT / "runs" / "spectra.py")
record_script = importlib.util.module_from_spec(RECORD_SPEC)
RECORD_SPEC.loader.exec_module(record_script)


def run_folder(tmp_path, corners=("tt",)):
    for corner in corners:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model.json").write_text(json.dumps(model_record()))
    return tmp_path


def test_record_lists_missing_corners_with_their_cause(tmp_path):
    run = run_folder(tmp_path)
    failed = tmp_path / "spec" / "model" / "ss_hot"
    failed.mkdir()
    (failed / "command.log").write_text("model: corner ss_hot: an operating point fell back to a transient\n")
    assert not isinstance(record_script.load_corner(run, "tt"), str)
    assert "fell back to a transient" in record_script.load_corner(run, "ss_hot")
    assert "did not run at ff_hot" in record_script.load_corner(run, "ff_hot")


def test_record_refuses_a_record_without_sweeps(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps({"corner": "tt", "blocks": {}}))
    assert "written before the spectra" in record_script.load_corner(tmp_path, "tt")
    (folder / "model.json").write_text("{")
    assert "is not JSON" in record_script.load_corner(tmp_path, "tt")


def test_record_reads_ci_rows_and_refuses_garbled_ones(tmp_path):
    (tmp_path / "spec").mkdir()
    values = tmp_path / "spec" / "values.csv"
    values.write_text((CASES / "spectra_values.csv").read_text())
    found, problem = record_script.ci_values(tmp_path)
    assert problem is None
    assert found["noise", "tt"] == pytest.approx(52.353702128)
    assert found["servo_gdc", "ss_hot"] == pytest.approx(18.162746472)
    assert ("zout", "ss_hot") not in found
    values.write_text(values.read_text().replace("569.52698235", "lots"))
    with pytest.raises(record_script.RecordError, match="row zout at tt is not a number"):
        record_script.ci_values(tmp_path)
    assert record_script.ci_values(tmp_path / "none")[1].endswith("values.csv is missing")


def test_record_writes_table_and_plots_and_fails_on_a_missing_corner(tmp_path):
    run = run_folder(tmp_path / "run", ("tt", "ff_hot"))
    table = tmp_path / "spectra.md"
    status = record_script.main(["--run", str(run), "--commit", "abc1234", "--table", str(table),
                                 "--images", str(tmp_path / "img")])
    assert status == 1
    text = table.read_text()
    assert "on commit abc1234" in text
    assert "- ss_cold: the model bench did not run at ss_cold" in text
    expected = corner_model(model_record()).noise.density(1e5) * 1e12
    assert f"| tt | {expected:.4g} | {expected:.4g} | missing |" in text
    assert "- CI rows noise, zout and servo_gdc: " in text and "values.csv is missing" in text
    assert (tmp_path / "img" / "zout.png").stat().st_size > 1000
    assert (tmp_path / "img" / "noise.png").stat().st_size > 1000


# BENCH MEASUREMENT

BENCH_SPEC = importlib.util.spec_from_file_location("model_bench_spectra", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(BENCH_SPEC)
BENCH_SPEC.loader.exec_module(bench)


class Sweep:
    """Vectors of a made-up ac sweep, as the bench reads them from ngspice."""

    def __init__(self, frequency=FREQUENCY, servo_s=20e-6, zout_ohm=50e3):
        ones = numpy.ones(frequency.size, dtype=complex)
        self.vectors = {
            "frequency": frequency + 0j,
            "v.xratio.voutp#branch": 11 * ones, "v.xratio.vm5#branch": ones,
            "v.xratio.voutn#branch": -11 * ones, "v.xratio.vm6#branch": -ones,
            "vrinn#branch": 0.5 / 5.5e3 * ones, "vrinp#branch": -0.5 / 5.5e3 * ones,
            "rinp": 0.5 * ones, "rinn": -0.5 * ones,
            "xtian_v.vf_load": 0.5 * ones, "v.xtian_v.vprobe#branch": 0 * ones,
            "xtian_i.vf_load": 0 * ones, "v.xtian_i.vprobe#branch": -0.5 * ones,
            "xzout.outp": zout_ohm / 2 * ones, "xzout.outn": -zout_ohm / 2 * ones,
            # 0.5 V a side at the servo's inputs; VOUTP carries the current out of the macro
            "xservo.servo_p": 0.5 * ones, "xservo.servo_n": -0.5 * ones,
            "v.xservo.voutp#branch": -servo_s * ones, "v.xservo.voutn#branch": servo_s * ones,
            "xgm.lp": ones, "xgm.ln": -ones, "xgm.vinp": 0.5 * ones, "xgm.vinn": -0.5 * ones,
        }

    def vector(self, name):
        return self.vectors[name]


def test_bench_reads_the_servo_admittance_with_its_sign():
    results, gm, sweeps = bench.measure(Sweep())
    assert sweeps["servo_s"] == pytest.approx(numpy.full(FREQUENCY.size, 20e-6))
    assert sweeps["zout_ohm"] == pytest.approx(numpy.full(FREQUENCY.size, 50e3))
    assert results["out_stage"]["k_p"] == pytest.approx(11)
    assert results["tc_stage"]["rin_ohm"] == pytest.approx(11e3)
    assert gm == pytest.approx(1e-3)
    assert sweeps["frequency_hz"][50] == pytest.approx(80e3)
    _, _, negative = bench.measure(Sweep(servo_s=-20e-6))
    assert negative["servo_s"] == pytest.approx(numpy.full(FREQUENCY.size, -20e-6))


def test_bench_sweep_without_80_khz_fails():
    with pytest.raises(bench.BenchError, match="no point at 80000 Hz"):
        bench.measure(Sweep(frequency=FREQUENCY * 1.01))


def test_bench_vector_of_another_length_fails():
    sweep = Sweep()
    sweep.vectors["xzout.outn"] = sweep.vectors["xzout.outn"][:-1]
    with pytest.raises(bench.BenchError, match="xzout.outn has 70 points, not the sweep's 71"):
        bench.measure(sweep)


def test_bench_refuses_a_garbled_vector():
    sweep = Sweep()
    sweep.vectors["v.xservo.voutp#branch"] = sweep.vectors["v.xservo.voutp#branch"] * math.nan
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.measure(sweep)


def test_bench_decks_wire_the_servo_copies():
    lines = bench.deck(Path("/header.spice"), Path("/cells.spice"), ROOT)
    servo = lines[lines.index(".subckt model_servo vdd"):lines.index(".ends model_servo")]
    assert "VSERVOP servo_p outp dc 0 ac 0.5" in servo and "VSERVON servo_n outn dc 0 ac 0.5 180" in servo
    assert "CHELDP heldp 0 1" in servo and not any(line.startswith("ITP") for line in servo)
    zout = lines[lines.index(".subckt model_zout vdd"):lines.index(".ends model_zout")]
    assert "VSERVOP outp servo_p 0" in zout and "VF vf_drv vf_load 0" in zout
    noise = bench.noise_deck(Path("/header.spice"), Path("/cells.spice"), ROOT)
    assert "RL lp lm 2000 noisy=0" in noise and "HSENSE isense 0 VSENSE 1" in noise
    assert bench.SWEEP == "ac dec 10 0.8 8meg" and bench.NOISE_SWEEP.startswith("noise v(isense) vsp dec 2 1k 1meg")


def test_bench_figures_of_a_known_output():
    model = output()
    fitted, figures = bench.output_figures(read_sweeps(recorded(sweeps(model))))
    assert figures["servo_gdc_model_us"] == pytest.approx(20.1, rel=1e-4)
    assert figures["servo_gdc_transistors_us"] == pytest.approx(20.1, rel=1e-4)
    assert figures["servo_own_gdc_us"] == pytest.approx(20, rel=1e-6)
    assert figures["zout_model_kohm"] == pytest.approx(abs(model.zout(500e3)) / 1e3, rel=1e-6)
    assert figures["zout_error_pct"] < 0.1
    record = model_record(model)
    noise = bench.noise_figures(read_shares(record["noise"]), read_sweeps(record["sweeps"]), fitted)
    assert noise["noise_model_pa"] == pytest.approx(noise["noise_transistors_pa"], rel=1e-3)
    assert noise["noise_error_pct"] < 0.1
    assert noise["noise_input_pa"] == pytest.approx(5.8 * abs(model.zout(1e5) / (model.zout(1e5) + load_impedance(1e5))))


def test_record_of_a_run_without_model_records(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("gm_error_pct = 0.122886\nzout_kohm = 822.215\n")
    table = tmp_path / "spectra.md"
    status = record_script.main(["--run", str(tmp_path / "run"), "--commit", "abc1234", "--table", str(table),
                                 "--images", str(tmp_path / "img")])
    assert status == 1
    assert "- tt: spec/model/tt/model.json is missing, though the bench printed its figures" in table.read_text()
    assert "- ff_hot: the model bench did not run at ff_hot" in table.read_text()
    assert (tmp_path / "img" / "noise.png").is_file() and (tmp_path / "img" / "zout.png").is_file()
