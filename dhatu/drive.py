# ---------------------------------------------------------------------------
# drive.py  stepped-drive gain and compression analysis
# ---------------------------------------------------------------------------
"""Gain against output power from a transient with stepped drive.

Gain is the voltage gain 20 log10(|Vout| / |Vin|), where Vout is the
differential voltage across the load and Vin the differential voltage at
the amplifier's input pins.  With equal source and load resistance and a
matched input it equals the power gain to within the input match.

Each step is measured only after the bias node has settled, because the
adaptive bias moves the gain while it climbs.
"""

import dataclasses
import math

import numpy as np
from scipy.interpolate import CubicSpline

from dhatu import MeasurementError

SAMPLES_PER_PERIOD = 64


@dataclasses.dataclass
class Step:
    index: int
    start: float
    stop: float
    settled: float
    periods: int
    bias: float
    vin: complex
    vout: complex
    pout_dbm: float
    gain_db: float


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
# Settling and tone amplitude
# ---------------------------------------------------------------------------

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
    outside = np.flatnonzero(np.abs(running - level) > tolerance)
    first = outside[-1] + 1 if outside.size else 0
    settled = float(grid[first])

    if stop - settled < min_periods * period * (1 - 1e-9):
        raise MeasurementError(
            f"bias node does not settle within {tolerance * 1e3:g} mV with "
            f"{min_periods} periods left in the step from {start:.4g} s")
    return settled, level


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


def power_dbm(amplitude, resistance):
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * resistance) / 1e-3)


def analyse(time, vin, vout, bias, frequency, steps, step_time, delay=0.0,
            load=100.0, tolerance=0.5e-3, tail_periods=10, min_periods=20):
    """Measure every drive step; step k spans delay + k * step_time on."""
    time = np.asarray(time, float)
    period = 1 / frequency
    end = delay + steps * step_time
    if time[-1] < end * (1 - 1e-9):
        raise MeasurementError(f"transient ends at {time[-1]:.4g} s, before "
                               f"the last step ends at {end:.4g} s")

    results = []
    for index in range(steps):
        start = delay + index * step_time
        stop = start + step_time
        settled, level = settle_time(time, bias, start, stop, period,
                                     tolerance, tail_periods, min_periods)
        periods = int(math.floor((stop - settled) / period + 1e-6))

        vin_phasor = tone(time, vin, frequency, settled, periods)
        vout_phasor = tone(time, vout, frequency, settled, periods)
        if abs(vin_phasor) == 0 or abs(vout_phasor) == 0:
            raise MeasurementError(f"step {index} has no {frequency:g} Hz tone")

        results.append(Step(
            index=index, start=start, stop=stop, settled=settled,
            periods=periods, bias=level, vin=vin_phasor, vout=vout_phasor,
            pout_dbm=power_dbm(vout_phasor, load),
            gain_db=20 * math.log10(abs(vout_phasor) / abs(vin_phasor))))
    return results


# ---------------------------------------------------------------------------
# Gain curve
# ---------------------------------------------------------------------------

def gain_at_output(pout_dbm, gain_db, target_dbm=5.0):
    """Gain where output power first reaches target_dbm, interpolated.

    The curve is ordered by rising drive.
    """
    pout = np.asarray(pout_dbm, float)
    gain = np.asarray(gain_db, float)
    if pout[0] >= target_dbm:
        if pout[0] == target_dbm:
            return float(gain[0])
        raise MeasurementError(
            f"the lowest step already gives {pout[0]:.2f} dBm, above "
            f"{target_dbm:g} dBm")

    for index in range(1, len(pout)):
        if pout[index] >= target_dbm:
            fraction = ((target_dbm - pout[index - 1])
                        / (pout[index] - pout[index - 1]))
            return float(gain[index - 1]
                         + fraction * (gain[index] - gain[index - 1]))
    raise MeasurementError(f"the sweep reaches only {pout.max():.2f} dBm, "
                           f"short of {target_dbm:g} dBm")


def compression_point(pout_dbm, gain_db, drop_db=1.0):
    """Output power where gain first falls drop_db below the lowest step's.

    Returns None when the gain never falls that far.  The curve is ordered
    by rising drive.
    """
    pout = np.asarray(pout_dbm, float)
    gain = np.asarray(gain_db, float)
    level = gain[0] - drop_db
    for index in range(1, len(gain)):
        if gain[index] <= level:
            fraction = ((gain[index - 1] - level)
                        / (gain[index - 1] - gain[index]))
            return float(pout[index - 1]
                         + fraction * (pout[index] - pout[index - 1]))
    return None
