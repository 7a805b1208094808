# ---------------------------------------------------------------------------
# sparam.py  S-parameter reduction for the sp bench
# ---------------------------------------------------------------------------
"""Gain, stability and bandwidth of the amplifier from an ngspice .sp sweep.

A plot holds either a 2-port whose ports are already differential (100 ohm),
or a 4-port of single-ended 50 ohm ports ordered rf_inp, rf_inn, rf_outp,
rf_outn.  The 4-port is reduced to its differential-mode 2-port (Sdd,
100 ohm) first.  Every S vector is taken by its name (s_2_1 is the wave
out of port 2 for a wave into port 1), never by its place in the file.
"""

import re

import numpy as np

from dhatu import MeasurementError

# ---------------------------------------------------------------------------
# Measurement settings
# ---------------------------------------------------------------------------

CENTRE_HZ      = 60e9
SWEEP_HZ       = (1e9, 150e9)
PEAK_SEARCH_HZ = (40e9, 80e9)
EDGE_DROP_DB   = 3.0
SLACK          = 1e-9

# Port pairs of the 4-port file, zero-based (positive, negative)
INPUT_PAIR  = (0, 1)
OUTPUT_PAIR = (2, 3)

S_VECTOR = re.compile(r"s_(\d+)_(\d+)$", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Network from a plot
# ---------------------------------------------------------------------------

def has_sparameters(plot):
    return any(S_VECTOR.match(name) for name in plot.names)


def _vectors(plot):
    """{(row, column): name} of the plot's S vectors."""
    found = {}
    for name in plot.names:
        match = S_VECTOR.match(name)
        if match:
            found[int(match[1]), int(match[2])] = name
    return found


def port_numbers(plot, numbers=None):
    """The ports to read, 1-based: those given, or every port of the plot.

    Given numbers pick ports of a larger sweep (2 or 4 of them), in the
    order input, output or rf_inp, rf_inn, rf_outp, rf_outn.
    """
    if numbers is None:
        found = len(_vectors(plot))
        count = {4: 2, 16: 4}.get(found)
        if count is None:
            raise MeasurementError(
                f"plot '{plot.name}' holds {found} S vectors, "
                "not 4 (2-port) or 16 (4-port)")
        numbers = list(range(1, count + 1))
    if len(numbers) not in (2, 4) or len(set(numbers)) != len(numbers):
        raise MeasurementError(f"ports {numbers} are not 2 or 4 different ports")
    return numbers


def scattering_matrix(plot, numbers=None):
    """Return frequency (Hz) and S shaped (points, ports, ports) by name."""
    found = _vectors(plot)
    numbers = port_numbers(plot, numbers)

    ports = len(numbers)
    s = np.empty((len(plot), ports, ports), complex)
    for row, first in enumerate(numbers):
        for column, second in enumerate(numbers):
            name = found.get((first, second))
            if name is None:
                raise MeasurementError(
                    f"plot '{plot.name}' lacks s_{first}_{second}")
            s[:, row, column] = plot[name]

    frequency = np.real(plot["frequency"])
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(
            f"plot '{plot.name}' has no rising frequency sweep")
    if not np.all(np.isfinite(s)):
        raise MeasurementError(f"plot '{plot.name}' holds S values that are "
                               "not finite")
    return frequency, s


def differential_mode(s, pairs=(INPUT_PAIR, OUTPUT_PAIR)):
    """Return Sdd of a single-ended network for (positive, negative) pairs.

    The differential reference impedance is twice the single-ended one.
    """
    ports = s.shape[-1]
    transform = np.zeros((len(pairs), ports))
    for mode, (positive, negative) in enumerate(pairs):
        transform[mode, positive] = 1 / np.sqrt(2)
        transform[mode, negative] = -1 / np.sqrt(2)
    return transform @ s @ transform.T


def two_port(plot, numbers=None):
    """Return frequency and the differential 2-port of a plot."""
    frequency, s = scattering_matrix(plot, numbers)
    if s.shape[-1] == 4:
        s = differential_mode(s)
    return frequency, s


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def magnitude_db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def mu(s):
    """Edwards-Sinsky mu of 2-ports shaped (..., 2, 2)."""
    s11, s12 = s[..., 0, 0], s[..., 0, 1]
    s21, s22 = s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11))
                                      + np.abs(s12 * s21))


def require_span(frequency, low, high):
    if frequency[0] > low * (1 + SLACK) or frequency[-1] < high * (1 - SLACK):
        raise MeasurementError(
            f"sweep {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
            f"does not cover {low / 1e9:g} to {high / 1e9:g} GHz")


def least_mu(frequency, s, band=SWEEP_HZ):
    """Return (mu, frequency in Hz) of the least mu inside band."""
    require_span(frequency, *band)
    inside = np.flatnonzero((frequency >= band[0] * (1 - SLACK))
                            & (frequency <= band[1] * (1 + SLACK)))
    values = mu(s[inside])
    if not np.all(np.isfinite(values)):
        raise MeasurementError("mu is not finite at every point")
    worst = int(np.argmin(values))
    return float(values[worst]), float(frequency[inside[worst]])


def mu_min(frequency, s, band=SWEEP_HZ):
    return least_mu(frequency, s, band)[0]


def s21_db(frequency, s, at=CENTRE_HZ):
    """|S21| in dB at one frequency, interpolated linearly in dB."""
    require_span(frequency, at, at)
    return float(np.interp(at, frequency, magnitude_db(s[:, 1, 0])))


def band_edges(frequency, s, search=PEAK_SEARCH_HZ, drop=EDGE_DROP_DB):
    """Frequencies where |S21| first falls drop dB below its peak in search."""
    gain = magnitude_db(s[:, 1, 0])
    inside = np.flatnonzero((frequency >= search[0] * (1 - SLACK))
                            & (frequency <= search[1] * (1 + SLACK)))
    if inside.size == 0:
        raise MeasurementError(
            f"no sweep point between {search[0] / 1e9:g} and "
            f"{search[1] / 1e9:g} GHz")

    peak = inside[np.argmax(gain[inside])]
    level = gain[peak] - drop
    return (_edge(frequency, gain, peak, level, -1),
            _edge(frequency, gain, peak, level, +1))


def _edge(frequency, gain, peak, level, direction):
    index = peak
    while 0 <= index + direction < len(gain):
        step = index + direction
        if gain[step] <= level:
            fraction = (gain[index] - level) / (gain[index] - gain[step])
            return float(frequency[index]
                         + fraction * (frequency[step] - frequency[index]))
        index = step
    side = "lower" if direction < 0 else "upper"
    raise MeasurementError(f"no -3 dB edge below the S21 peak at "
                           f"{frequency[peak] / 1e9:g} GHz before the {side} "
                           "end of the sweep")


def figures(plot, numbers=None):
    """Return the sp bench figures of one plot, in printing order."""
    frequency, s = two_port(plot, numbers)
    low, high = band_edges(frequency, s)
    stability, unstable_at = least_mu(frequency, s)
    return {"s21_db":     s21_db(frequency, s),
            "mu_min":     stability,
            "mu_min_ghz": unstable_at / 1e9,
            "bw3db_ghz":  (high - low) / 1e9}
