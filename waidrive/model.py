import cmath
import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

FREQUENCY_HZ = 80e3
LOAD_OHM = 2e3
BLOCKING_F = 10e-9    # a side, in series with the load

# Figures that each block's bench gives, as plain real or complex numbers at FREQUENCY_HZ
BLOCKS = {
    "tc_stage": ("rin_ohm",),             # XRINP and XRINN in series
    "out_stage": ("k_p", "k_n"),          # output current per current of M5 and of M6
    "tc_loop": ("loop_gain",),            # return ratio at vf of the p half
    "outputs": ("zout_ohm",),             # differential, input held
}


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Transconductance:
    ratio: complex
    rin_ohm: complex
    loop_gain: complex
    zout_ohm: complex
    zload_ohm: complex

    @property
    def ideal_s(self):
        return self.ratio / self.rin_ohm

    @property
    def loop_share(self):
        if math.isinf(abs(self.loop_gain)):
            return 1.0
        return self.loop_gain / (1 + self.loop_gain)

    @property
    def load_share(self):
        if math.isinf(abs(self.zout_ohm)):
            return 1.0
        return self.zout_ohm / (self.zout_ohm + self.zload_ohm)

    @property
    def gm_s(self):
        return self.ideal_s * self.loop_share * self.load_share


def load_impedance(frequency=FREQUENCY_HZ, resistance=LOAD_OHM, capacitance=BLOCKING_F):
    """The load between the outputs, the resistor and both blocking capacitors in series."""
    return complex(resistance) + 2 / (2j * math.pi * frequency * capacitance)


def figure(results, block, name, infinite=False):
    """One figure of a block's results, refused unless it is a finite number."""
    figures = results.get(block)
    if figures is None:
        raise ModelError(f"block {block} gave no results, so its figure {name} is missing")
    if not isinstance(figures, Mapping):
        raise ModelError(f"block {block}: results are not named figures, so {name} cannot be read: {figures!r}")
    if name not in figures:
        raise ModelError(f"block {block} gave no figure {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, numbers.Number):
        raise ModelError(f"block {block}: figure {name} is not a number: {value!r}")
    value = complex(value)
    if cmath.isnan(value) or (cmath.isinf(value) and not infinite):
        raise ModelError(f"block {block}: figure {name} is not finite: {value}")
    return value


def transconductance(results, zload_ohm=None):
    """Gm = (K / Rin) T / (1 + T) Zout / (Zout + Zload), with K the mean of the two halves."""
    ratio_p = figure(results, "out_stage", "k_p")
    ratio_n = figure(results, "out_stage", "k_n")
    rin = figure(results, "tc_stage", "rin_ohm")
    if rin.real <= 0:
        raise ModelError(f"block tc_stage: figure rin_ohm must have a positive real part, not {rin}")

    # An ideal loop or output can be given as infinite
    loop_gain = figure(results, "tc_loop", "loop_gain", infinite=True)
    zout = figure(results, "outputs", "zout_ohm", infinite=True)
    if loop_gain == -1:
        raise ModelError("block tc_loop: figure loop_gain is -1, where the closed loop has no gain")
    zload = load_impedance() if zload_ohm is None else complex(zload_ohm)
    return Transconductance((ratio_p + ratio_n) / 2, rin, loop_gain, zout, zload)


def error_pct(model_s, transistors_s):
    """Distance of the model's |Gm| from the transistors', in percent of the latter."""
    reference = abs(transistors_s)
    if not reference > 0 or math.isinf(reference):
        raise ModelError(f"the transistors' Gm must be finite and nonzero, not {transistors_s}")
    return 100 * abs(abs(model_s) - reference) / reference
