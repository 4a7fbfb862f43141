import math

import numpy
import pytest

import waidrive.trim
from waidrive.trim import (COARSE_A, COARSE_MAX, FINE_A, FINE_MAX, LOAD_OHM, RESIDUAL_LIMIT_V, DacCode, TrimCode,
                           TrimError, trim)


class SyntheticDac:
    """Two sink-source DACs and the 10 kOhm load, with faults to plant."""

    def __init__(self, offset_a, coarse_a=COARSE_A, fine_a=FINE_A, swapped_sign=False, stuck=None,
                 share=1.0, released_a=0.0, weights=None):
        self.offset_a = offset_a
        self.coarse_a = coarse_a
        self.fine_a = fine_a
        self.swapped_sign = swapped_sign
        self.stuck = stuck or {}        # pin name such as dacp_c3 -> forced bit
        self.share = share              # part of every reading that the servo leaves
        self.released_a = released_a    # offset added with the trim pin low
        self.weights = weights or {}    # bit such as c3 -> share of its nominal current
        self.codes = []
        self.codes_in_use = []

    def current(self, code, prefix):
        bits = code.pins()
        for name, value in self.stuck.items():
            if name.startswith(prefix):
                bits[name] = value
        coarse = sum(bits[f"{prefix}_c{bit}"] * self.weights.get(f"c{bit}", 1) * (1 << bit) for bit in range(4))
        fine = sum(bits[f"{prefix}_f{bit}"] * self.weights.get(f"f{bit}", 1) * (1 << bit) for bit in range(5))
        sources = bits[f"{prefix}_sign"] != self.swapped_sign
        return (1 if sources else -1) * (coarse * self.coarse_a + fine * self.fine_a)

    def load_current(self, code, offset_a):
        # Half of the difference flows in the load because the common-mode loop takes the rest
        dac = (self.current(code, "dacp") - self.current(code, "dacn")) / 2
        return self.share * (offset_a + dac)

    def read(self, code):
        self.codes.append(code)
        return LOAD_OHM * self.load_current(code, self.offset_a)

    def read_in_use(self, code):
        self.codes_in_use.append((len(self.codes), code))
        return LOAD_OHM * self.load_current(code, self.offset_a + self.released_a)


class Recorder:
    def __init__(self):
        self.results = []

    def __call__(self, result):
        self.results.append(result)


def run(dac, in_use=False):
    written = Recorder()
    result = trim(dac.read, written, dac.read_in_use if in_use else None)
    assert written.results == [result]
    return result


def fails(dac, match, in_use=False):
    written = Recorder()
    with pytest.raises(TrimError, match=match):
        trim(dac.read, written, dac.read_in_use if in_use else None)
    assert written.results == []


# KNOWN OFFSETS

@pytest.mark.parametrize("offset_a", [3.33e-6, -3.33e-6, 0.61e-6, -0.61e-6, 15.013e-6, -15.013e-6, 20e-9, -20e-9])
def test_known_offset(offset_a):
    dac = SyntheticDac(offset_a)
    result = run(dac)
    assert result.code.value == round(-offset_a / FINE_A)
    assert abs(result.residual_a) <= FINE_A / 2 + 1e-15
    assert result.offset_a == pytest.approx(offset_a)
    assert result.reading == pytest.approx(dac.read(result.code))
    assert len(result.readings) <= 12
    if result.code.value:
        assert result.dacp.sign == int(offset_a < 0)
        assert result.dacn.sign == int(offset_a > 0)
    assert result.dacp.magnitude == result.dacn.magnitude == abs(result.code.value)


def test_code_follows_dac_pins():
    result = run(SyntheticDac(-7.77e-6))
    assert result.code.value == 155
    assert (result.code.coarse, result.code.fine) == (6, 5)
    assert result.code.pins() == {
        "dacp_sign": 1, "dacp_c3": 0, "dacp_c2": 1, "dacp_c1": 1, "dacp_c0": 0,
        "dacp_f4": 0, "dacp_f3": 0, "dacp_f2": 1, "dacp_f1": 0, "dacp_f0": 1,
        "dacn_sign": 0, "dacn_c3": 0, "dacn_c2": 1, "dacn_c1": 1, "dacn_c0": 0,
        "dacn_f4": 0, "dacn_f3": 0, "dacn_f2": 1, "dacn_f1": 0, "dacn_f0": 1,
    }


# SERVO SHARE

@pytest.mark.parametrize("share", [0.77, 0.87])
@pytest.mark.parametrize("offset_a", [3.33e-6, -3.33e-6, 0.61e-6, -15.013e-6, 20e-9])
def test_offset_in_dac_units_drops_the_servo_share(share, offset_a):
    dac = SyntheticDac(offset_a, share=share)
    result = run(dac, in_use=True)
    assert result.code.value == round(-offset_a / FINE_A)
    assert result.coarse_step == pytest.approx(share * COARSE_A * LOAD_OHM)
    assert result.offset_coarse == pytest.approx(offset_a / COARSE_A)
    assert result.offset_a == pytest.approx(offset_a)
    assert result.offset_reading / LOAD_OHM == pytest.approx(share * offset_a)


def test_offset_follows_the_measured_coarse_step():
    # a coarse unit 10 % long reads the offset 10 % short in DAC units
    result = run(SyntheticDac(4.1e-6, coarse_a=1.1 * COARSE_A, share=0.8))
    assert result.offset_coarse == pytest.approx(4.1e-6 / (1.1 * COARSE_A))


def test_zero_offset_reads_zero():
    result = run(SyntheticDac(0.0, share=0.8))
    assert result.coarse_step is None
    assert result.offset_coarse == 0.0
    assert result.offset_a == 0.0


# READING IN USE

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("released_a, in_use", [(10e-9, 0.2e-3), (-25e-9, -0.15e-3), (-5e-9, 0.05e-3), (-10e-9, 0.0)])
def test_residual_is_the_reading_with_the_trim_pin_low(sign, released_a, in_use):
    # 100.2 fine steps keep code -100 at +0.1 mV in the search, which the released pin moves
    dac = SyntheticDac(sign * 100.2 * FINE_A, released_a=sign * released_a)
    result = run(dac, in_use=True)
    assert result.code.value == -sign * 100
    assert dict(result.readings)[result.code] == pytest.approx(sign * 0.1e-3)
    assert result.reading == pytest.approx(sign * in_use, abs=1e-12)
    assert result.residual_a == pytest.approx(sign * in_use / LOAD_OHM, abs=1e-15)
    assert dac.codes_in_use == [(len(dac.codes), result.code)]
    assert len(result.readings) == len(dac.codes)


def test_zero_offset_is_read_with_the_trim_pin_low():
    dac = SyntheticDac(0.0, released_a=30e-9)
    result = run(dac, in_use=True)
    assert result.code.value == 0
    assert result.reading == pytest.approx(0.3e-3)
    assert dac.codes_in_use == [(1, TrimCode(1, 0, 0))]


@pytest.mark.parametrize("released_a", [150e-9, -150e-9])
def test_kept_reading_above_limit_with_the_trim_pin_low_fails(released_a):
    dac = SyntheticDac(100.2 * FINE_A, released_a=released_a)
    assert abs(run(dac).reading) < RESIDUAL_LIMIT_V
    fails(SyntheticDac(100.2 * FINE_A, released_a=released_a), "trim pin low", in_use=True)


@pytest.mark.parametrize("bad", [math.nan, None, "garbled"])
def test_bad_reading_with_the_trim_pin_low_fails(bad):
    dac = SyntheticDac(5.3e-6)
    written = Recorder()
    with pytest.raises(TrimError):
        trim(dac.read, written, lambda code: bad)
    assert written.results == []


# NEIGHBOURING READINGS

@pytest.mark.parametrize("sign", [1, -1])
def test_lower_neighbour_kept_when_better(sign):
    # 100.2 fine steps: +0.1 mV at 100 and -0.4 mV at 101
    result = run(SyntheticDac(sign * 100.2 * FINE_A))
    assert result.code.value == -sign * 100
    assert result.reading == pytest.approx(sign * 0.1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_upper_neighbour_kept_when_better(sign):
    # 100.8 fine steps: +0.4 mV at 100 and -0.1 mV at 101
    result = run(SyntheticDac(sign * 100.8 * FINE_A))
    assert result.code.value == -sign * 101
    assert result.reading == pytest.approx(-sign * 0.1e-3)


@pytest.mark.parametrize("offset_a, coarse, fine, reading", [(1.62e-6, 0, 31, 0.7e-3), (1.63e-6, 1, 0, -0.7e-3)])
def test_neighbours_across_coarse_step(offset_a, coarse, fine, reading):
    # A long coarse unit puts the crossing past fine 31, so the neighbours are (0, 31) and (1, 0)
    result = run(SyntheticDac(offset_a, coarse_a=1.7e-6))
    assert (result.code.direction, result.code.coarse, result.code.fine) == (-1, coarse, fine)
    assert result.reading == pytest.approx(reading)


# RANGE

@pytest.mark.parametrize("offset_a", [20.2e-6, -20.2e-6])
def test_near_full_scale_passes(offset_a):
    result = run(SyntheticDac(offset_a))
    assert abs(result.code.value) == 404
    assert (result.code.coarse, result.code.fine) == (15, 29)


@pytest.mark.parametrize("offset_a", [22e-6, -22e-6])
def test_beyond_full_scale_fails(offset_a):
    fails(SyntheticDac(offset_a), "saturates")


@pytest.mark.parametrize("offset_a", [26e-6, -26e-6])
def test_offset_reading_beyond_limit_fails(offset_a):
    fails(SyntheticDac(offset_a), "beyond")


def test_zero_reading_gives_code_zero():
    dac = SyntheticDac(0.0)
    result = run(dac)
    assert result.code.value == 0
    assert result.reading == 0.0
    assert len(dac.codes) == 1
    assert result.dacp == result.dacn == DacCode(0, 0, 0)


# DAC FAULTS

@pytest.mark.parametrize("coarse_scale, fine_scale", [(2, 1), (0.5, 1), (1, 2), (1, 0.5), (2, 2)])
@pytest.mark.parametrize("offset_a", [4.1e-6, -11.3e-6])
def test_step_off_by_factor_two_fails(coarse_scale, fine_scale, offset_a):
    dac = SyntheticDac(offset_a, coarse_a=COARSE_A * coarse_scale, fine_a=FINE_A * fine_scale)
    fails(dac, "step")


@pytest.mark.parametrize("offset_a", [4.1e-6, -11.3e-6, 0.3e-6])
def test_swapped_sign_fails(offset_a):
    fails(SyntheticDac(offset_a, swapped_sign=True), "step")


@pytest.mark.parametrize("offset_a", [4.1e-6, -11.3e-6])
def test_stuck_msb_fails(offset_a):
    fails(SyntheticDac(offset_a, stuck={"dacp_c3": 0, "dacn_c3": 0}), "step")


def test_stuck_coarse_bit_fails_on_residual():
    # c1 stuck low leaves the crossing between coarse 3 and 4 out of fine reach
    fails(SyntheticDac(3.1e-6, stuck={"dacp_c1": 0, "dacn_c1": 0}), "kept reading")


def test_stuck_bit_on_one_dac_fails():
    fails(SyntheticDac(-12.2e-6, stuck={"dacn_c3": 1}), "step|kept reading|change sign|beyond")


# BAD READINGS

@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "0.01", True, 1j])
def test_bad_offset_reading_fails(bad):
    written = Recorder()
    with pytest.raises(TrimError):
        trim(lambda code: bad, written)
    assert written.results == []


@pytest.mark.parametrize("bad", [math.nan, None, "garbled"])
def test_bad_reading_during_search_fails(bad):
    dac = SyntheticDac(5.3e-6)

    def read(code):
        return bad if len(dac.codes) == 6 else dac.read(code)

    written = Recorder()
    with pytest.raises(TrimError):
        trim(read, written)
    assert written.results == []


# AGAINST THE BINARY SEARCH

def binary_search(reading_at, offset):
    """The search as it was before the codes were predicted, kept as the reference."""
    direction = -1 if offset > 0 else 1

    def same_side(code):
        return reading_at(code) * offset > 0

    coarse = 0
    for bit in range(3, -1, -1):
        trial = coarse | (1 << bit)
        if same_side(TrimCode(direction, trial, 0)):
            coarse = trial
    coarse_8 = reading_at(TrimCode(direction, 8, 0))
    waidrive.trim._check_gain(offset, coarse_8, direction * 8 * COARSE_A, "coarse")
    coarse_step = (coarse_8 - offset) / (direction * 8)

    fine = 0
    for bit in range(4, -1, -1):
        trial = fine | (1 << bit)
        if same_side(TrimCode(direction, coarse, trial)):
            fine = trial
    base = reading_at(TrimCode(direction, coarse, 0))
    waidrive.trim._check_gain(base, reading_at(TrimCode(direction, coarse, 16)), direction * 16 * FINE_A, "fine")

    below = TrimCode(direction, coarse, fine)
    if fine < FINE_MAX:
        above = TrimCode(direction, coarse, fine + 1)
    elif coarse < COARSE_MAX:
        above = TrimCode(direction, coarse + 1, 0)
    else:
        raise TrimError(f"search saturates at code {below.value:+d} without a change of sign")
    if same_side(above):
        raise TrimError(f"reading does not change sign between codes {below.value:+d} and {above.value:+d}")
    kept = below if abs(reading_at(below)) <= abs(reading_at(above)) else above
    return kept, coarse_step


def outcome(dac):
    """Kept code, residual and offset in coarse units, or the failure message."""
    try:
        result = trim(dac.read, None, dac.read_in_use)
    except TrimError as error:
        return str(error)
    return result.code, result.reading, result.offset_coarse


# Offsets in fine units off the whole numbers, from beyond full scale on one side to the other
SWEEP = numpy.arange(-421.7, 421.7, 0.53)

MONOTONIC = {
    "nominal": {},
    "servo share": {"share": 0.8},
    "long coarse unit": {"coarse_a": 1.7e-6, "share": 0.9},
    "short fine unit": {"fine_a": 0.9 * FINE_A, "coarse_a": 1.1 * COARSE_A},
    "bit errors": {"weights": {"c3": 0.97, "c2": 1.03, "c0": 0.98, "f4": 0.98, "f3": 1.04, "f0": 0.95}},
    "short msb": {"weights": {"c3": 0.9, "c1": 1.05, "f4": 0.95, "f2": 1.04}, "share": 0.85},
    "long msb": {"weights": {"c3": 1.1, "c2": 0.95, "f4": 1.08, "f1": 0.9}},
}


@pytest.mark.parametrize("model", MONOTONIC)
def test_kept_code_is_that_of_the_binary_search(model, monkeypatch):
    dac = SyntheticDac(0.0, **MONOTONIC[model])
    coarse = [dac.read(TrimCode(1, code, 0)) for code in range(COARSE_MAX + 1)]
    fine = [dac.read(TrimCode(1, 0, code)) for code in range(FINE_MAX + 1)]
    assert min(numpy.diff(coarse)) > 0 and min(numpy.diff(fine)) > 0

    predicted = [outcome(SyntheticDac(units * FINE_A, **MONOTONIC[model])) for units in SWEEP]
    monkeypatch.setattr(waidrive.trim, "_search", binary_search)
    reference = [outcome(SyntheticDac(units * FINE_A, **MONOTONIC[model])) for units in SWEEP]
    assert predicted == reference
    assert sum(isinstance(result, tuple) for result in predicted) > len(SWEEP) / 2


def test_a_missed_prediction_falls_back_to_the_binary_search(monkeypatch):
    # c3 10 % short shortens the measured coarse step, so coarse 6 is predicted where 5 is right
    dac = SyntheticDac(-7.37e-6, weights={"c3": 0.9})
    result = run(dac)
    assert result.code.value == 147
    assert TrimCode(1, 6, 0) in dac.codes and TrimCode(1, 7, 0) not in dac.codes
    monkeypatch.setattr(waidrive.trim, "_search", binary_search)
    assert run(SyntheticDac(-7.37e-6, weights={"c3": 0.9})).code == result.code


@pytest.mark.parametrize("model", ["nominal", "servo share", "long coarse unit", "short fine unit"])
def test_linear_dac_takes_at_most_8_readings_with_the_trim_pin_low(model):
    counts = []
    for units in SWEEP:
        dac = SyntheticDac(units * FINE_A, **MONOTONIC[model])
        try:
            run(dac, in_use=True)
        except TrimError:
            continue
        counts.append(len(dac.codes) + len(dac.codes_in_use))
    assert len(counts) > len(SWEEP) / 2
    assert max(counts) <= 8


# CODES

def test_dac_code_bits_and_levels():
    code = DacCode(1, 0b1010, 0b10011)
    assert code.bits() == {"sign": 1, "c3": 1, "c2": 0, "c1": 1, "c0": 0,
                           "f4": 1, "f3": 0, "f2": 0, "f1": 1, "f0": 1}
    assert code.levels(3.3)["c3"] == 3.3
    assert code.levels(3.3)["c2"] == 0.0
    assert str(code) == "1101010011"
    assert code.magnitude == 10 * 25 + 19


@pytest.mark.parametrize("sign, coarse, fine", [(2, 0, 0), (0, 16, 0), (0, 0, 32), (0, -1, 0)])
def test_dac_code_out_of_range(sign, coarse, fine):
    with pytest.raises(ValueError):
        DacCode(sign, coarse, fine)


def test_trim_code_senses():
    code = TrimCode(-1, 2, 7)
    assert code.value == -57
    assert int(code) == -57
    assert code.dacp == DacCode(0, 2, 7)
    assert code.dacn == DacCode(1, 2, 7)
