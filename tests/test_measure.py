import math
import subprocess

import numpy
import pytest

from waidrive.measure import (MeasureError, dc_shift, last_periods, mean, peak_to_peak, phase_floor,
                              phase_margin, settling_time, thd_pct, tian_loop_gain)

FREQUENCY = 80e3
PERIOD = 1 / FREQUENCY


def uneven_time(periods, points_per_period=500, seed=3):
    # ngspice steps are uneven, so the tests use a jittered grid
    rng = numpy.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, periods * points_per_period)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time * periods * PERIOD / time[-1]


def wave(time, harmonics, offset=0.0):
    value = numpy.full_like(time, offset)
    for order, amplitude, phase in harmonics:
        value += amplitude * numpy.sin(2 * numpy.pi * order * FREQUENCY * time + phase)
    return value


# THD

def test_thd_known_harmonics():
    time = uneven_time(6)
    value = wave(time, [(1, 0.5e-3, 0.3), (2, 5e-6, 1.1), (3, 2.5e-6, -0.4)], offset=1e-4)
    assert thd_pct(time, value, FREQUENCY, 4) == pytest.approx(math.hypot(1.0, 0.5), rel=2e-3)


def test_thd_counts_harmonic_ten_and_not_eleven():
    time = uneven_time(6, 2000)
    value = wave(time, [(1, 1.0, 0.0), (10, 3e-3, 0.2), (11, 0.05, 0.0)])
    assert thd_pct(time, value, FREQUENCY, 4) == pytest.approx(0.3, rel=5e-3)


def test_thd_uses_last_periods_only():
    time = uneven_time(6)
    early = time < 2 * PERIOD
    value = numpy.where(early, wave(time, [(1, 1.0, 0.0), (3, 0.1, 0.0)]), wave(time, [(1, 1.0, 0.0), (3, 2e-3, 0.0)]))
    assert thd_pct(time, value, FREQUENCY, 4) == pytest.approx(0.2, rel=2e-3)


def test_thd_window_shorter_than_periods_fails():
    time = uneven_time(3)
    with pytest.raises(MeasureError, match="shorter"):
        thd_pct(time, wave(time, [(1, 1.0, 0.0)]), FREQUENCY, 4)


def test_thd_too_few_points_fails():
    time = uneven_time(6, 20)
    with pytest.raises(MeasureError, match="too few"):
        thd_pct(time, wave(time, [(1, 1.0, 0.0)]), FREQUENCY, 4)


def test_thd_zero_fundamental_fails():
    time = uneven_time(6)
    with pytest.raises(MeasureError, match="fundamental"):
        thd_pct(time, numpy.full_like(time, 0.7), FREQUENCY, 4)
    with pytest.raises(MeasureError, match="fundamental"):
        thd_pct(time, numpy.zeros_like(time), FREQUENCY, 4)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_thd_non_finite_fails(bad):
    time = uneven_time(6)
    value = wave(time, [(1, 1.0, 0.0)])
    value[-40] = bad
    with pytest.raises(MeasureError, match="non-finite"):
        thd_pct(time, value, FREQUENCY, 4)


def test_thd_garbled_input_fails():
    time = uneven_time(6)
    value = list(wave(time, [(1, 1.0, 0.0)]))
    value[5] = "garbled"
    with pytest.raises(MeasureError):
        thd_pct(time, value, FREQUENCY, 4)
    with pytest.raises(MeasureError):
        thd_pct(time[::-1], wave(time, [(1, 1.0, 0.0)]), FREQUENCY, 4)
    with pytest.raises(MeasureError):
        thd_pct(time[:-1], wave(time, [(1, 1.0, 0.0)]), FREQUENCY, 4)


def test_last_periods_window():
    time = uneven_time(6)
    start, stop = last_periods(time, FREQUENCY, 4)
    assert stop == pytest.approx(6 * PERIOD)
    assert start == pytest.approx(2 * PERIOD)


# PEAK TO PEAK, MEAN, DC SHIFT

def test_peak_to_peak_of_offset_sine():
    time = uneven_time(6)
    value = wave(time, [(1, 0.5e-3, 0.7)], offset=0.3e-3)
    assert peak_to_peak(time, value, 2 * PERIOD, 6 * PERIOD) == pytest.approx(1.0e-3, rel=1e-4)


def test_peak_to_peak_sees_only_window():
    time = uneven_time(6)
    value = wave(time, [(1, 1.0, 0.0)])
    value[time < PERIOD] *= 3
    assert peak_to_peak(time, value, 2 * PERIOD, 6 * PERIOD) == pytest.approx(2.0, rel=1e-4)


def test_mean_is_time_weighted():
    # Crowded samples in the positive half would bias a plain average of samples
    dense = numpy.linspace(0, PERIOD / 2, 2001)
    sparse = numpy.linspace(PERIOD / 2, PERIOD, 101)[1:]
    one = numpy.concatenate((dense, sparse))
    time = numpy.concatenate([one + k * PERIOD for k in range(4)])
    time = numpy.unique(time)
    value = wave(time, [(1, 1.0, 0.0)], offset=0.2)
    assert numpy.mean(value) > 0.4
    assert mean(time, value, 0.0, 4 * PERIOD) == pytest.approx(0.2, abs=2e-4)


@pytest.mark.parametrize("shift", [0.012, -0.012])
def test_dc_shift_sign(shift):
    time = uneven_time(6)
    value = wave(time, [(1, 0.7, 0.0)], offset=1.3 + shift)
    assert dc_shift(time, value, 1.3, 2 * PERIOD, 6 * PERIOD) == pytest.approx(shift, abs=1e-5)


def test_window_outside_data_fails():
    time = uneven_time(6)
    value = wave(time, [(1, 1.0, 0.0)])
    with pytest.raises(MeasureError):
        mean(time, value, 2 * PERIOD, 7 * PERIOD)
    with pytest.raises(MeasureError):
        peak_to_peak(time, value, 3 * PERIOD, 2 * PERIOD)
    with pytest.raises(MeasureError):
        dc_shift(time, value, math.nan, 2 * PERIOD, 6 * PERIOD)


# SETTLING

def decay(time, start=100e-6, amplitude=-0.1, tau=10e-6, ring=0.0):
    # leaves the 10 mV band for the last time at start + tau ln(10) = 123.026 us, or earlier when
    # a ring at 250 kHz modulates it
    envelope = amplitude * numpy.exp(-(time - start) / tau)
    value = envelope * ((1 - ring) + ring * numpy.cos(2 * numpy.pi * 250e3 * (time - start)))
    return numpy.where(time < start, 0.5 * numpy.sin(2 * numpy.pi * 80e3 * time), value)


def test_settling_time_of_decay():
    time = numpy.linspace(0, 200e-6, 200001)
    result = settling_time(time, decay(time), 100e-6, 10e-3)
    assert result.settled
    assert result.time == pytest.approx(10e-6 * math.log(10), rel=1e-3)


def test_settling_time_of_ringing_decay():
    time = numpy.linspace(0, 200e-6, 200001)
    result = settling_time(time, decay(time, ring=1.0), 100e-6, 10e-3)
    assert 20e-6 < result.time < 10e-6 * math.log(10)


def test_settling_time_already_settled_is_zero():
    time = numpy.linspace(0, 200e-6, 2001)
    assert settling_time(time, numpy.full_like(time, 5e-3), 100e-6, 10e-3).time == 0.0


def test_settling_time_unsettled_is_whole_window():
    time = numpy.linspace(0, 200e-6, 2001)
    result = settling_time(time, 0.05 * numpy.cos(2 * numpy.pi * 250e3 * time), 100e-6, 10e-3)
    assert not result.settled
    assert result.time == pytest.approx(100e-6)


def test_settling_time_bad_input_fails():
    time = numpy.linspace(0, 200e-6, 2001)
    with pytest.raises(MeasureError):
        settling_time(time, decay(time), 300e-6, 10e-3)
    with pytest.raises(MeasureError):
        settling_time(time, decay(time), 100e-6, -1.0)
    with pytest.raises(MeasureError):
        settling_time(time, decay(time)[:-1], 100e-6, 10e-3)


# PHASE MARGIN

def sweep(points_per_decade=20, start=1.0, stop=1e9):
    decades = math.log10(stop / start)
    return numpy.logspace(math.log10(start), math.log10(stop), int(decades * points_per_decade) + 1)


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_crossover(gain, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


def test_phase_margin_two_poles():
    frequency = sweep()
    gain = lambda f: two_pole(f, 1000.0, 1e3, 2e6)
    crossover = exact_crossover(gain, 1e3, 1e9)
    expected = 180 + math.degrees(numpy.angle(gain(crossover)))
    result = phase_margin(frequency, gain(frequency))
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-2)
    assert result.margin_deg == pytest.approx(expected, abs=0.3)
    assert 40 < result.margin_deg < 70
    assert len(result.crossings) == 1


def test_phase_margin_integrator():
    frequency = sweep(start=10.0)
    gain = lambda f: 1e6 / (1j * f) / (1 + 1j * f / 3e6)
    crossover = exact_crossover(gain, 10.0, 1e9)
    result = phase_margin(frequency, gain(frequency))
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-2)
    assert result.margin_deg == pytest.approx(90 - math.degrees(math.atan(crossover / 3e6)), abs=0.3)


def test_phase_margin_unwraps_past_180():
    # three poles take the phase past -180 before crossover, so the margin is negative
    frequency = sweep()
    s = 1j * frequency
    gain = 1e4 / (1 + s / 1e3) / (1 + s / 1e4) / (1 + s / 2e4)
    result = phase_margin(frequency, gain)
    assert result.margin_deg < -20


def test_phase_margin_swapped_sign_fails():
    frequency = sweep()
    with pytest.raises(MeasureError, match="negative feedback"):
        phase_margin(frequency, -two_pole(frequency, 1000.0, 1e3, 2e6))


def test_phase_margin_no_crossing_fails():
    frequency = sweep()
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 2e6))


def shaped_gain(frequency, corners, phases):
    # magnitude in dB and phase in degrees, both piecewise linear in log frequency
    log_f = numpy.log10(frequency)
    magnitude_db = numpy.interp(log_f, [c[0] for c in corners], [c[1] for c in corners])
    phase = numpy.interp(log_f, [p[0] for p in phases], [p[1] for p in phases])
    return 10 ** (magnitude_db / 20) * numpy.exp(1j * numpy.radians(phase))


@pytest.mark.parametrize("phases, worst_hz, worst_deg", [
    ([(0, -10), (3, -150), (5, -120), (7, -100), (9, -100)], 1e3, 30.0),
    ([(0, -10), (3, -120), (5, -110), (7, -150), (9, -150)], 1e7, 30.0),
])
def test_phase_margin_reports_worst_crossing(phases, worst_hz, worst_deg):
    # 0 dB is crossed at 1 kHz (down), 100 kHz (up) and 10 MHz (down)
    frequency = sweep()
    gain = shaped_gain(frequency, [(0, 40), (3, 0), (4, -10), (5, 0), (6, 10), (7, 0), (9, -40)], phases)
    result = phase_margin(frequency, gain)
    assert len(result.crossings) == 3
    assert result.crossover_hz == pytest.approx(worst_hz, rel=1e-6)
    assert result.margin_deg == pytest.approx(worst_deg, abs=1e-6)


# PHASE FLOOR

def lag_lead_loop(frequency, ratio=10, dc_gain=1e4, pole=1e3):
    # two poles at 1 kHz and a zero at 10 kHz: the phase dips to -130.83 degrees at 4.873 kHz,
    # where d(phase)/df = 0 gives x^2 = 23.75 for x = f/pole, and recovers to -90 at the crossover.
    # With the zero at 5 kHz the dip is -113.28 degrees at x^2 = 15.
    s = 1j * frequency
    return dc_gain * (1 + s / (ratio * pole)) / (1 + s / pole) ** 2


def test_phase_floor_of_lag_lead_loop():
    frequency = sweep(points_per_decade=200)
    gain = lag_lead_loop(frequency)
    floor = phase_floor(frequency, gain)
    assert floor.margin_deg == pytest.approx(180 - 130.83, abs=0.05)
    assert floor.frequency_hz == pytest.approx(4873, rel=0.02)
    assert phase_margin(frequency, gain).margin_deg == pytest.approx(89.5, abs=0.3)


def test_phase_floor_ignores_the_dip_once_below_unity():
    # a dip past -180 degrees at 150 kHz, where the gain is far below one, is no floor of the loop
    frequency = sweep(points_per_decade=200)
    s = 1j * frequency
    gain = 100 / (1 + s / 10.0) * (1 + s / 5e5) / (1 + s / 5e4) ** 2
    margin = phase_margin(frequency, gain)
    floor = phase_floor(frequency, gain)
    assert margin.crossover_hz < 1e4
    assert floor.margin_deg == pytest.approx(margin.margin_deg, abs=1e-9)


def test_phase_floor_never_above_margin():
    frequency = sweep()
    gain = two_pole(frequency, 1000.0, 1e3, 2e6)
    assert phase_floor(frequency, gain).margin_deg <= phase_margin(frequency, gain).margin_deg


def test_phase_floor_swapped_sign_fails():
    frequency = sweep()
    with pytest.raises(MeasureError, match="negative feedback"):
        phase_floor(frequency, -lag_lead_loop(frequency))


def test_phase_margin_bad_input_fails():
    frequency = sweep()
    gain = two_pole(frequency, 1000.0, 1e3, 2e6)
    bad = gain.copy()
    bad[3] = complex(math.nan, 0)
    with pytest.raises(MeasureError):
        phase_margin(frequency, bad)
    with pytest.raises(MeasureError):
        phase_margin(frequency[::-1], gain)
    with pytest.raises(MeasureError):
        phase_margin(frequency[:-1], gain)
    with pytest.raises(MeasureError):
        phase_margin(frequency, ["garbled"] * frequency.size)


# TIAN PROBE

def nodal_loop(seed, driver_side_x=True, node="plus"):
    """A random RC network with one VCCS, broken at the wire x-y.

    Returns the exact return ratio of the VCCS and the four probe vectors.
    """
    rng = numpy.random.default_rng(seed)
    omega = 2 * numpy.pi * rng.uniform(1e5, 1e7)
    size = 7   # x, y, five inner nodes
    matrix = numpy.zeros((size, size), complex)

    def add(a, b, admittance):
        matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    x, y = (0, 1) if driver_side_x else (1, 0)
    for index in range(size):
        add(index, None, rng.uniform(1e-5, 1e-4) + 1j * omega * rng.uniform(1e-13, 1e-11))
    for a, b in [(x, 2), (2, 3), (y, 4), (4, 5), (5, 6)]:
        add(a, b, rng.uniform(1e-5, 1e-3) + 1j * omega * rng.uniform(0, 1e-12))
    gm, control, output = rng.uniform(1e-3, 1e-2), 6, 3

    # exact return ratio with the wire closed
    merged = numpy.delete(numpy.delete(matrix, 1, 0), 1, 1)
    merged[0, 0] = matrix[0, 0] + matrix[1, 1] + matrix[0, 1] + matrix[1, 0]
    merged[0, 1:] = matrix[0, 2:] + matrix[1, 2:]
    merged[1:, 0] = matrix[2:, 0] + matrix[2:, 1]
    drive = numpy.zeros(size - 1, complex)
    drive[output - 1] = -gm
    return_ratio = -numpy.linalg.solve(merged, drive)[control - 1]

    # probe Vprobe 0 1 and Iprobe into node 0 or 1, as ngspice stamps them
    matrix[output, control] += gm
    system = numpy.zeros((size + 1, size + 1), complex)
    system[:size, :size] = matrix
    system[0, size] = system[size, 0] = 1
    system[1, size] = system[size, 1] = -1
    driven = 0 if node == "plus" else 1
    voltage_run = numpy.linalg.solve(system, numpy.eye(size + 1)[size])
    current_run = numpy.linalg.solve(system, numpy.eye(size + 1)[driven])
    return return_ratio, (voltage_run[driven], voltage_run[size], current_run[driven], current_run[size])


@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("driver_side_x", [True, False])
@pytest.mark.parametrize("node", ["plus", "minus"])
def test_tian_matches_return_ratio(seed, driver_side_x, node):
    return_ratio, probe = nodal_loop(seed, driver_side_x, node)
    assert tian_loop_gain(*probe, node=node) == pytest.approx(return_ratio, rel=1e-9)


def test_tian_node_matters():
    return_ratio, probe = nodal_loop(1, True, "minus")
    assert tian_loop_gain(*probe, node="plus") != pytest.approx(return_ratio, rel=1e-3)
    with pytest.raises(MeasureError):
        tian_loop_gain(*probe, node="middle")


def test_tian_single_pole_loop():
    # gm into Rout, Rin at the break: T = gm / (Gout + Gin), positive at dc
    gm, g_out, g_in = 2e-3, 1e-5, 3e-5
    total = g_out + g_in + gm
    a = (g_in + gm) / total + 0j      # v(x) with 1 V across the probe
    b = -g_in * g_out / total + 0j    # wire current from x to y
    c = 1 / total + 0j                # v(x) with 1 A into x
    d = g_in / total + 0j
    assert tian_loop_gain(a, b, c, d) == pytest.approx(gm / (g_out + g_in))


def test_tian_bad_input_fails():
    good = numpy.ones(5, complex)
    bad = good.copy()
    bad[2] = complex(math.inf, 0)
    with pytest.raises(MeasureError):
        tian_loop_gain(good, bad, good, good)
    with pytest.raises(MeasureError):
        tian_loop_gain(good, good, good, good[:-1])
    with pytest.raises(MeasureError):
        tian_loop_gain(good, good, "garbled", good)


# POST-PROCESSING ENTRY

from waidrive.post import DataError, main, read_wrdata  # noqa: E402


def write_wrdata(path, scale, vectors, names=None, single_scale=False):
    """Columns as ngspice 45 writes them: a scale before each vector unless single_scale."""
    columns, header = [], []
    for index, values in enumerate(vectors):
        if index == 0 or not single_scale:
            columns.append(numpy.asarray(scale, dtype=float))
            header.append("time" if not numpy.iscomplexobj(vectors[0]) else "frequency")
        if numpy.iscomplexobj(values):
            columns += [values.real, values.imag]
            header += [names[index]] * 2 if names else []
        else:
            columns.append(values)
            header += [names[index]] if names else []
    lines = [" ".join(f"{name:<15}" for name in header)] if names else []
    lines += [" ".join(f"{value: .8e}" for value in row) for row in numpy.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def run_post(capsys, *argv):
    status = main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_post_thd(tmp_path, capsys):
    time = uneven_time(6)
    outp = wave(time, [(1, 0.25, 0.0), (2, 2.5e-3, 0.0), (3, 1.25e-3, 0.0)], offset=1.3)
    outn = wave(time, [(1, -0.25, 0.0)], offset=1.3)
    write_wrdata(tmp_path / "thd.txt", time, [outp, outn], names=["v(outp)", "v(outn)"])
    status, out, _ = run_post(capsys, "thd", tmp_path / "thd.txt", "--frequency", FREQUENCY, "--signal", "v(outp)",
                              "--minus", "v(outn)")
    assert status == 0
    name, value = out.strip().split(" = ")
    assert name == "thd_pct"
    assert float(value) == pytest.approx(100 * math.hypot(2.5e-3, 1.25e-3) / 0.5, rel=2e-3)


def test_post_peak_to_peak_and_dc_shift(tmp_path, capsys, monkeypatch):
    time = uneven_time(6)
    outp = wave(time, [(1, 0.5, 0.0)], offset=1.31)
    outn = numpy.full_like(time, 0.3)
    write_wrdata(tmp_path / "function.txt", time, [outp, outn], single_scale=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, _ = run_post(capsys, "pp", "function.txt", "--frequency", FREQUENCY, "--minus", "2",
                              "--gain", 1 / 2000, "--scale", 1e3, "--name", "iout_pp_ma")
    assert status == 0 and out == "iout_pp_ma = 0.5\n"
    status, out, _ = run_post(capsys, "dc", "function.txt", "--frequency", FREQUENCY, "--minus", "2",
                              "--operating-point", 1.0, "--scale", 1e3)
    assert status == 0
    assert float(out.split(" = ")[1]) == pytest.approx(10.0, abs=0.01)


def two_pole_sweep(pole2):
    frequency = sweep(10)
    return frequency, two_pole(frequency, 1000.0, 1e3, pole2)


@pytest.mark.parametrize("poles, worst", [((4e6, 1e6), "b"), ((1e6, 4e6), "a")])
def test_post_pm_reports_worst_file(tmp_path, capsys, poles, worst):
    for label, pole in zip("ab", poles):
        frequency, gain = two_pole_sweep(pole)
        write_wrdata(tmp_path / f"{label}.txt", frequency, [gain], names=["lg"])
    status, out, _ = run_post(capsys, "pm", tmp_path / "a.txt", tmp_path / "b.txt", "--labels", "a,b")
    assert status == 0
    values = dict(line.split(" = ") for line in out.strip().split("\n"))
    assert float(values["pm_deg"]) == float(values[f"pm_deg_{worst}"])
    assert float(values["pm_deg"]) == min(float(values["pm_deg_a"]), float(values["pm_deg_b"]))
    assert float(values["ugf_mhz"]) == float(values[f"ugf_mhz_{worst}"])


@pytest.mark.parametrize("ratios, worst", [((10, 5), "a"), ((5, 10), "b")])
def test_post_pm_reports_lowest_floor(tmp_path, capsys, ratios, worst):
    for label, ratio in zip("ab", ratios):
        frequency = sweep(40)
        write_wrdata(tmp_path / f"{label}.txt", frequency, [lag_lead_loop(frequency, ratio)], names=["lg"])
    status, out, _ = run_post(capsys, "pm", tmp_path / "a.txt", tmp_path / "b.txt", "--labels", "a,b")
    assert status == 0
    values = {name: float(value) for name, value in (line.split(" = ") for line in out.strip().split("\n"))}
    assert values["pm_floor_deg"] == values[f"pm_floor_deg_{worst}"]
    assert values["pm_floor_deg"] == min(values["pm_floor_deg_a"], values["pm_floor_deg_b"])
    assert values["pm_floor_deg"] < values["pm_deg"]
    assert values["floor_khz"] == values[f"floor_khz_{worst}"]
    assert values["pm_floor_deg"] == pytest.approx(49.17, abs=0.1)


@pytest.mark.parametrize("slow", ["deviation_p", "deviation_n"])
def test_post_settle_reports_slower_output(tmp_path, capsys, slow):
    time = numpy.linspace(0, 200e-6, 40001)
    fast = decay(time, tau=2e-6)
    late = decay(time, tau=10e-6) + numpy.where(time > 160e-6, 2e-3 * numpy.sin(2 * numpy.pi * 250e3 * time), 0)
    vectors = [late, fast] if slow == "deviation_p" else [fast, late]
    write_wrdata(tmp_path / "recovery.txt", time, vectors, names=["deviation_p", "deviation_n"])
    status, out, _ = run_post(capsys, "settle", tmp_path / "recovery.txt", "--start", 100e-6, "--band", 10e-3,
                              "--tail", 20e-6)
    assert status == 0
    values = {name: float(value) for name, value in (line.split(" = ") for line in out.strip().split("\n"))}
    assert values["recovery_us"] == pytest.approx(10 * math.log(10), abs=0.01)
    assert values["tail_pp_mv"] == pytest.approx(4.0, rel=0.02)


def test_post_settle_needs_its_options(tmp_path, capsys):
    time = numpy.linspace(0, 200e-6, 2001)
    write_wrdata(tmp_path / "recovery.txt", time, [decay(time)], names=["deviation_p"])
    status, out, err = run_post(capsys, "settle", tmp_path / "recovery.txt", "--start", 100e-6)
    assert status != 0 and out == "" and "--band" in err


def test_post_tian(tmp_path, capsys):
    return_ratio, probe = nodal_loop(2)
    frequency = numpy.array([1e3, 1e4])
    # the same network at two frequencies is enough to read four vectors back
    vectors = [numpy.full(2, value) for value in probe]
    write_wrdata(tmp_path / "tian.txt", frequency, vectors, names=["a", "b", "c", "d"], single_scale=True)
    _, read = read_wrdata(tmp_path / "tian.txt", complex_values=True)
    assert list(read) == ["a", "b", "c", "d"]
    assert tian_loop_gain(*read.values())[0] == pytest.approx(return_ratio, rel=1e-7)
    status, out, err = run_post(capsys, "tian", tmp_path / "tian.txt")
    assert status != 0 and out == "" and "--node" in err


def test_post_missing_file_fails(tmp_path, capsys):
    status, out, err = run_post(capsys, "thd", tmp_path / "none.txt", "--frequency", FREQUENCY)
    assert status != 0 and out == "" and "none.txt" in err


@pytest.mark.parametrize("garble", ["1.0e-6 0.3 zz", "5.0e-5 0.3", "1.0e-6 0.3 0.2 0.1 7", "1.0e-6 nan", "1,0e-6 0.3"])
def test_post_garbled_line_fails(tmp_path, capsys, garble):
    time = uneven_time(6)
    write_wrdata(tmp_path / "thd.txt", time, [wave(time, [(1, 1.0, 0.0)])], single_scale=True)
    lines = (tmp_path / "thd.txt").read_text().split("\n")
    lines[40] = garble
    (tmp_path / "thd.txt").write_text("\n".join(lines))
    status, out, _ = run_post(capsys, "thd", tmp_path / "thd.txt", "--frequency", FREQUENCY)
    assert status != 0 and out == ""


def test_post_garbled_first_line_fails(tmp_path, capsys):
    time = uneven_time(6)
    write_wrdata(tmp_path / "thd.txt", time, [wave(time, [(1, 1.0, 0.0)])], single_scale=True)
    text = (tmp_path / "thd.txt").read_text()
    (tmp_path / "thd.txt").write_text("garbage 1 2\n" + text)
    status, out, _ = run_post(capsys, "thd", tmp_path / "thd.txt", "--frequency", FREQUENCY)
    assert status != 0 and out == ""


def test_post_failed_measure_prints_nothing(tmp_path, capsys):
    time = uneven_time(6)
    write_wrdata(tmp_path / "flat.txt", time, [numpy.full_like(time, 1.2)])
    status, out, _ = run_post(capsys, "thd", tmp_path / "flat.txt", "--frequency", FREQUENCY)
    assert status != 0 and out == ""
    frequency, gain = two_pole_sweep(1e6)
    write_wrdata(tmp_path / "inverted.txt", frequency, [-gain])
    status, out, _ = run_post(capsys, "pm", tmp_path / "inverted.txt")
    assert status != 0 and out == ""


def test_read_wrdata_layouts(tmp_path):
    time = numpy.linspace(0, 1e-6, 11)
    first, second, third = time * 2, time * 3 + 1, -time
    for single_scale in (False, True):
        for names in (None, ["v(a)", "v(b)", "v(c)"]):
            path = tmp_path / "real.txt"
            write_wrdata(path, time, [first, second, third], names=names, single_scale=single_scale)
            scale, vectors = read_wrdata(path)
            assert numpy.allclose(scale, time)
            assert list(vectors) == (names or ["1", "2", "3"])
            assert numpy.allclose(list(vectors.values())[1], second)

    frequency = numpy.logspace(3, 6, 7)
    gain = (1 + 2j) * frequency / 1e3
    current = -0.5j * frequency
    for single_scale in (False, True):
        path = tmp_path / "complex.txt"
        write_wrdata(path, frequency, [gain, current], single_scale=single_scale)
        _, vectors = read_wrdata(path, complex_values=True)
        assert numpy.allclose(vectors["1"], gain) and numpy.allclose(vectors["2"], current)

    write_wrdata(tmp_path / "empty.txt", time[:0], [first[:0]])
    with pytest.raises(DataError):
        read_wrdata(tmp_path / "empty.txt")


# NOISE SHARE

def write_raw(path, names, rows):
    lines = ["Title: share test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.10e}")
        lines += [f"\t{value:.10e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


# a device total is followed by its parts, which must not count twice
NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_n.xdut.xservo.xdegp.nr1",
               "onoise_n.xdut.xservo.xdegp.nr1_body thermal noise", "onoise_n.xdut.xservo.xdegp1.nr1",
               "onoise_n.xdut.xout.xm5.nsg13_hv_pmos", "onoise_spectrum"]


def test_share_sums_the_matching_generators(tmp_path, capsys):
    write_raw(tmp_path / "parts.raw", NOISE_NAMES, [[1e5, 1.0, 3e-12, 3e-12, 4e-12, 12e-12, 13e-12]])
    status, out, _ = run_post(capsys, "share", tmp_path / "parts.raw", "--match", ".xservo.", "--scale", 1e12,
                              "--name", "servo_noise_pa")
    assert status == 0
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["servo_noise_pa"]) == pytest.approx(5.0)
    assert float(figures["servo_noise_pa_fraction"]) == pytest.approx(5 / 13, rel=1e-5)


@pytest.mark.parametrize("names, rows, argv", [
    (NOISE_NAMES, [[1e5, 1.0, 3e-12, 3e-12, 4e-12, 12e-12, 13e-12]], ["--match", ".xnothere."]),
    (NOISE_NAMES, [[1e5, 1.0, 3e-12, 3e-12, 4e-12, 12e-12, 13e-12]], []),
    (NOISE_NAMES[:-1], [[1e5, 1.0, 3e-12, 3e-12, 4e-12, 12e-12]], ["--match", ".xservo."]),
    (NOISE_NAMES, [[1e5, 1.0, 3e-12, 3e-12, float("nan"), 12e-12, 13e-12]], ["--match", ".xservo."]),
])
def test_share_fails_on_bad_input(tmp_path, capsys, names, rows, argv):
    write_raw(tmp_path / "parts.raw", names, rows)
    status, out, err = run_post(capsys, "share", tmp_path / "parts.raw", *argv)
    assert status == 1 and out == "" and err


def test_share_fails_on_a_short_file(tmp_path, capsys):
    write_raw(tmp_path / "parts.raw", NOISE_NAMES, [[1e5, 1.0, 3e-12, 3e-12, 4e-12, 12e-12, 13e-12]])
    text = (tmp_path / "parts.raw").read_text()
    (tmp_path / "parts.raw").write_text(text.rsplit("\t", 1)[0] + "\n")
    status, out, _ = run_post(capsys, "share", tmp_path / "parts.raw", "--match", ".xservo.")
    assert status == 1 and out == ""


def test_share_of_a_resistor_divider_from_ngspice(tmp_path, capsys):
    # two equal resistors from a source to ground, noise at the middle, where each gives half of
    # the noise power of 5 kOhm, so R1 alone is the total over sqrt 2
    deck = tmp_path / "divider.sp"
    deck.write_text("\n".join([
        "divider noise", "V1 in 0 dc 0 ac 1", "R1 in mid 10k", "R2 mid 0 10k", ".control",
        "noise v(mid) V1 lin 1 1k 1k 1", "setplot noise1", "set filetype=ascii",
        f"write {tmp_path / 'parts.raw'} all", ".endc", ".end"]) + "\n")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    status, out, _ = run_post(capsys, "share", tmp_path / "parts.raw", "--match", "_r1")
    assert status == 0
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["share_fraction"]) == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert float(figures["share"]) == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 5e3) / math.sqrt(2), rel=1e-2)
