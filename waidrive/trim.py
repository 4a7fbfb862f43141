import math
from dataclasses import dataclass

import numpy

LOAD_OHM = 10e3
COARSE_A = 1.25e-6
FINE_A = 50e-9
FINE_PER_COARSE = 25
COARSE_MAX = 15
FINE_MAX = 31
FULL_SCALE = FINE_PER_COARSE * COARSE_MAX + FINE_MAX

OFFSET_LIMIT_V = 0.25     # DAC full scale of 0.203 V in the load, with margin
RESIDUAL_LIMIT_V = 1e-3   # 100 nA in the load
GAIN_LIMITS = (0.7, 1.4)  # measured DAC step against nominal

PIN_NAMES = ("sign", "c3", "c2", "c1", "c0", "f4", "f3", "f2", "f1", "f0")


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class DacCode:
    """Code of one DAC. A set sign bit sources current into its output."""

    sign: int
    coarse: int
    fine: int

    def __post_init__(self):
        if self.sign not in (0, 1) or not 0 <= self.coarse <= COARSE_MAX or not 0 <= self.fine <= FINE_MAX:
            raise ValueError(f"DAC code out of range: {self.sign} {self.coarse} {self.fine}")

    @property
    def magnitude(self):
        return FINE_PER_COARSE * self.coarse + self.fine

    def bits(self):
        """Pin values as 0 or 1, keyed sign, c3 .. c0, f4 .. f0."""
        values = [self.sign]
        values += [(self.coarse >> bit) & 1 for bit in range(3, -1, -1)]
        values += [(self.fine >> bit) & 1 for bit in range(4, -1, -1)]
        return dict(zip(PIN_NAMES, values))

    def levels(self, vdd):
        """Pin voltages at CMOS levels of the supply."""
        return {name: bit * vdd for name, bit in self.bits().items()}

    def pins(self, prefix):
        """Bits keyed by macro pin name, such as dacp_c3."""
        return {f"{prefix}_{name}": bit for name, bit in self.bits().items()}

    def __str__(self):
        return "".join(str(bit) for bit in self.bits().values())


@dataclass(frozen=True)
class TrimCode:
    """One signed code: +value on the outp DAC and -value on the outn DAC."""

    direction: int   # +1 or -1
    coarse: int
    fine: int

    @property
    def magnitude(self):
        return FINE_PER_COARSE * self.coarse + self.fine

    @property
    def value(self):
        return self.direction * self.magnitude

    @property
    def dacp(self):
        return DacCode(int(self.value > 0), self.coarse, self.fine)

    @property
    def dacn(self):
        return DacCode(int(self.value < 0), self.coarse, self.fine)

    def pins(self):
        return {**self.dacp.pins("dacp"), **self.dacn.pins("dacn")}

    def __int__(self):
        return self.value

    def __str__(self):
        return f"{self.value:+d} (coarse {self.coarse}, fine {self.fine})"


@dataclass(frozen=True)
class TrimResult:
    code: TrimCode
    reading: float          # kept code, V, with the trim pin low where read_in_use is given
    offset_reading: float   # code 0, V
    coarse_step: float      # reading per coarse unit of positive code, V, None if not measured
    readings: tuple         # search readings (TrimCode, V) in the order taken

    @property
    def dacp(self):
        return self.code.dacp

    @property
    def dacn(self):
        return self.code.dacn

    @property
    def offset_coarse(self):
        """Untrimmed offset in coarse units of the DAC, the code-0 reading over the measured coarse step.

        The servo takes the same share of the offset and of every DAC step, and that share cancels
        in the ratio. A reading over the load resistance would keep it. A positive offset is nulled
        by a negative code.
        """
        if not self.offset_reading:
            return 0.0
        return self.offset_reading / self.coarse_step

    @property
    def offset_a(self):
        """Untrimmed offset in amperes, at the nominal 1.25 uA of a coarse unit."""
        return self.offset_coarse * COARSE_A

    @property
    def residual_a(self):
        return self.reading / LOAD_OHM


def _checked(reading, code):
    if reading is None:
        raise TrimError(f"no reading at code {code}")
    if isinstance(reading, bool) or not isinstance(reading, (int, float, numpy.integer, numpy.floating)):
        raise TrimError(f"reading at code {code} is not a number: {reading!r}")
    reading = float(reading)
    if not math.isfinite(reading):
        raise TrimError(f"reading at code {code} is not finite: {reading}")
    return reading


def trim(read, write=None, read_in_use=None):
    """Find the signed code that nulls the dc reading across the 10 kOhm load.

    read(code) applies a TrimCode to both DACs with the trim pin high and
    returns the differential dc reading in volts. read_in_use(code) reads
    the kept code once more with the trim pin low, as the macro is used,
    and that reading is the residual. Without it, as for a macro with no
    servo, the kept search reading is the residual. write(result) is
    called only when the search succeeds. Every failure raises TrimError
    before anything is written. Besides the range and residual limits, the
    reading must move by 0.7 to 1.4 times the nominal step between code 0
    and coarse 8 and over fine 16, which catches a DAC of the wrong sign or
    a step off by a factor of 2. A linear DAC takes at most 7 search
    readings, and the reading with the trim pin low makes 8.
    """
    readings = []
    taken = {}

    def reading_at(code):
        key = (code.direction, code.coarse, code.fine) if code.magnitude else 0
        if key not in taken:
            taken[key] = _checked(read(code), code)
            readings.append((code, taken[key]))
        return taken[key]

    zero = TrimCode(1, 0, 0)
    offset = reading_at(zero)
    if abs(offset) > OFFSET_LIMIT_V:
        raise TrimError(f"code-0 reading {offset:.4g} V is beyond {OFFSET_LIMIT_V} V")
    if offset == 0.0:
        kept, coarse_step = zero, None
    else:
        kept, coarse_step = _search(reading_at, offset)

    reading = reading_at(kept)
    if abs(reading) > RESIDUAL_LIMIT_V:
        raise TrimError(f"kept reading {reading * 1e3:.3f} mV at code {kept.value:+d} is above "
                        f"{RESIDUAL_LIMIT_V * 1e3:g} mV with the trim pin high")

    # READING IN USE
    if read_in_use is not None:
        reading = _checked(read_in_use(kept), kept)
        if abs(reading) > RESIDUAL_LIMIT_V:
            raise TrimError(f"kept code {kept.value:+d} reads {reading * 1e3:.3f} mV with the trim pin low, "
                            f"above {RESIDUAL_LIMIT_V * 1e3:g} mV")

    result = TrimResult(kept, reading, offset, coarse_step, tuple(readings))
    if write is not None:
        write(result)
    return result


def _search(reading_at, offset):
    """The kept code and the measured reading per coarse unit of positive code.

    The coarse code is predicted on the straight line through code 0 and
    coarse 8, and kept if its reading is on the side of the offset and the
    next coarse code is not. The fine code is predicted likewise from fine 0
    and fine 16 at that coarse code, and kept if the reading changes sign
    between it and the next code up. A prediction that fails these readings
    is replaced by a binary search of that stage, bit by bit from the top.
    On a monotonic DAC both ways end on the same code. The kept code is
    whichever of the last two reads closer to zero.
    """
    # A positive code raises the reading
    direction = -1 if offset > 0 else 1

    def at(coarse, fine=0):
        return TrimCode(direction, coarse, fine)

    def same_side(code):
        return reading_at(code) * offset > 0

    # COARSE CODE
    coarse_8 = reading_at(at(8))
    _check_gain(offset, coarse_8, direction * 8 * COARSE_A, "coarse")
    coarse_step = (coarse_8 - offset) / (direction * 8)
    coarse = _short_of(8 * offset / (offset - coarse_8), COARSE_MAX)
    if not same_side(at(coarse)) or coarse < COARSE_MAX and same_side(at(coarse + 1)):
        coarse = _bisect(lambda trial: same_side(at(trial)), 4)

    # FINE CODE
    base = reading_at(at(coarse))
    fine_16 = reading_at(at(coarse, 16))
    _check_gain(base, fine_16, direction * 16 * FINE_A, "fine")
    crossing = 16 * base / (base - fine_16)
    fine = _short_of(crossing, FINE_MAX)
    below = at(coarse, fine)
    above = _next(below)

    # The bench sets the kept code again before it releases the trim pin unless that code was the
    # last one read, so the code predicted to be kept is read last.
    if above is not None and crossing - fine <= 0.5:
        reading_at(above)
    if not same_side(below) or above is not None and same_side(above):
        fine = _bisect(lambda trial: same_side(at(coarse, trial)), 5)

    # LAST TWO CODES
    below = at(coarse, fine)
    above = _next(below)
    if above is None:
        raise TrimError(f"search saturates at code {below.value:+d} without a change of sign")
    if same_side(above):
        raise TrimError(f"reading does not change sign between codes {below.value:+d} and {above.value:+d}")
    kept = below if abs(reading_at(below)) <= abs(reading_at(above)) else above
    return kept, coarse_step


def _short_of(crossing, top):
    """Last whole code before the predicted crossing, within 0 .. top."""
    return min(max(math.ceil(crossing) - 1, 0), top)


def _bisect(same_side, bits):
    """Highest code still on the side of the offset, bit by bit from the top."""
    code = 0
    for bit in range(bits - 1, -1, -1):
        if same_side(code | 1 << bit):
            code |= 1 << bit
    return code


def _next(code):
    """The next code up in magnitude, None at full scale."""
    if code.fine < FINE_MAX:
        return TrimCode(code.direction, code.coarse, code.fine + 1)
    if code.coarse < COARSE_MAX:
        return TrimCode(code.direction, code.coarse + 1, 0)
    return None


def _check_gain(start, end, current, name):
    expected = current * LOAD_OHM
    gain = (end - start) / expected
    if not GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1]:
        raise TrimError(f"{name} step moves the reading by {gain:.3g} times its nominal "
                        f"{abs(expected) * 1e3:.3g} mV, so the DAC or its sign is wrong")
