# ---------------------------------------------------------------------------
# pout.py  pout bench post: compression at 5 dBm output
# ---------------------------------------------------------------------------
"""Print gain_drop_db, op1db_dbm, pout_max_dbm and vb_rise_mv.

The raw file holds time, v(in_p), v(in_n), v(out_p), v(out_n) and v(vb) of
a transient whose drive steps up every --step-time.  A relative path is
taken in $SIGNOFF_DIR when it is set.  The per-step table goes to stderr.
"""

import sys

from dhatu import MeasurementError, cli, drive, raw

PROGRAM = "dhatu.pout"
VECTORS = ("time", "v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)", "v(vb)")


def transient_plot(path):
    plots = [plot for plot in raw.read(cli.resolve(path))
             if all(name in plot for name in VECTORS)]
    if len(plots) != 1:
        raise MeasurementError(f"{path}: {len(plots)} plots hold "
                               f"{', '.join(VECTORS)}, expected one")
    return plots[0]


def measure(arguments, notes):
    plot = transient_plot(arguments.rawfile)
    vin = plot["v(in_p)"] - plot["v(in_n)"]
    vout = plot["v(out_p)"] - plot["v(out_n)"]
    steps = drive.analyse(
        plot["time"], vin, vout, plot["v(vb)"], arguments.freq,
        arguments.steps, arguments.step_time, delay=arguments.delay,
        load=arguments.load, tolerance=arguments.tolerance,
        min_periods=arguments.min_periods)

    # Curve by rising drive
    steps.sort(key=lambda step: abs(step.vin))
    notes.extend(report(steps, arguments.source))
    pout = [step.pout_dbm for step in steps]
    gain = [step.gain_db for step in steps]

    small_signal = gain[0]
    at_target = drive.gain_at_output(pout, gain, arguments.target_dbm)
    figures = [("gain_drop_db", small_signal - at_target)]

    op1db = drive.compression_point(pout, gain, 1.0)
    if op1db is None:
        notes.append(f"gain never falls 1 dB below {small_signal:.3f} dB "
                     f"up to {max(pout):.2f} dBm, so op1db_dbm is not printed")
    else:
        figures.append(("op1db_dbm", op1db))

    figures.append(("pout_max_dbm", max(pout)))
    figures.append(("vb_rise_mv", (steps[-1].bias - steps[0].bias) * 1e3))
    return figures


def report(steps, source):
    # Input power assumes a matched input, so it equals |Vin|^2 / 2 Rsource
    lines = ["step  settled_ps  periods  vb_mv      pin_dbm  pout_dbm  gain_db"]
    for step in steps:
        lines.append(
            f"{step.index:4d}  {(step.settled - step.start) * 1e12:10.1f}  "
            f"{step.periods:7d}  {step.bias * 1e3:9.3f}  "
            f"{drive.power_dbm(step.vin, source):7.2f}  "
            f"{step.pout_dbm:8.2f}  {step.gain_db:7.3f}")
    return lines


def main(argv=None):
    parser = cli.Parser(prog=PROGRAM, description=__doc__.splitlines()[0])
    parser.add_argument("rawfile", metavar="RAWFILE")
    parser.add_argument("--freq", type=float, required=True,
                        help="drive frequency in Hz")
    parser.add_argument("--steps", type=int, required=True,
                        help="number of drive steps")
    parser.add_argument("--step-time", type=float, required=True,
                        help="time each drive level is held, in s")
    parser.add_argument("--load", type=float, default=100.0,
                        help="differential load in ohm (default 100)")
    parser.add_argument("--source", type=float, default=100.0,
                        help="differential source in ohm (default 100)")
    parser.add_argument("--delay", type=float, default=0.0,
                        help="start of the first step in s (default 0)")
    parser.add_argument("--tolerance", type=float, default=0.5e-3,
                        help="bias settling band in V (default 0.5e-3)")
    parser.add_argument("--min-periods", type=int, default=20,
                        help="whole periods needed after settling "
                        "(default 20)")
    parser.add_argument("--target-dbm", type=float, default=5.0,
                        help="output power of the gain drop (default 5)")
    arguments = parser.parse_args(argv)

    if arguments.steps < 2 or arguments.freq <= 0 or arguments.step_time <= 0:
        parser.error("need at least 2 steps, a positive frequency "
                     "and a positive step time")
    if arguments.load <= 0 or arguments.source <= 0:
        parser.error("load and source must be positive")
    return cli.run(PROGRAM, lambda notes: measure(arguments, notes))


if __name__ == "__main__":
    sys.exit(main())
