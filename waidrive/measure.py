import math
from dataclasses import dataclass

import numpy

POINTS_PER_PERIOD = 1024   # resampled grid
MIN_RAW_PER_PERIOD = 32    # raw points a period, for harmonics up to 10
LOW_PHASE_RANGE = (-135.0, 45.0)


class MeasureError(Exception):
    pass


def _real(name, values):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} has non-finite values")
    return array


def _waveform(time, value):
    time = _real("time", time)
    value = _real("value", value)
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points and value {value.size}")
    if time.size < 2:
        raise MeasureError("waveform has fewer than two points")
    step = numpy.diff(time)
    if numpy.any(step < 0):
        raise MeasureError("time is not increasing")

    # ngspice repeats a time point at some breakpoints, so keep the last of each
    keep = numpy.append(step > 0, True)
    return time[keep], value[keep]


def _window(time, value, start, stop):
    time, value = _waveform(time, value)
    if not start < stop:
        raise MeasureError(f"window {start} to {stop} is empty")
    span = stop - start
    if start < time[0] - 1e-9 * span or stop > time[-1] + 1e-9 * span:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the data "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    edges = numpy.interp([start, stop], time, value)
    return (numpy.concatenate(([start], time[inside], [stop])),
            numpy.concatenate(([edges[0]], value[inside], [edges[1]])))


def last_periods(time, frequency, periods):
    """Window of the last whole number of periods of a waveform."""
    time = _real("time", time)
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError(f"bad frequency {frequency} or periods {periods}")
    stop = float(time[-1])
    start = stop - periods / frequency
    if start < time[0] - 1e-9 / frequency:
        raise MeasureError(f"waveform of {stop - time[0]:.6g} s is shorter than {periods} periods")
    return max(start, float(time[0])), stop


def thd_pct(time, value, frequency, periods, harmonics=10):
    """THD in percent over the last whole number of periods, harmonics 2 to 10."""
    start, stop = last_periods(time, frequency, periods)
    window_time, window_value = _window(time, value, start, stop)
    if window_time.size - 1 < MIN_RAW_PER_PERIOD * periods:
        raise MeasureError(f"{window_time.size} points in {periods} periods are too few")

    count = int(periods) * POINTS_PER_PERIOD
    grid = start + (stop - start) * numpy.arange(count) / count
    spectrum = numpy.fft.rfft(numpy.interp(grid, window_time, window_value)) / count
    amplitude = numpy.abs(spectrum[[int(periods) * k for k in range(1, harmonics + 1)]])

    fundamental = amplitude[0]
    if not fundamental > 1e-12 * (numpy.max(numpy.abs(window_value)) + 1e-300):
        raise MeasureError("fundamental is zero")
    return 100.0 * math.sqrt(numpy.sum(amplitude[1:] ** 2)) / fundamental


def peak_to_peak(time, value, start, stop):
    _, window_value = _window(time, value, start, stop)
    return float(numpy.max(window_value) - numpy.min(window_value))


def mean(time, value, start, stop):
    """Time average, because ngspice steps are not uniform."""
    window_time, window_value = _window(time, value, start, stop)
    area = numpy.sum(numpy.diff(window_time) * (window_value[1:] + window_value[:-1]) / 2)
    return float(area / (stop - start))


def dc_shift(time, value, operating_point, start, stop):
    """Mean over the window less the operating-point value."""
    operating_point = float(operating_point)
    if not math.isfinite(operating_point):
        raise MeasureError("operating-point value is not finite")
    return mean(time, value, start, stop) - operating_point


@dataclass(frozen=True)
class Settling:
    time: float        # from start to the last exit from the band
    settled: bool      # False when the waveform ends outside the band


def settling_time(time, deviation, start, band):
    """Time after start at which |deviation| last leaves the band, interpolated.

    A waveform still outside the band at its last point has not settled, and
    its settling time is the whole window after start.
    """
    time, deviation = _waveform(time, deviation)
    if not band > 0:
        raise MeasureError(f"band {band} must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    after = time >= start
    window_time, magnitude = time[after], numpy.abs(deviation[after])
    outside = numpy.flatnonzero(magnitude > band)
    if outside.size == 0:
        return Settling(0.0, True)
    last = outside[-1]
    if last == magnitude.size - 1:
        return Settling(float(window_time[-1] - start), False)
    share = (magnitude[last] - band) / (magnitude[last] - magnitude[last + 1])
    crossing = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return Settling(float(crossing - start), True)


@dataclass(frozen=True)
class Margin:
    crossover_hz: float
    margin_deg: float
    crossings: tuple   # (Hz, degrees) of every unity crossing


def phase_margin(frequency, loop_gain):
    """Phase margin of a loop gain T that is positive real at dc for negative feedback.

    The margin is 180 degrees plus the phase of T at the unity crossing, with
    the phase unwrapped from the lowest frequency and both interpolated in log
    frequency. When T crosses unity more than once, the lowest margin over all
    crossings is returned with its frequency, and every crossing is listed.
    A phase outside -135 to +45 degrees at the lowest frequency means a probe
    of the wrong sense or a loop that is not negative feedback, and fails.
    """
    frequency = _real("frequency", frequency)
    try:
        gain = numpy.asarray(loop_gain, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"loop gain is not numeric: {error}") from None
    if gain.ndim != 1 or gain.size != frequency.size:
        raise MeasureError("loop gain and frequency differ in shape")
    if gain.size < 2:
        raise MeasureError("loop gain has fewer than two points")
    if not numpy.all(numpy.isfinite(gain)):
        raise MeasureError("loop gain has non-finite values")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and increasing")
    if numpy.any(gain == 0):
        raise MeasureError("loop gain is zero at some frequency")

    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if not LOW_PHASE_RANGE[0] < phase[0] < LOW_PHASE_RANGE[1]:
        raise MeasureError(f"loop gain phase is {phase[0]:.1f} degrees at {frequency[0]:.4g} Hz, "
                           "which is not negative feedback")

    log_f = numpy.log10(frequency)
    log_gain = numpy.log10(numpy.abs(gain))
    crossings = []
    above = log_gain >= 0
    for k in numpy.flatnonzero(above[:-1] != above[1:]):
        share = log_gain[k] / (log_gain[k] - log_gain[k + 1])
        at = 10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))
        crossings.append((float(at), float(180.0 + phase[k] + share * (phase[k + 1] - phase[k]))))
    if not crossings:
        raise MeasureError("loop gain never crosses unity")

    worst = min(crossings, key=lambda crossing: crossing[1])
    return Margin(worst[0], worst[1], tuple(crossings))


@dataclass(frozen=True)
class Floor:
    frequency_hz: float
    margin_deg: float


def phase_floor(frequency, loop_gain):
    """Least distance of the phase from -180 degrees wherever |T| is at least 1.

    The phase is unwrapped from the lowest frequency as in phase_margin, and
    the unity crossings count with their interpolated margins, so the floor is
    never above the phase margin. A loop whose floor lies well below its
    margin is conditionally stable: an overload that compresses the gain can
    move the crossing down to the frequency of the floor.
    """
    margin = phase_margin(frequency, loop_gain)
    frequency = _real("frequency", frequency)
    gain = numpy.asarray(loop_gain, dtype=complex)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    above = numpy.abs(gain) >= 1
    candidates = [(float(f), float(180.0 + p)) for f, p in zip(frequency[above], phase[above])]
    candidates += list(margin.crossings)
    worst = min(candidates, key=lambda candidate: candidate[1])
    return Floor(worst[0], worst[1])


def tian_loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run, node="plus"):
    """Loop gain by Tian's method from two .ac runs of one probe.

    The probe is a voltage source `Vprobe x y dc 0 ac 1` in the loop wire and
    a current source `Iprobe 0 x dc 0 ac 1` into its plus node (node="plus"),
    or `Iprobe 0 y dc 0 ac 1` into its minus node (node="minus"), each driven
    in its own run. The arguments are the voltage of the node that Iprobe
    drives and i(Vprobe), both of the voltage-injection run, then the same of
    the current-injection run. With A, B, C, D for them in that order,

        T = Q / (1 - Q),  Q = 2 (B C - A D) + A + D  (plus)
                          Q = 2 (B C - A D) - A - D  (minus),

    which is the return ratio, positive real at dc in a negative-feedback loop
    and the same whichever side of the break the driver is on. The method is
    that of M. Tian et al., "Striving for Small-Signal Stability" (IEEE
    Circuits and Devices Magazine, 2001), in the two-run form described on
    F. Wiedmann's page "Loop Gain Simulation".
    """
    if node not in ("plus", "minus"):
        raise MeasureError(f"probe node must be plus or minus, not {node}")
    arrays = []
    for name, values in (("v of the voltage run", v_voltage_run), ("i of the voltage run", i_voltage_run),
                         ("v of the current run", v_current_run), ("i of the current run", i_current_run)):
        try:
            array = numpy.asarray(values, dtype=complex)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name} is not numeric: {error}") from None
        if not numpy.all(numpy.isfinite(array)):
            raise MeasureError(f"{name} has non-finite values")
        arrays.append(array)
    a, b, c, d = arrays
    if not a.shape == b.shape == c.shape == d.shape:
        raise MeasureError("the four probe vectors differ in shape")
    sense = 1 if node == "plus" else -1
    q = 2 * (b * c - a * d) + sense * (a + d)
    if numpy.any(q == 1):
        raise MeasureError("probe vectors give an infinite loop gain")
    return q / (1 - q)
