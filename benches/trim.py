import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy  # noqa: E402

from waidrive.bench import environment  # noqa: E402
from waidrive.ngshared import FAILURE, FALLBACK, ConvergenceError, NgspiceError, shared  # noqa: E402
from waidrive.trim import LOAD_OHM, PIN_NAMES, TrimCode, TrimError, trim  # noqa: E402

CODE_PARAMETERS = [f"{dac}_{pin}" for dac in ("dacp", "dacn") for pin in PIN_NAMES]
ZERO = TrimCode(1, 0, 0)
TRIM_TEMPERATURE = 27
DRIFT_TEMPERATURES = (0, 85)
DRIFT_VDD = 3.0
DRIFT_CM_LIMIT_V = 0.05   # further from vcm, the solver found the common-mode loop at its end
DRIFT_HELD = "xdut."      # the macro's nodes, which the drift runs start from
DRIFT_SPAN_S = 200e-6     # the servo and the common-mode filter settle within about 150 us
DRIFT_STEP_S = 100e-9
DRIFT_MAX_STEP_S = 1e-6  # the same drift figures as at 100 ns, in about two thirds of the time
DRIFT_TAIL_S = 20e-6
DRIFT_SETTLED_V = 20e-6


def deck(header, netlist, macro, circuit):
    text = circuit.read_text()
    defaults = [name for name in CODE_PARAMETERS if not re.search(rf"(?i)\b{name}\s*=", text)]
    lines = ["waidrive trim search",
             f'.include "{header}"',
             f'.include "{netlist}"']
    if not re.search(rf"(?im)^\s*\.inc\w*\s+[\"']?\S*{re.escape(macro.name)}", text):
        lines.append(f'.include "{macro}"')

    # The fine step is 0.5 mV on outputs near 1.3 V, which reltol 1e-3 would blur. The idle half
    # of each DAC's sign steering leaves nodes with only leakage to hold them, and without a
    # shunt the operating point fails at some codes. 1 TOhm draws a few pA, far under a 50 nA step.
    lines.append(".options reltol=1e-6 rshunt=1e12")
    if defaults:
        lines.append(".param " + " ".join(f"{name}=0" for name in defaults))
    lines += [f'.include "{circuit}"', ".end"]
    return lines


class Continuation:
    """Readings as the settled ends of one transient, continued from code to code.

    An operating point of the macro with its DACs needs gmin stepping and about ten seconds at
    reltol 1e-6, which a trim of a dozen readings on 64 samples cannot afford. So the transient's
    operating point is solved at code 0, and must converge without the transient fallback. Every
    further reading changes the code pins during the paused transient and resumes it for one
    segment. A reading counts only if the differential output moved less than SETTLED_V over the
    last microsecond of its segment. Where a resumed segment fails to converge (a few codes a sample,
    most at ff_cold), the deck is loaded again, which keeps the sample, and the transient starts
    afresh from an operating point at that code, or from code 0 where that fails too. The trim pin
    is set with the code at every reading.
    """

    SEGMENT_S = 8e-6
    TAIL_S = 1e-6
    SETTLED_V = 20e-6   # a 25th of a fine step in 10 kOhm

    def __init__(self, ngspice, lines, vdd, outp, outn, vcm):
        self.ngspice, self.lines, self.vdd = ngspice, lines, vdd
        self.nodes = (outp, outn, vcm)
        self.end = 0.0
        self.restarts = 0
        self.code = None
        self.trim_pin = 1

    def _run(self, text):
        start = len(self.ngspice.output)
        self.ngspice.command(text)
        printed = self.ngspice.output[start:]
        problems = [line for line in printed
                    if FAILURE.search(line.strip()) and "simulation interrupted" not in line.lower()]
        if problems:
            raise ConvergenceError(f"'{text}': {problems[0].strip()}")
        if any(FALLBACK in line.lower() for line in printed):
            raise ConvergenceError(f"'{text}': the operating point converged only through the transient fallback")

    def _apply(self, code):
        levels = {**code.pins(), "trim": self.trim_pin}
        for pin, level in levels.items():
            alter(self.ngspice, f"v{pin}", "dc", level * self.vdd)

    def _segment(self, fresh):
        self.end = self.SEGMENT_S if fresh else self.end + self.SEGMENT_S
        if fresh:
            self._start()
        self.ngspice.command("delete all")
        self.ngspice.command(f"stop when time > {self.end:.9g}")
        self._run("tran 5n 1 0 50n" if fresh else "resume")

    def _start(self):
        self.ngspice.load(self.lines)
        self._apply(self.code)
        self.ngspice.command("save " + " ".join(f"v({node})" for node in self.nodes))

    def read(self, code, trim_pin=1):
        fresh = self.end == 0
        self.code = code
        self.trim_pin = trim_pin
        if not fresh:
            self._apply(code)
        try:
            self._segment(fresh)
        except ConvergenceError:
            if fresh:
                raise
            self.restarts += 1
            try:
                self._segment(fresh=True)
            except ConvergenceError:
                # The operating point fails at some codes where code 0 converged, so the
                # transient starts again at code 0 and steps to this code.
                self.code = ZERO
                self._segment(fresh=True)
                self.code = code
                self._apply(code)
                self._segment(fresh=False)
        time = self.ngspice.vector("time")
        if time[-1] < self.end - self.SEGMENT_S / 10:
            raise ConvergenceError(f"the transient stopped at {time[-1]:.4g} s, short of {self.end:.4g} s")
        outp, outn, vcm = (self.ngspice.vector(f"v({node})") for node in self.nodes)
        difference = outp - outn
        tail = time >= time[-1] - self.TAIL_S
        drift = float(numpy.ptp(difference[tail]))
        if drift > self.SETTLED_V:
            raise ConvergenceError(f"code {code.value:+d} not settled: {drift * 1e6:.1f} uV over the last microsecond")
        return float(difference[-1]), float((outp[-1] + outn[-1]) / 2 - vcm[-1])


def alter(ngspice, device, parameter, value):
    printed = ngspice.command(f"alter {device} {parameter} = {value:g}")
    if any(re.search(r"error|no such", line, re.I) for line in printed):
        raise NgspiceError(f"alter {device}: {' '.join(printed)}")


def measure_drift(continuation, code, outp, outn):
    """Largest differential output at 0 C and 85 C on open outputs at 3.0 V, with the code found at 27 C.

    The test load is made 1 TOhm, an open circuit beside Rdm. Operating points of the macro at
    3.0 V with open outputs failed at 0 C on about one tt sample in three, by every stepping
    method and from a guess of every node, and fell back to ngspice's transient solution, which
    can land on the common-mode loop at its end. So each temperature is a transient instead. It
    starts with the macro's nodes held by .ic at the operating point at code 0 under the trim's
    own conditions (the one that the search started from), which any temperature solves at once,
    and runs until the outputs settle. A reading that still moves, or whose output common mode is
    off vcm, fails.
    """
    ngspice = continuation.ngspice
    vcm = continuation.nodes[2]

    # START
    ngspice.command("delete all")
    continuation.trim_pin = 1
    continuation._apply(ZERO)
    _operating_point(ngspice)
    held = [name for name in ngspice.vectors()
            if (name.startswith(DRIFT_HELD) or name in (outp, outn)) and not any(mark in name for mark in "#@(")]
    start = [f".ic v({name})={ngspice.value(name):.9g}" for name in held]
    lines = list(continuation.lines)

    # OPEN OUTPUTS AT 3.0 V
    outputs = []
    for temperature in DRIFT_TEMPERATURES:
        ngspice.load(lines[:-1] + start + lines[-1:])
        ngspice.command("delete all")
        continuation.vdd = DRIFT_VDD
        continuation.trim_pin = 0
        continuation._apply(code)
        alter(ngspice, "vdd", "dc", DRIFT_VDD)
        alter(ngspice, "rtest", "resistance", 1e12)
        ngspice.command(f"option temp={temperature}")
        ngspice.command("save " + " ".join(f"v({node})" for node in (outp, outn, vcm)))
        ngspice.analysis(f"tran {DRIFT_STEP_S:g} {DRIFT_SPAN_S:g} 0 {DRIFT_MAX_STEP_S:g}")
        time = ngspice.vector("time")
        if time[-1] < DRIFT_SPAN_S * 0.999:
            raise ConvergenceError(f"the drift run at {temperature} C stopped at {time[-1]:.4g} s")
        high, low, reference = (ngspice.vector(f"v({node})") for node in (outp, outn, vcm))
        difference = high - low
        tail = time >= time[-1] - DRIFT_TAIL_S
        moving = float(numpy.ptp(difference[tail]))
        if moving > DRIFT_SETTLED_V:
            raise ConvergenceError(f"open outputs at {temperature} C not settled: {moving * 1e6:.1f} uV over "
                                   f"the last {DRIFT_TAIL_S * 1e6:g} us")
        common_mode = (high[-1] + low[-1]) / 2 - reference[-1]
        if abs(common_mode) > DRIFT_CM_LIMIT_V:
            raise ConvergenceError(f"open outputs at {temperature} C sit {common_mode * 1e3:+.0f} mV from vcm")
        outputs.append(float(difference[-1]))
    return max(abs(output) for output in outputs), outputs


def _operating_point(ngspice):
    try:
        ngspice.op()
    except ConvergenceError:
        ngspice.command("option noopiter")
        ngspice.op()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search on the transistor macro, one sample a run.")
    parser.add_argument("--circuit", default="benches/trim_circuit.sp", help="testbench circuit")
    parser.add_argument("--macro", default="circuit/waidrive.spice", help="upper levels of the macro")
    parser.add_argument("--outp", default="outp")
    parser.add_argument("--outn", default="outn")
    parser.add_argument("--vcm", default="vcm", help="common-mode reference node")
    options = parser.parse_args(argv)

    folder = Path(environment("trim", "SIGNOFF_DIR")).resolve()
    header = Path(environment("trim", "SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("trim", "SIGNOFF_NETLIST")).resolve()
    sample = f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}"
    macro = (ROOT / options.macro).resolve()
    circuit = (ROOT / options.circuit).resolve()
    for path in (header, netlist, macro, circuit):
        if not path.is_file():
            print(f"trim: {sample}: {path} is missing", file=sys.stderr)
            return 1
    lines = deck(header, netlist, macro, circuit)
    (folder / "trim.sp").write_text("\n".join(lines) + "\n")

    # ngspice runs in the project's root, where the testbench's own includes are found
    log = open(folder / "trim.log", "w")
    os.chdir(ROOT)
    ngspice = shared()
    vdd = float(environment("trim", "SIGNOFF_VDD"))
    temperature = float(environment("trim", "SIGNOFF_TEMP"))
    try:
        ngspice.load_osdi()
    except NgspiceError as error:
        print(f"trim: {sample}: {error}", file=sys.stderr)
        return 1

    common_mode = {}
    taken = []
    pin_high = {}
    continuation = Continuation(ngspice, lines, vdd, options.outp, options.outn, options.vcm)

    def read(code, trim_pin=1):
        reading, error = continuation.read(code, trim_pin)
        taken.append(code)
        if code.value == 0 and trim_pin:
            common_mode["error"] = error
        if trim_pin:
            pin_high[code.value] = reading
        print(f"{code.value:+4d}  coarse {code.coarse:2d}  fine {code.fine:2d}  trim {trim_pin}  "
              f"{reading * 1e3:+.4f} mV", file=log)
        return reading

    def read_in_use(code):
        # The servo filter holds its voltages once the pin is low, so a code step taken together with
        # the release would keep the servo's share of the step for 0.1 ms, far slower than the settle
        # check can see. The kept code is therefore settled with the pin high before the release.
        if (continuation.code, continuation.trim_pin) != (code, 1):
            read(code)
        return read(code, trim_pin=0)

    # Only the tt corner trims at 27 C, so the drift of a room-temperature trim is measured there alone
    drift_v = None
    try:
        result = trim(read, read_in_use=read_in_use)
        if temperature == TRIM_TEMPERATURE:
            drift_v, outputs = measure_drift(continuation, result.code, options.outp, options.outn)
            for degrees, voltage in zip(DRIFT_TEMPERATURES, outputs):
                print(f"open outputs, {DRIFT_VDD:g} V, {degrees} C: {voltage * 1e3:+.4f} mV", file=log)
    except (NgspiceError, TrimError) as error:
        print(f"trim: {sample}: {error}", file=sys.stderr)
        return 1
    finally:
        log.close()
        with open(folder / "trim.ngspice.log", "w") as output:
            output.write("\n".join(ngspice.output) + "\n")

    high = pin_high.get(result.code.value)
    if high is None:
        print(f"trim: {sample}: no reading with the trim pin high at the kept code {result.code}", file=sys.stderr)
        return 1
    print(f"offset_ua = {abs(result.offset_a) * 1e6:.6g}")
    print(f"residual_na = {abs(result.residual_a) * 1e9:.6g}")
    print(f"pin_shift_na = {abs(result.reading - high) / LOAD_OHM * 1e9:.6g}")
    print(f"cm_error_mv = {abs(common_mode['error']) * 1e3:.6g}")
    if drift_v is not None:
        print(f"drift_mv = {drift_v * 1e3:.6g}")
    print(f"trim: {sample}: code {result.code}, dacp {result.dacp}, dacn {result.dacn}, "
          f"{len(taken)} readings, {continuation.restarts} restarts", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
