# ---------------------------------------------------------------------------
# drive.py  stepped-drive transducer gain and compression
# ---------------------------------------------------------------------------
"""Transducer gain against output power from a transient with stepped drive.

Gain is load power over the power available from the source, taken from
the source's open-circuit voltage, so it compares directly with S21 for
ports of the same resistance.  Each step is measured only once every bias
node and the output amplitude have settled, because the adaptive bias
moves the gain while it climbs and the output follows it.  The HBTs heat
themselves with a time constant far longer than the bias's, so a step is
also refused while its slope, carried over several thermal time constants,
would leave the settling band.
"""

import dataclasses
import math

import numpy as np
from scipy.interpolate import CubicSpline

from dhatu import MeasurementError

SAMPLES_PER_PERIOD = 64

# self-heating of an npn13G2 Nx 1 unit: rth 11.3 kK/W, cth 0.43 pJ/K
THERMAL_TAU = 4.9e-9
DRIFT_HORIZON = 3 * THERMAL_TAU

# Gain and slopes read over the end of each step. Deep in compression the
# one-period amplitude wanders by 0.02 dB, which over 3 ns leaves 0.025 dB of
# noise in the slope carried over the horizon.
WINDOW = 3e-9


class Unsettled(MeasurementError):
    """A drive step has not settled within its bands."""


@dataclasses.dataclass
class Step:
    index: int
    start: float
    stop: float
    level: float
    bias_settled: float
    output_settled: float
    settled: float
    periods: int
    bias: dict
    drift: dict
    vs: complex
    vout: complex
    pavail_dbm: float
    pout_dbm: float
    gain_db: float


# ---------------------------------------------------------------------------
# Power and gain
# ---------------------------------------------------------------------------

def power_dbm(amplitude, resistance):
    """Power of a peak amplitude across a resistance, in dBm."""
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * resistance) / 1e-3)


def available_dbm(open_circuit, source):
    """Available power of a source of open-circuit peak amplitude, in dBm."""
    return 10 * math.log10(abs(open_circuit) ** 2 / (8 * source) / 1e-3)


def transducer_gain_db(open_circuit, output, source=100.0, load=100.0):
    """Load power over the source's available power, in dB."""
    if abs(open_circuit) == 0 or abs(output) == 0:
        raise MeasurementError("transducer gain of a zero amplitude")
    return power_dbm(output, load) - available_dbm(open_circuit, source)


def prewarped(frequency, step):
    """Tone frequency that a trapezoidal transient at a fixed step answers as
    the circuit answers frequency.

    The rule maps s to (2 / h) (z - 1) / (z + 1), so a tone at f is seen as
    tan(pi f h) / (pi h), and this returns the inverse of that map.
    """
    if step <= 0:
        raise ValueError("the time step must be positive")
    return math.atan(math.pi * frequency * step) / (math.pi * step)


# ---------------------------------------------------------------------------
# Resampling
# ---------------------------------------------------------------------------

def resample(time, values, grid):
    """Cubic-spline values at grid from the samples around it."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    slack = 1e-9 * abs(grid[-1])
    if grid[0] < time[0] - slack or grid[-1] > time[-1] + slack:
        raise MeasurementError(
            f"signal spans {time[0]:.4g} to {time[-1]:.4g} s, "
            f"not {grid[0]:.4g} to {grid[-1]:.4g} s")

    low = max(np.searchsorted(time, grid[0], "right") - 3, 0)
    high = min(np.searchsorted(time, grid[-1], "left") + 3, len(time))
    segment_time = time[low:high]
    segment_values = values[low:high]

    # ngspice repeats a time point at breakpoints, and a spline needs
    # strictly rising abscissae, so only the last of equal times is kept.
    keep = np.append(np.diff(segment_time) > 0, True)
    segment_time = segment_time[keep]
    segment_values = segment_values[keep]
    if len(segment_time) < 4:
        raise MeasurementError("too few time points to resample")
    return CubicSpline(segment_time, segment_values)(grid)


def uniform_grid(start, stop, period, samples=SAMPLES_PER_PERIOD):
    spacing = period / samples
    count = int(math.floor((stop - start) / spacing + 1e-6))
    return start + spacing * np.arange(count + 1)


# ---------------------------------------------------------------------------
# Drive steps
# ---------------------------------------------------------------------------

def find_steps(time, drive, min_duration, relative=1e-6):
    """Return (start, stop, level) of every flat, non-zero span of drive.

    drive is the envelope of the source, piecewise linear with flat steps.
    Spans shorter than min_duration are ramps or glitches and are dropped.
    """
    time = np.asarray(time, float)
    drive = np.asarray(drive, float)
    if len(time) != len(drive) or len(time) < 2:
        raise MeasurementError("drive envelope has too few points")
    if not np.all(np.isfinite(drive)):
        raise MeasurementError("drive envelope is not finite")

    tolerance = relative * max(float(np.max(np.abs(drive))), 1e-12)
    flat = np.abs(np.diff(drive)) <= tolerance
    steps = []
    index = 0
    while index < len(flat):
        if not flat[index]:
            index += 1
            continue
        first = index
        while index < len(flat) and flat[index]:
            index += 1
        start, stop = time[first], time[index]
        level = float(np.mean(drive[first:index + 1]))
        if stop - start < min_duration or abs(level) <= tolerance:
            continue

        # A step still running at either end of the run may be cut short
        if first == 0 or index == len(flat):
            raise MeasurementError(
                f"the drive step from {start:.4g} to {stop:.4g} s reaches "
                f"the {'start' if first == 0 else 'end'} of the transient")
        steps.append((float(start), float(stop), level))
    return steps


# ---------------------------------------------------------------------------
# Settling and tone amplitude
# ---------------------------------------------------------------------------

def _settled_from(grid, deviation, tolerance):
    outside = np.flatnonzero(deviation > tolerance)
    first = outside[-1] + 1 if outside.size else 0
    if first >= len(deviation):
        return None
    return float(grid[first])


def settle_time(time, bias, start, stop, period, tolerance=0.5e-3,
                tail_periods=10, min_periods=20,
                samples=SAMPLES_PER_PERIOD):
    """Return (time, level) at which the bias node has settled in a step.

    The level is the mean over the last tail_periods of the step.  The node
    is settled from the first time after which its one-period running mean
    stays within tolerance of that level.  The running mean is used because
    the bias node carries ripple at the drive frequency, which a sample by
    sample test would read as never settling.
    """
    grid = uniform_grid(start, stop, period, samples)
    values = resample(time, bias, grid)
    if len(grid) < (tail_periods + 1) * samples:
        raise MeasurementError("step is shorter than its settling tail")

    level = float(np.mean(values[-1 - tail_periods * samples:-1]))
    running = np.convolve(values, np.full(samples, 1 / samples), "valid")
    settled = _settled_from(grid, np.abs(running - level), tolerance)

    if settled is None or stop - settled < min_periods * period * (1 - 1e-9):
        raise Unsettled(
            f"bias node does not settle within {tolerance * 1e3:g} mV with "
            f"{min_periods} periods left in the step from {start:.4g} s")
    return settled, level


def amplitude_settle_time(time, values, frequency, start, stop,
                          tolerance_db=0.05, tail_periods=10, min_periods=20,
                          samples=SAMPLES_PER_PERIOD):
    """Return the time from which a tone's one-period amplitude has settled.

    The amplitude of each one-period window is its single-bin DFT at
    frequency.  The final level is their mean over the last tail_periods,
    and the tone has settled from the first window after which every
    window stays within tolerance_db of it.
    """
    period = 1 / frequency
    grid = uniform_grid(start, stop, period, samples)
    if len(grid) < (tail_periods + 1) * samples:
        raise MeasurementError("step is shorter than its settling tail")

    window = resample(time, values, grid)
    mixed = window * np.exp(-2j * np.pi * frequency * (grid - start))
    running = 2 * np.abs(np.convolve(mixed, np.full(samples, 1 / samples),
                                     "valid"))
    level = float(np.mean(running[-1 - tail_periods * samples:-1]))
    if level <= 0:
        raise MeasurementError(f"no {frequency:g} Hz tone in the step from "
                               f"{start:.4g} s")

    with np.errstate(divide="ignore"):
        deviation = np.abs(20 * np.log10(running / level))
    settled = _settled_from(grid, deviation, tolerance_db)
    if settled is None or stop - settled < min_periods * period * (1 - 1e-9):
        raise Unsettled(
            f"output amplitude does not settle within {tolerance_db:g} dB "
            f"with {min_periods} periods left in the step from {start:.4g} s")
    return settled


def running_mean(time, values, start, stop, period, samples=SAMPLES_PER_PERIOD):
    """One-period running mean from start to stop, at each window's centre."""
    grid = uniform_grid(start, stop, period, samples)
    running = np.convolve(resample(time, values, grid),
                          np.full(samples, 1 / samples), "valid")
    return grid[:len(running)] + period / 2, running


def running_amplitude_db(time, values, frequency, start, stop,
                         samples=SAMPLES_PER_PERIOD):
    """One-period amplitude of a tone in dB, at each window's centre."""
    period = 1 / frequency
    grid = uniform_grid(start, stop, period, samples)
    mixed = resample(time, values, grid) * np.exp(-2j * np.pi * frequency * (grid - start))
    running = 2 * np.abs(np.convolve(mixed, np.full(samples, 1 / samples), "valid"))
    if np.min(running) <= 0:
        raise MeasurementError(f"no {frequency:g} Hz tone from {start:.4g} s")
    return grid[:len(running)] + period / 2, 20 * np.log10(running)


def slope(centres, values):
    """Least-squares slope of values against time."""
    offset = centres - np.mean(centres)
    return float(np.dot(offset, values - np.mean(values)) / np.dot(offset, offset))


def tone(time, values, frequency, start, periods,
         samples=SAMPLES_PER_PERIOD):
    """Complex peak amplitude at frequency over whole periods from start.

    The signal is resampled uniformly and taken through a single-bin DFT,
    which rejects DC and every harmonic below the sampling rate.
    """
    period = 1 / frequency
    grid = start + (period / samples) * np.arange(periods * samples)
    window = resample(time, values, grid)
    phase = np.exp(-2j * np.pi * frequency * (grid - start))
    return complex(2 * np.mean(window * phase))


def peak(time, values, frequency, start, periods,
         samples=SAMPLES_PER_PERIOD):
    """Largest value over whole periods from start, resampled finely."""
    grid = start + (1 / frequency / samples) * np.arange(periods * samples + 1)
    return float(np.max(resample(time, values, grid)))


# ---------------------------------------------------------------------------
# Step analysis
# ---------------------------------------------------------------------------

def _step(index, start, stop, level, time, vs, vout, biases, period, frequency, source,
          load, tolerance, tolerance_db, tail_periods, min_periods, level_tolerance, window,
          horizon):
    """One flat step of analyse, or Unsettled."""
    bias_settled, levels = start, {}
    for name, values in biases.items():
        settled, levels[name] = settle_time(
            time, values, start, stop, period, tolerance, tail_periods,
            min_periods)
        bias_settled = max(bias_settled, settled)
    output_settled = amplitude_settle_time(
        time, vout, frequency, start, stop, tolerance_db, tail_periods,
        min_periods)
    settled = max(bias_settled, output_settled, stop - window)
    periods = int(math.floor((stop - settled) / period + 1e-6))

    # thermal tail: slopes over the window, carried over the horizon
    drift = {}
    for name, values in biases.items():
        centres, running = running_mean(time, values, settled, stop, period)
        drift[name] = slope(centres, running) * horizon
        if abs(drift[name]) > tolerance:
            raise Unsettled(
                f"step {index}: {name} drifts {drift[name] * 1e3:+.3f} mV over "
                f"{horizon * 1e9:.3g} ns at the end of the step from {start:.4g} s, "
                f"beyond {tolerance * 1e3:g} mV")
    centres, running = running_amplitude_db(time, vout, frequency, settled, stop)
    drift["output"] = slope(centres, running) * horizon
    if abs(drift["output"]) > tolerance_db:
        raise Unsettled(
            f"step {index}: the output drifts {drift['output']:+.3f} dB over "
            f"{horizon * 1e9:.3g} ns at the end of the step from {start:.4g} s, "
            f"beyond {tolerance_db:g} dB")

    vs_phasor = tone(time, vs, frequency, settled, periods)
    vout_phasor = tone(time, vout, frequency, settled, periods)
    if abs(abs(vs_phasor) / abs(level) - 1) > level_tolerance:
        raise MeasurementError(
            f"step {index}: source amplitude {abs(vs_phasor):.4g} V "
            f"against an envelope of {abs(level):.4g} V")

    return Step(
        index=index, start=start, stop=stop, level=level,
        bias_settled=bias_settled, output_settled=output_settled,
        settled=settled, periods=periods, bias=levels, drift=drift,
        vs=vs_phasor, vout=vout_phasor,
        pavail_dbm=available_dbm(vs_phasor, source),
        pout_dbm=power_dbm(vout_phasor, load),
        gain_db=transducer_gain_db(vs_phasor, vout_phasor, source, load))


def analyse(time, vs, vout, biases, drive, frequency, source=100.0, load=100.0,
            tolerance=0.5e-3, tolerance_db=0.05, tail_periods=10,
            min_periods=20, level_tolerance=0.01, window=WINDOW,
            horizon=DRIFT_HORIZON, refused=None):
    """Measure every flat step of the drive envelope.

    vs is the source's differential open-circuit voltage, vout the
    differential voltage across the load, and biases maps a name to each
    bias node to be watched.  A step is read over its last window, once
    every bias node is within tolerance and the output within tolerance_db
    of their levels at the step's end.  Over that window each slope,
    carried over horizon, must stay within the same bands, or the step has
    not settled thermally.  A step whose measured source amplitude strays
    from the envelope by more than level_tolerance (relative) fails,
    because then the envelope does not describe the drive.  A step that has
    not settled fails the analysis, or, when refused is a list, is left out
    and its reason appended there.
    """
    time = np.asarray(time, float)
    if not isinstance(biases, dict) or not biases:
        raise MeasurementError("no bias node to watch")
    period = 1 / frequency
    spans = find_steps(time, drive, (tail_periods + min_periods) * period)
    if not spans:
        raise MeasurementError("the drive envelope has no flat step")

    results = []
    for index, (start, stop, level) in enumerate(spans):
        try:
            results.append(_step(index, start, stop, level, time, vs, vout, biases, period,
                                 frequency, source, load, tolerance, tolerance_db,
                                 tail_periods, min_periods, level_tolerance, window, horizon))
        except Unsettled as error:
            if refused is None:
                raise
            refused.append(f"step {index}: {error}" if not str(error).startswith("step")
                           else str(error))
    return results


# ---------------------------------------------------------------------------
# Gain curve
# ---------------------------------------------------------------------------

def value_at_output(pout_dbm, values, target_dbm=5.0):
    """Value where output power first reaches target_dbm, interpolated.

    The curve is ordered by rising drive.
    """
    pout = np.asarray(pout_dbm, float)
    values = np.asarray(values, float)
    if pout[0] >= target_dbm:
        if pout[0] == target_dbm:
            return float(values[0])
        raise MeasurementError(
            f"the lowest step already gives {pout[0]:.2f} dBm, above "
            f"{target_dbm:g} dBm")

    for index in range(1, len(pout)):
        if pout[index] >= target_dbm:
            fraction = ((target_dbm - pout[index - 1])
                        / (pout[index] - pout[index - 1]))
            return float(values[index - 1]
                         + fraction * (values[index] - values[index - 1]))
    raise MeasurementError(f"the sweep reaches only {pout.max():.2f} dBm, "
                           f"short of {target_dbm:g} dBm")


def compression_point(pout_dbm, gain_db, reference_db, drop_db=1.0):
    """Output power where gain first falls drop_db below reference_db.

    Returns None when the gain never falls that far.  The curve is ordered
    by rising drive, and its lowest step must lie above the level.
    """
    pout = np.asarray(pout_dbm, float)
    gain = np.asarray(gain_db, float)
    level = reference_db - drop_db
    if gain[0] <= level:
        raise MeasurementError(
            f"the lowest step's gain {gain[0]:.3f} dB is already "
            f"{drop_db:g} dB below {reference_db:.3f} dB")
    for index in range(1, len(gain)):
        if gain[index] <= level:
            fraction = ((gain[index - 1] - level)
                        / (gain[index - 1] - gain[index]))
            return float(pout[index - 1]
                         + fraction * (pout[index] - pout[index - 1]))
    return None
