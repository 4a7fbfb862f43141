import importlib.util
from pathlib import Path

import pytest

from waidrive.ngshared import ConvergenceError, shared
from waidrive.trim import PIN_NAMES, TrimCode

SPEC = importlib.util.spec_from_file_location("trim_bench", Path(__file__).resolve().parent.parent / "benches" / "trim.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 3.3


def stand_in(capacitance):
    """Every code pin through 1 kOhm into outp, so v(outp) is vdd times the share of pins that are set."""
    lines = ["trim bench stand-in", "VREF vcm 0 1.32", "ROUTN outn 0 1k", f"COUTP outp 0 {capacitance}"]
    for dac in ("dacp", "dacn"):
        for pin in PIN_NAMES:
            lines += [f"V{dac}_{pin} {dac}_{pin} 0 0", f"R{dac}_{pin} {dac}_{pin} outp 1k"]
    return lines + [".end"]


def expected(code):
    levels = list(code.pins().values())
    return VDD * sum(levels) / len(levels)


@pytest.fixture(scope="module")
def ngspice():
    simulator = shared()
    simulator.load_osdi()
    return simulator


def test_readings_follow_the_code(ngspice):
    # 50 Ohm and 2 nF settle in 100 ns, far inside a segment
    continuation = bench.Continuation(ngspice, stand_in("2n"), VDD, "outp", "outn", "vcm")
    for code in (TrimCode(1, 0, 0), TrimCode(1, 8, 0), TrimCode(-1, 3, 17), TrimCode(1, 0, 1)):
        reading, common_mode = continuation.read(code)
        assert reading == pytest.approx(expected(code), abs=1e-6)
        assert common_mode == pytest.approx(reading / 2 - 1.32, abs=1e-6)
    assert continuation.end == pytest.approx(4 * bench.Continuation.SEGMENT_S)
    assert continuation.restarts == 0


def test_a_slow_output_is_not_a_reading(ngspice):
    # 50 Ohm and 20 nF settle with 1 us, so the output still moves about 2 mV in the last
    # microsecond of the segment, a hundred times the limit but far under a coarse step
    continuation = bench.Continuation(ngspice, stand_in("20n"), VDD, "outp", "outn", "vcm")
    continuation.read(TrimCode(1, 0, 0))
    with pytest.raises(ConvergenceError, match="not settled"):
        continuation.read(TrimCode(1, 15, 31))


def test_a_failed_restart_steps_from_code_zero(ngspice, monkeypatch):
    # every resumed segment fails, and so does a fresh operating point at any code but 0
    continuation = bench.Continuation(ngspice, stand_in("2n"), VDD, "outp", "outn", "vcm")
    continuation.read(TrimCode(1, 0, 0))
    segment = bench.Continuation._segment
    calls = []

    def failing(self, fresh):
        calls.append((fresh, self.code.value))
        if len(calls) <= 2:
            raise bench.ConvergenceError("stand-in failure")
        segment(self, fresh)

    monkeypatch.setattr(bench.Continuation, "_segment", failing)
    code = TrimCode(-1, 3, 17)
    reading, _ = continuation.read(code)
    assert reading == pytest.approx(expected(code), abs=1e-6)
    assert calls == [(False, code.value), (True, code.value), (True, 0), (False, code.value)]
    assert continuation.restarts == 1
