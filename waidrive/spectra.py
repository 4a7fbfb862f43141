import math
import re
from collections.abc import Mapping
from dataclasses import dataclass

import numpy

from waidrive.model import FREQUENCY_HZ, load_impedance

NOISE_HZ = 100e3
ZOUT_HZ = 500e3
MATCH_REL = 1e-9    # a sweep point counts as a frequency within this
SUM_REL = 1e-6      # the blocks' shares must add up to the total within this

SWEEPS = ("frequency_hz", "loop_gain", "zout_ohm", "servo_s", "gm_s")

# Noise blocks by the instance path of their generators, the Magic extraction as one block
BLOCK_PATHS = {
    "tc_stage": ("xdut.xloops.xtc.",),
    "bias": ("xdut.xloops.xbias.",),
    "dc_servo": ("xdut.xloops.xservo.",),
    "trim_dac": ("xdut.xloops.xdacp.", "xdut.xloops.xdacn."),
    "waidrive_core": ("xdut.xloops.xcore.",),
}
INPUT_RESISTORS = ("rsp", "rsn")
BLOCKS = (*BLOCK_PATHS, "input", "references")


class SpectraError(Exception):
    pass


def sweep_index(frequency, wanted):
    """Index of the sweep point at the wanted frequency, which must be on the sweep."""
    frequency = numpy.asarray(frequency, dtype=float)
    if frequency.size == 0:
        raise SpectraError("the sweep has no points")
    index = int(numpy.argmin(abs(frequency - wanted)))
    if abs(frequency[index] - wanted) > MATCH_REL * wanted:
        raise SpectraError(f"the sweep has no point at {wanted:g} Hz (nearest {frequency[index]:.9g} Hz)")
    return index


# SWEEPS FROM A RECORD

def _values(record, name):
    if name not in record:
        raise SpectraError(f"the sweeps have no {name}")
    value = record[name]
    try:
        if isinstance(value, Mapping):
            if set(value) != {"real", "imag"}:
                raise SpectraError(f"sweep {name} is not a real and an imaginary part")
            real = numpy.asarray(value["real"], dtype=float)
            imag = numpy.asarray(value["imag"], dtype=float)
            if real.shape != imag.shape:
                raise SpectraError(f"sweep {name}: {real.size} real parts and {imag.size} imaginary parts")
            array = real + 1j * imag
        else:
            array = numpy.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise SpectraError(f"sweep {name} is not a list of numbers") from None
    if array.ndim != 1 or not numpy.all(numpy.isfinite(array)):
        raise SpectraError(f"sweep {name} is not a list of finite numbers")
    return array


def read_sweeps(record):
    """The sweeps of a model record (its "sweeps" entry), checked."""
    if not isinstance(record, Mapping):
        raise SpectraError("the sweeps are not a table of named lists")
    sweeps = {name: _values(record, name) for name in SWEEPS}
    frequency = sweeps["frequency_hz"]
    if numpy.iscomplexobj(frequency) or frequency.size < 2:
        raise SpectraError("sweep frequency_hz must hold two or more real frequencies")
    if not numpy.all(numpy.diff(frequency) > 0) or frequency[0] <= 0:
        raise SpectraError("sweep frequency_hz must rise from above 0 Hz")
    for name in SWEEPS[1:]:
        if sweeps[name].size != frequency.size:
            raise SpectraError(f"sweep {name} has {sweeps[name].size} points, not the {frequency.size} "
                               "of frequency_hz")
        sweeps[name] = sweeps[name].astype(complex)
    sweep_index(frequency, FREQUENCY_HZ)
    return sweeps


def interpolate(frequency, values, wanted):
    """A complex sweep between its points, its log magnitude and phase straight in log frequency."""
    frequency = numpy.asarray(frequency, dtype=float)
    values = numpy.asarray(values, dtype=complex)
    wanted = numpy.atleast_1d(numpy.asarray(wanted, dtype=float))
    if numpy.any(wanted < frequency[0] * (1 - MATCH_REL)) or numpy.any(wanted > frequency[-1] * (1 + MATCH_REL)):
        raise SpectraError(f"{wanted.min():g} to {wanted.max():g} Hz lies outside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if numpy.any(values == 0):
        raise SpectraError("a sweep point is zero, so its logarithm is undefined")
    magnitude = numpy.interp(numpy.log(wanted), numpy.log(frequency), numpy.log(abs(values)))
    phase = numpy.interp(numpy.log(wanted), numpy.log(frequency), numpy.unwrap(numpy.angle(values)))
    return numpy.exp(magnitude + 1j * phase)


def transistor_zout(sweeps, wanted):
    """The transistors' Zout at one frequency, from the sweep's two nearest points."""
    return complex(interpolate(sweeps["frequency_hz"], sweeps["zout_ohm"], wanted)[0])


# OUTPUT ADMITTANCE MODEL

@dataclass(frozen=True)
class Servo:
    gdc_s: float
    corner_hz: float
    second_hz: float = math.inf    # a second pole, where the sweep shows one

    def admittance(self, frequency):
        frequency = numpy.asarray(frequency, dtype=float)
        return self.gdc_s / ((1 + 1j * frequency / self.corner_hz) * (1 + 1j * frequency / self.second_hz))


@dataclass(frozen=True)
class Output:
    g_s: float        # G_o, the rest of the output: out_stage, common-mode sense, DACs
    c_f: float        # C_o
    servo: Servo

    def admittance(self, frequency):
        """G_o + j w C_o + Y_servo(f)."""
        frequency = numpy.asarray(frequency, dtype=float)
        value = self.g_s + 2j * math.pi * frequency * self.c_f + self.servo.admittance(frequency)
        return complex(value) if value.ndim == 0 else value

    def zout(self, frequency):
        return 1 / self.admittance(frequency)


# Decade points of the sweep that the servo is fitted to, below the first pole and around it
SERVO_FIT_HZ = (0.8, 8.0, 80.0, 800.0, 8e3)


def fit_servo(frequency, servo_s, points=SERVO_FIT_HZ, second=True):
    """G_dc and poles of the servo from a few sweep points.

    1/Y is a polynomial in jf, (1 + jf/f1)(1 + jf/f2) / G_dc, so its coefficients follow from a
    linear least-squares fit. A second pole whose fit is not real and positive is dropped.
    """
    indices = [sweep_index(frequency, point) for point in points]
    f = numpy.asarray(frequency, dtype=float)[indices]
    inverse = 1 / numpy.asarray(servo_s, dtype=complex)[indices]
    order = 2 if second and len(indices) >= 3 else 1
    columns = numpy.column_stack([(1j * f) ** power for power in range(order + 1)])
    coefficients = numpy.linalg.lstsq(columns, inverse, rcond=None)[0].real
    if not coefficients[0] > 0:
        raise SpectraError(f"the servo's resistance at dc fits to {coefficients[0]:.3g} Ohm, not a positive one")
    gdc = 1 / coefficients[0]
    if order == 2 and coefficients[2] > 0 and coefficients[1] ** 2 > 4 * coefficients[0] * coefficients[2]:
        # 1/f1 + 1/f2 = a1/a0 and 1/(f1 f2) = a2/a0
        poles = sorted(-numpy.roots(coefficients[::-1]).real)
        return Servo(gdc, float(poles[0]), float(poles[1]))
    if not coefficients[1] > 0:
        raise SpectraError("the servo's admittance does not fall with frequency, so it has no corner")
    if order == 2:
        return fit_servo(frequency, servo_s, points, second=False)
    return Servo(gdc, coefficients[0] / coefficients[1])


def distance_pct(model, transistors):
    """Distance of the model's complex value from the transistors', in percent of the latter's magnitude.

    It is complex so that a wrong sign shows as plainly as a wrong magnitude.
    """
    reference = abs(complex(transistors))
    if not reference > 0 or math.isinf(reference):
        raise SpectraError(f"the transistors' figure must be finite and nonzero, not {transistors}")
    return 100 * abs(complex(model) - complex(transistors)) / reference


def fit_output(sweeps):
    """G_o and C_o from the 80 kHz point, less the servo, and the servo's fit."""
    frequency = sweeps["frequency_hz"]
    at = sweep_index(frequency, FREQUENCY_HZ)
    rest = 1 / sweeps["zout_ohm"][at] - sweeps["servo_s"][at]
    if not rest.imag > 0:
        raise SpectraError(f"the output less its servo is not capacitive at 80 kHz ({rest:.4g} S)")
    return Output(rest.real, rest.imag / (2 * math.pi * frequency[at]), fit_servo(frequency, sweeps["servo_s"]))


# NOISE

@dataclass(frozen=True)
class Shares:
    frequency: numpy.ndarray
    total: numpy.ndarray     # load current density, A/rtHz
    blocks: dict             # each block's share of it

    def at(self, wanted):
        index = sweep_index(self.frequency, wanted)
        return {block: float(values[index]) for block, values in self.blocks.items()}

    def total_at(self, wanted):
        return float(self.total[sweep_index(self.frequency, wanted)])

    def encoded(self):
        return {"frequency_hz": self.frequency.tolist(), "total_a": self.total.tolist(),
                "blocks_a": {block: values.tolist() for block, values in self.blocks.items()}}


def read_shares(record):
    """The noise shares of a model record (its "noise" entry), checked."""
    if not isinstance(record, Mapping):
        raise SpectraError("the noise shares are not a table")
    for name in ("frequency_hz", "total_a", "blocks_a"):
        if name not in record:
            raise SpectraError(f"the noise shares have no {name}")
    frequency = _values(record, "frequency_hz")
    total = _values(record, "total_a")
    if not isinstance(record["blocks_a"], Mapping) or set(record["blocks_a"]) != set(BLOCKS):
        raise SpectraError(f"the noise shares must name the blocks {', '.join(BLOCKS)}")
    blocks = {block: _values(record["blocks_a"], block) for block in BLOCKS}
    if numpy.iscomplexobj(frequency) or not numpy.all(numpy.diff(frequency) > 0) or frequency.size < 3:
        raise SpectraError("the noise frequencies must be three or more, rising")
    for name, values in (("total_a", total), *blocks.items()):
        if values.shape != frequency.shape or numpy.iscomplexobj(values) or numpy.any(values < 0):
            raise SpectraError(f"noise share {name} is not one density at each of {frequency.size} frequencies")
    summed = numpy.sqrt(sum(values ** 2 for values in blocks.values()))
    if not numpy.allclose(summed, total, rtol=SUM_REL, atol=0):
        raise SpectraError("the noise shares of the blocks do not add up to the total")
    return Shares(frequency, total, blocks)


@dataclass(frozen=True)
class Corner:
    sweeps: dict
    output: Output
    shares: Shares
    noise: "Noise"


def corner_model(record):
    """The model of one corner, fitted again from the sweeps and noise shares of its model record."""
    if not isinstance(record, Mapping):
        raise SpectraError("the model record is not a table")
    for name in ("sweeps", "noise"):
        if name not in record:
            raise SpectraError(f"the model record has no {name}, so it was written before the spectra were")
    sweeps = read_sweeps(record["sweeps"])
    output = fit_output(sweeps)
    shares = read_shares(record["noise"])
    zout = interpolate(sweeps["frequency_hz"], sweeps["zout_ohm"], shares.frequency)
    return Corner(sweeps, output, shares, fit_noise(shares, zout, output))


def block_of(generator):
    """The block of a noise generator named as ngspice names it (onoise_n.xdut.xloops.xtc.xm1...)."""
    name = generator[len("onoise_"):]
    for block, paths in BLOCK_PATHS.items():
        if any(path in name for path in paths):
            return block
    if "xdut." in name:
        raise SpectraError(f"noise generator {generator} lies in no known block")
    if name in INPUT_RESISTORS:
        return "input"
    return "references"


def noise_blocks(vectors):
    """Each block's share of the load current noise, from a raw file's (name, values) pairs."""
    named = dict(vectors)
    for wanted in ("frequency", "onoise_spectrum"):
        if wanted not in named:
            raise SpectraError(f"the noise results hold no {wanted}")
    frequency = numpy.asarray(named["frequency"], dtype=float)
    total = numpy.asarray(named["onoise_spectrum"], dtype=float)

    # ngspice lists each device's total and then its parts (onoise_r1, onoise_r1_thermal, ...)
    generators = [name for name, _ in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    listed = set(generators)
    devices = [name for name in dict.fromkeys(generators) if not _parents(name, listed)]
    if not devices:
        raise SpectraError("the noise results hold no generators")

    power = {block: numpy.zeros_like(frequency) for block in BLOCKS}
    for name in devices:
        values = numpy.asarray(named[name], dtype=float)
        power[block_of(name)] += values ** 2
    summed = numpy.sqrt(sum(power.values()))
    if not numpy.allclose(summed, total, rtol=SUM_REL, atol=0):
        worst = int(numpy.argmax(abs(summed / total - 1)))
        raise SpectraError(f"the blocks add up to {summed[worst]:.6g} A/rtHz at {frequency[worst]:g} Hz, "
                           f"not the total {total[worst]:.6g}")
    return Shares(frequency, total, {block: numpy.sqrt(values) for block, values in power.items()})


def _parents(name, listed):
    """Generators listed under shorter names that this one extends, as a part extends its device."""
    return [name[:match.start()] for match in re.finditer("_", name) if name[:match.start()] in listed]


def rss(*densities):
    """Densities of independent sources, added in power."""
    return math.sqrt(sum(value ** 2 for value in densities))


EXPONENTS = numpy.round(numpy.arange(0.5, 2.5001, 0.005), 3)    # of the flicker term, searched


def _terms(frequency, power, exponent):
    """White power and flicker coefficient for one exponent, neither negative, and their relative misfit.

    Each point is weighted by its power, so that the fit holds in relative terms over three decades.
    """
    columns = numpy.column_stack([numpy.ones_like(frequency), frequency ** -exponent]) / power[:, None]
    target = numpy.ones_like(power)
    best = None
    for used in ((0, 1), (0,), (1,)):
        solution = numpy.zeros(2)
        solution[list(used)] = numpy.linalg.lstsq(columns[:, used], target, rcond=None)[0]
        if numpy.any(solution < 0):
            continue
        misfit = float(numpy.sum((columns @ solution - target) ** 2))
        if best is None or misfit < best[2]:
            best = (float(solution[0]), float(solution[1]), misfit)
    return best


def fit_white_flicker(frequency, density, exponents=EXPONENTS):
    """White power W, flicker coefficient F and exponent a of a density, P = W + F / f^a.

    a is searched over exponents, and W and F follow from least squares on the power.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    if frequency.size < 3:
        raise SpectraError("a white and a flicker term with its exponent need three or more frequencies")
    if not numpy.all(power > 0):
        raise SpectraError("a density to fit must be positive at every frequency")
    fits = [(*_terms(frequency, power, exponent), float(exponent)) for exponent in numpy.atleast_1d(exponents)]
    white, flicker, _, exponent = min(fits, key=lambda fit: fit[2])
    return white, flicker, exponent


@dataclass(frozen=True)
class Noise:
    output: Output
    terms: dict       # block: (white A^2/Hz, flicker coefficient, exponent), of the short-circuit current
    zload_ohm: complex = None

    def load_share(self, frequency):
        zout = self.output.zout(frequency)
        zload = load_impedance(frequency) if self.zload_ohm is None else self.zload_ohm
        return zout / (zout + zload)

    def block(self, block, frequency):
        white, flicker, exponent = self.terms[block]
        return math.sqrt(white + flicker / frequency ** exponent) * abs(self.load_share(frequency))

    def density(self, frequency):
        return rss(*(self.block(block, frequency) for block in self.terms))


def fit_noise(shares, zout_transistors, output):
    """White and flicker terms of each block's short-circuit current, from its share of the load current.

    The transistors' Zout at each noise frequency takes the shares back to the short circuit.
    """
    zout = numpy.asarray(zout_transistors, dtype=complex)
    if zout.shape != shares.frequency.shape:
        raise SpectraError(f"{zout.size} Zout points for {shares.frequency.size} noise frequencies")
    loads = numpy.array([load_impedance(frequency) for frequency in shares.frequency])
    back = abs((zout + loads) / zout)
    terms = {}
    for block, values in shares.blocks.items():
        if numpy.all(values == 0):
            terms[block] = (0.0, 0.0, 1.0)
            continue
        terms[block] = fit_white_flicker(shares.frequency, values * back)
    return Noise(output, terms)
