# ---------------------------------------------------------------------------
# ring.py  even_mode bench post: decay of centre-tap ringing
# ---------------------------------------------------------------------------
"""Print the decay of the ringing that follows each common-mode kick.

Each kick is given as NAME:VECTOR:TIME, and its response is read from TIME
to the next kick or the end of the run.  The first peak is the largest
excursion within --first seconds of the kick.  The figure is the largest
excursion in the same direction after the response has swung back across
its resting value, over the first peak: the ratio of the second peak to the
first for a single decaying mode, and above 1 for a growing one.  A response
that never swings back gives 0, and a tap that is already swinging by a
tenth of the first peak before its kick gives at least 1.
"""

import sys

import numpy as np

from dhatu import MeasurementError, cli, raw

PROGRAM = "dhatu.ring"

# Excursions below this are taken as no response, so a kick that misses its
# node fails instead of reading as a quiet tap.
FLOOR_V = 1e-5

# Fraction of the first peak that the response must pass on the far side of
# rest to count as a swing back, so that solver noise is not ringing.
SWING = 0.01

# A tap that already swings by this fraction of the first peak before its
# kick is oscillating, whatever follows, so its figure is raised to 1.
UNREST = 0.1


def unrest(time, values, start, span):
    """Peak-to-peak swing over span before start, where the run holds it."""
    before = (time >= start - span) & (time <= start)
    if before.sum() < 2:
        return None
    return float(np.ptp(values[before]))


def decay(time, values, start, stop, first):
    """Return (ratio, first peak, time of the later peak or None)."""
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(
            f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, "
            f"not the window {start:.4g} to {stop:.4g} s")
    if not start < start + first < stop:
        raise MeasurementError("the first-peak span does not fit the window")

    rest = np.interp(start, time, values)
    inside = (time >= start) & (time <= stop)
    moment, excursion = time[inside], values[inside] - rest
    early = moment <= start + first
    if early.sum() < 3:
        raise MeasurementError(f"fewer than 3 points within {first:.3g} s of the kick")

    peak_index = int(np.argmax(np.abs(np.where(early, excursion, 0.0))))
    peak = abs(excursion[peak_index])
    if peak < FLOOR_V:
        raise MeasurementError(
            f"the kick at {start:.4g} s moves the node by {peak:.3g} V only")

    # same direction as the first peak is positive from here on
    signed = np.sign(excursion[peak_index]) * excursion[peak_index:]
    back = np.nonzero(signed < -SWING * peak)[0]
    if back.size == 0:
        return 0.0, peak, None
    later = signed[back[0]:]
    later_index = int(np.argmax(later))
    ratio = max(float(later[later_index]), 0.0) / peak
    return ratio, peak, float(moment[peak_index + back[0] + later_index])


def parse_kick(text):
    """NAME:VECTOR:TIME, for example drv:v(vcc_drv):50e-12."""
    parts = text.split(":")
    if len(parts) != 3 or not parts[0] or not parts[1]:
        raise MeasurementError(f"kick '{text}' is not NAME:VECTOR:TIME")
    try:
        moment = float(parts[2])
    except ValueError:
        raise MeasurementError(f"kick '{text}' has no time") from None
    return parts[0], parts[1], moment


def measure(arguments, notes):
    kicks = sorted((parse_kick(text) for text in arguments.kick),
                   key=lambda kick: kick[2])
    plots = [plot for plot in raw.read(cli.resolve(arguments.rawfile))
             if "time" in plot]
    if len(plots) != 1:
        raise MeasurementError(
            f"{arguments.rawfile}: {len(plots)} transient plots, expected 1")
    plot = plots[0]
    time = plot["time"].real
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{arguments.rawfile}: time runs backwards")

    results = []
    for number, (name, vector, start) in enumerate(kicks):
        stop = kicks[number + 1][2] if number + 1 < len(kicks) else time[-1]
        values = plot[vector].real
        ratio, peak, later = decay(time, values, start, stop, arguments.first)
        swing = unrest(time, values, start, arguments.first)
        if swing is not None and swing > SWING * peak:
            notes.append(f"{name}: not at rest before the kick, {swing * 1e3:.3f} mV "
                         f"peak to peak over the {arguments.first * 1e12:.0f} ps before it")
            if swing > UNREST * peak:
                ratio = max(ratio, 1.0)
        if later is None:
            notes.append(f"{name}: first peak {peak * 1e3:.3f} mV, "
                         f"no swing back across rest, so no ringing")
        else:
            notes.append(f"{name}: first peak {peak * 1e3:.3f} mV, largest later "
                         f"peak {ratio * peak * 1e3:.3f} mV at "
                         f"{(later - start) * 1e12:.1f} ps after the kick")
        results.append((f"ring_ratio_{name}", ratio))
    results.append(("ring_ratio", max(value for _, value in results)))
    return results


def main(argv=None):
    parser = cli.Parser(prog=PROGRAM, description=__doc__.splitlines()[0])
    parser.add_argument("rawfile", help="ngspice raw file of the transient")
    parser.add_argument("--kick", action="append", required=True,
                        metavar="NAME:VECTOR:TIME", help="one kick and its node")
    parser.add_argument("--first", type=float, default=40e-12,
                        help="span after a kick that holds its first peak, s")
    arguments = parser.parse_args(argv)
    return cli.run(PROGRAM, lambda notes: measure(arguments, notes))


if __name__ == "__main__":
    sys.exit(main())
