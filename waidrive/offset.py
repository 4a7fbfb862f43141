import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from waidrive import trim as procedure
from waidrive.trim import COARSE_A, COARSE_MAX, FINE_A, FINE_MAX, FINE_PER_COARSE, LOAD_OHM, TrimCode, TrimError

COARSE_BITS = ("c3", "c2", "c1", "c0")
FINE_BITS = ("f4", "f3", "f2", "f1", "f0")
BITS = COARSE_BITS + FINE_BITS
UNITS = {"c3": 8, "c2": 4, "c1": 2, "c0": 1, "f4": 16, "f3": 8, "f2": 4, "f1": 2, "f0": 1}
NOMINAL_WEIGHTS_A = {bit: UNITS[bit] * (COARSE_A if bit in COARSE_BITS else FINE_A) for bit in BITS}
FULL_SCALE_CODE = TrimCode(1, COARSE_MAX, FINE_MAX)
RESIDUAL_LIMIT_A = 100e-9
SAMPLES = 10000
SEED = 1
PERCENTILES = (50, 90, 99, 99.9)


class OffsetError(Exception):
    pass


# DAC

@dataclass(frozen=True)
class Dac:
    """Differential weight of each bit of the signed code, as both DACs give it together.

    A positive code sources on outp and sinks on outn, and half of the difference flows in the
    load, so a bit's weight is the mean of its source and sink weights. sign_a is what the sign
    bit moves at zero magnitude.
    """

    weights_a: dict
    sign_a: float = 0.0

    @classmethod
    def nominal(cls):
        return cls(dict(NOMINAL_WEIGHTS_A))

    @classmethod
    def from_block(cls, block, where="trim_dac"):
        """From the trim_dac block of model.json."""
        if not isinstance(block, dict):
            raise OffsetError(f"{where}: not a block of figures")
        weights = block.get("weights_a")
        if not isinstance(weights, dict):
            raise OffsetError(f"{where}: no weights_a")
        missing = [bit for bit in BITS if bit not in weights]
        if missing:
            raise OffsetError(f"{where}: no weight for {', '.join(missing)}")
        checked = {bit: _number(weights[bit], f"{where}: weight of {bit}") for bit in BITS}
        # A dead bit (weight 0) is kept, so that its DNL shows. A negative weight is a sign fault
        for bit, value in checked.items():
            ratio = value / NOMINAL_WEIGHTS_A[bit]
            if not 0 <= ratio <= 2:
                raise OffsetError(f"{where}: weight of {bit} is {ratio:.3g} times its nominal")
        return cls(checked, _number(block.get("sign_a", 0.0), f"{where}: sign_a"))

    def magnitude(self, coarse, fine):
        bits = {f"c{bit}": (coarse >> bit) & 1 for bit in range(4)}
        bits.update({f"f{bit}": (fine >> bit) & 1 for bit in range(5)})
        return sum(self.weights_a[bit] for bit, on in bits.items() if on)

    def current(self, code):
        """Differential dc output current of a TrimCode, A, positive from outp through the load."""
        if code.magnitude == 0:
            return 0.0
        return code.direction * (self.sign_a + self.magnitude(code.coarse, code.fine))

    @property
    def coarse_a(self):
        return sum(self.weights_a[bit] for bit in COARSE_BITS) / sum(UNITS[bit] for bit in COARSE_BITS)

    @property
    def fine_a(self):
        return sum(self.weights_a[bit] for bit in FINE_BITS) / sum(UNITS[bit] for bit in FINE_BITS)

    @property
    def full_scale_a(self):
        return self.current(FULL_SCALE_CODE)

    @property
    def unit_a(self):
        """The coarse unit as the trim procedure measures it, an eighth of c3."""
        return self.weights_a["c3"] / 8

    def dnl(self):
        """Each bit's weight less its number of fine steps, in fine steps."""
        fine = self.fine_a
        return {bit: self.weights_a[bit] / fine - UNITS[bit] * (FINE_PER_COARSE if bit in COARSE_BITS else 1)
                for bit in BITS}

    def scaled(self, fine_scale):
        weights = {bit: value * (fine_scale if bit in FINE_BITS else 1) for bit, value in self.weights_a.items()}
        return replace(self, weights_a=weights)


def code_of(value):
    """The TrimCode of a signed number of fine steps, coarse first."""
    magnitude = abs(int(value))
    coarse = min(magnitude // FINE_PER_COARSE, COARSE_MAX)
    fine = magnitude - FINE_PER_COARSE * coarse
    if fine > FINE_MAX:
        raise OffsetError(f"code {value} is beyond full scale")
    return TrimCode(-1 if value < 0 else 1, coarse, fine)


# PART

@dataclass(frozen=True)
class Part:
    """A macro in the trim fixture, its input shorted and 10 kOhm across the outputs.

    The differential dc current splits between the load and the dc differential conductance of
    the outputs (servo and Rdm), with the trim pin high or low.
    """

    dac: Dac
    offset_a: float          # differential dc current at code 0
    conductance_s: float     # pin high
    conductance_low_s: float = None

    def current(self, code):
        return self.offset_a + self.dac.current(code)

    def conductance(self, trim_pin):
        if trim_pin or self.conductance_low_s is None:
            return self.conductance_s
        return self.conductance_low_s

    def share(self, trim_pin=1):
        """Part of the differential current that the servo and Rdm take from the load."""
        conductance = self.conductance(trim_pin)
        return conductance * LOAD_OHM / (1 + conductance * LOAD_OHM)

    def reading(self, code, trim_pin=1):
        """Differential dc voltage across the load, V."""
        return self.current(code) / (1 / LOAD_OHM + self.conductance(trim_pin))

    def trim(self):
        return procedure.trim(self.reading, read_in_use=lambda code: self.reading(code, trim_pin=0))


# STATISTICS

@dataclass(frozen=True)
class Spread:
    """Mean and sigma of a few samples, with the 95% interval of sigma for a normal population."""

    mean: float
    sigma: float
    count: int

    @classmethod
    def of(cls, values, what="values"):
        values = numpy.asarray(values, dtype=float)
        if values.size < 3 or not numpy.all(numpy.isfinite(values)):
            raise OffsetError(f"{what}: need at least 3 finite values, got {values.tolist()}")
        return cls(float(values.mean()), float(values.std(ddof=1)), int(values.size))

    @property
    def mean_error(self):
        return self.sigma / math.sqrt(self.count)

    @property
    def sigma_interval(self):
        freedom = self.count - 1
        return (self.sigma * math.sqrt(freedom / chi_square(freedom, 0.975)),
                self.sigma * math.sqrt(freedom / chi_square(freedom, 0.025)))


def chi_square(freedom, probability):
    """Quantile of chi-square by Wilson and Hilferty, within 0.5% from 10 degrees of freedom."""
    normal = {0.975: 1.959964, 0.025: -1.959964}[probability]
    scale = 2 / (9 * freedom)
    return freedom * (1 - scale + normal * math.sqrt(scale)) ** 3


@dataclass(frozen=True)
class Fit:
    """y = slope x + intercept by least squares, with the rms of what it leaves."""

    slope: float
    intercept: float
    rms: float
    r_squared: float
    count: int

    @classmethod
    def of(cls, x, y, what="fit"):
        x, y = numpy.asarray(x, dtype=float), numpy.asarray(y, dtype=float)
        if x.size != y.size or x.size < 4 or not numpy.all(numpy.isfinite(x)) or not numpy.all(numpy.isfinite(y)):
            raise OffsetError(f"{what}: need at least 4 finite pairs, got {x.size} and {y.size} values")
        if numpy.ptp(x) == 0:
            raise OffsetError(f"{what}: every x is the same")
        slope, intercept = numpy.polyfit(x, y, 1)
        left = y - (slope * x + intercept)
        total = float(numpy.sum((y - y.mean()) ** 2))
        r_squared = 1 - float(numpy.sum(left ** 2)) / total if total else 1.0
        return cls(float(slope), float(intercept), float(math.sqrt(numpy.sum(left ** 2) / (x.size - 2))),
                   r_squared, int(x.size))

    def __call__(self, x):
        return self.slope * numpy.asarray(x, dtype=float) + self.intercept


# TRANSISTOR TRIM RUNS

READING = re.compile(r"^\s*(?P<value>[-+]?\d+)\s+coarse\s+(?P<coarse>\d+)\s+fine\s+(?P<fine>\d+)\s+"
                     r"trim\s+(?P<pin>[01])\s+(?P<mv>[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?) mV\s*$")
OPEN_OUTPUT = re.compile(r"^open outputs, (?P<vdd>\S+) V, (?P<temp>[-+]?\d+(?:\.\d*)?) C: "
                         r"(?P<mv>[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?) mV\s*$")
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)\s*$")


@dataclass(frozen=True)
class TrimRun:
    """One sample of the trim bench, from its trim.log and command.log."""

    where: str
    readings: tuple         # (TrimCode, trim pin, V) in the order taken
    open_outputs: dict      # temperature -> V, at tt only
    figures: dict

    @property
    def high(self):
        return {(code.direction, code.coarse, code.fine) if code.magnitude else 0: volts
                for code, pin, volts in self.readings if pin == 1}

    def at(self, direction, coarse, fine=0):
        key = (direction, coarse, fine) if coarse or fine else 0
        if key not in self.high:
            raise OffsetError(f"{self.where}: no reading with the pin high at code "
                              f"{direction * (FINE_PER_COARSE * coarse + fine):+d}")
        return self.high[key]

    @property
    def offset_v(self):
        return self.at(1, 0)

    @property
    def direction(self):
        return -1 if self.offset_v > 0 else 1

    @property
    def coarse_step_v(self):
        """Reading per coarse unit of positive code, from code 0 and coarse 8, as the procedure takes it."""
        return (self.at(self.direction, 8) - self.offset_v) / (self.direction * 8)

    @property
    def fine_step_v(self):
        """Reading per fine unit of positive code, over fine 16 at the coarse code where the search took it."""
        taken = [code.coarse for code, pin, _ in self.readings if pin == 1 and code.fine == 16]
        if not taken:
            raise OffsetError(f"{self.where}: no reading at fine 16")
        coarse = taken[0]
        return (self.at(self.direction, coarse, 16) - self.at(self.direction, coarse)) / (self.direction * 16)

    @property
    def offset_units(self):
        """Signed untrimmed offset in coarse units of the measured step. The bench's offset_ua is its
        magnitude times 1.25 uA."""
        return self.offset_v / self.coarse_step_v

    @property
    def kept(self):
        low = [(code, volts) for code, pin, volts in self.readings if pin == 0]
        if len(low) != 1:
            raise OffsetError(f"{self.where}: {len(low)} readings with the trim pin low, not one")
        return low[0]

    @property
    def residual_a(self):
        return self.kept[1] / LOAD_OHM

    def conductance_s(self, dac):
        """Dc differential conductance of the outputs with the pin high, from the coarse step."""
        return dac.unit_a / self.coarse_step_v - 1 / LOAD_OHM


def read_trim_run(folder):
    folder = Path(folder)
    where = str(folder)
    for name in ("trim.log", "command.log"):
        if not (folder / name).is_file():
            raise OffsetError(f"{where}: no {name}")
    readings, opens = [], {}
    for number, line in enumerate((folder / "trim.log").read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        found = READING.match(line)
        if found:
            value, coarse, fine = int(found["value"]), int(found["coarse"]), int(found["fine"])
            try:
                code = TrimCode(-1 if value < 0 else 1, coarse, fine)
            except ValueError as error:
                raise OffsetError(f"{where}/trim.log line {number}: {error}") from None
            if code.value != value:
                raise OffsetError(f"{where}/trim.log line {number}: code {value} is not coarse {coarse}, fine {fine}")
            readings.append((code, int(found["pin"]), float(found["mv"]) * 1e-3))
            continue
        found = OPEN_OUTPUT.match(line)
        if found:
            opens[float(found["temp"])] = float(found["mv"]) * 1e-3
            continue
        raise OffsetError(f"{where}/trim.log line {number}: not a reading: {line.strip()!r}")
    figures = {}
    for line in (folder / "command.log").read_text(errors="replace").splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found["name"]] = float(found["value"])
            except ValueError:
                raise OffsetError(f"{where}/command.log: {line.strip()!r} is not a number") from None
    run = TrimRun(where, tuple(readings), opens, figures)

    # The log must give the bench's own figures back
    if "offset_ua" not in figures or "residual_na" not in figures:
        raise OffsetError(f"{where}: command.log has no offset_ua or residual_na, so the trim did not finish")
    if not math.isclose(abs(run.offset_units) * COARSE_A * 1e6, figures["offset_ua"], rel_tol=1e-3, abs_tol=1e-4):
        raise OffsetError(f"{where}: trim.log gives an offset of {abs(run.offset_units) * 1.25:.5g} uA, "
                          f"command.log {figures['offset_ua']:.5g} uA")
    if not math.isclose(abs(run.residual_a) * 1e9, figures["residual_na"], rel_tol=1e-3, abs_tol=0.02):
        raise OffsetError(f"{where}: trim.log gives a residual of {abs(run.residual_a) * 1e9:.4g} nA, "
                          f"command.log {figures['residual_na']:.4g} nA")
    if not run.fine_step_v * run.coarse_step_v > 0:
        raise OffsetError(f"{where}: the fine and coarse steps have opposite signs")
    return run


# POPULATION

@dataclass(frozen=True)
class Corner:
    """What the population draws from: the DAC deck's weights and the spreads of the trim runs."""

    dac: Dac
    offset: Spread          # coarse units of the measured step
    conductance: Spread     # S, pin high
    fine_scale: Spread      # fine step over its mean, against the coarse step

    @classmethod
    def of(cls, dac, runs):
        runs = list(runs)
        ratios = numpy.array([run.coarse_step_v / run.fine_step_v for run in runs])
        return cls(dac,
                   Spread.of([run.offset_units for run in runs], "offset"),
                   Spread.of([run.conductance_s(dac) for run in runs], "conductance"),
                   Spread.of(ratios.mean() / ratios, "fine step"))

    def part(self, offset_units, conductance_s, fine_scale=1.0):
        return Part(self.dac.scaled(fine_scale), offset_units * self.dac.unit_a, conductance_s)


@dataclass
class Population:
    offset_units: numpy.ndarray
    within: numpy.ndarray     # offset inside the DAC's full scale
    residual_a: numpy.ndarray  # dc current in 10 kOhm with the pin low, nan where the trim failed
    codes: numpy.ndarray
    failures: dict            # message -> count

    @property
    def trimmed(self):
        return numpy.isfinite(self.residual_a)

    def summary(self):
        residual = numpy.abs(self.residual_a[self.trimmed]) * 1e9
        if residual.size == 0:
            raise OffsetError("no sample of the population was trimmed")
        return {"count": int(self.offset_units.size),
                "within": float(self.within.mean()),
                "trimmed": float(self.trimmed.mean()),
                "mean_na": float(residual.mean()),
                "sigma_na": float(residual.std(ddof=1)),
                "percentiles_na": {str(point): float(numpy.percentile(residual, point)) for point in PERCENTILES},
                "worst_na": float(residual.max()),
                "above_limit": float(numpy.mean(residual > RESIDUAL_LIMIT_A * 1e9))}


def draw(corner, count=SAMPLES, seed=SEED):
    """Untrimmed offsets, conductances and fine steps of a population, each normal and independent."""
    generator = numpy.random.default_rng(seed)
    offsets = generator.normal(corner.offset.mean, corner.offset.sigma, count)
    conductances = generator.normal(corner.conductance.mean, corner.conductance.sigma, count)
    fine_scales = generator.normal(1.0, corner.fine_scale.sigma, count)
    return offsets, conductances, fine_scales


def population(corner, count=SAMPLES, seed=SEED):
    offsets, conductances, fine_scales = draw(corner, count, seed)
    residual = numpy.full(count, numpy.nan)
    codes = numpy.zeros(count, dtype=int)
    failures = {}
    full_scale = corner.dac.full_scale_a
    for index in range(count):
        part = corner.part(offsets[index], conductances[index], fine_scales[index])
        try:
            result = part.trim()
        except TrimError as error:
            message = re.sub(r"[-+]?\d+(\.\d+)?(e[-+]?\d+)?", "N", str(error))
            failures[message] = failures.get(message, 0) + 1
            continue
        residual[index] = result.residual_a
        codes[index] = result.code.value
    within = numpy.abs(offsets * corner.dac.unit_a) <= full_scale
    return Population(offsets, within, residual, codes, failures)


def normal_within(spread, limit):
    """Fraction of a normal population of this spread within +/- limit."""
    def below(x):
        return 0.5 * (1 + math.erf((x - spread.mean) / (spread.sigma * math.sqrt(2))))
    return below(limit) - below(-limit)


def drift(fit, offsets, seed=SEED):
    """Dc shift of each part from its offset by the fit, plus normal scatter of the fit's rms."""
    generator = numpy.random.default_rng(seed + 1)
    offsets = numpy.asarray(offsets, dtype=float)
    return fit(offsets) + generator.normal(0.0, fit.rms, offsets.size)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise OffsetError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise OffsetError(f"{what} is not finite: {value}")
    return value
