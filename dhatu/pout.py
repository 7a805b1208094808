# ---------------------------------------------------------------------------
# pout.py  pout bench post: compression against S21
# ---------------------------------------------------------------------------
"""Print the compression figures of a stepped-drive transient against S21.

The first raw file is the transient, holding time, the open-circuit source
nodes v(src_p) and v(src_n), the load nodes v(out_p) and v(out_n), the
drive envelope v(drive) (differential open-circuit peak), the bias nodes
v(vb1) of the driver and v(vb) of the output stage, and the collector-emitter voltages v(vce_ce1), v(vce_cb1), v(vce_ce2)
and v(vce_cb2).  The second is the small-signal analysis with the same
source and load nodes.  Relative paths are taken in $SIGNOFF_DIR when it is
set.  The per-step table goes to stderr.
"""

import sys

import numpy as np

from dhatu import MeasurementError, cli, drive, raw

PROGRAM = "dhatu.pout"
PORTS = ("v(src_p)", "v(src_n)", "v(out_p)", "v(out_n)")
DEVICES = {"vce_ce1": "stage 1 common emitter",
           "vce_cb1": "stage 1 common base",
           "vce_ce2": "stage 2 common emitter",
           "vce_cb2": "stage 2 common base"}
BIASES = ("v(vb1)", "v(vb)")
TRANSIENT = ("time", *PORTS, "v(drive)", *BIASES,
             *(f"v({name})" for name in DEVICES))
SMALL_SIGNAL = ("frequency", *PORTS)


def only_plot(path, names):
    plots = [plot for plot in raw.read(cli.resolve(path))
             if all(name in plot for name in names)]
    if len(plots) != 1:
        raise MeasurementError(f"{path}: {len(plots)} plots hold "
                               f"{', '.join(names)}, expected one")
    return plots[0]


def small_signal_gain(path, frequency, source, load):
    """Transducer gain in dB at frequency from an AC plot."""
    plot = only_plot(path, SMALL_SIGNAL)
    sweep = np.real(plot["frequency"])
    nearest = int(np.argmin(np.abs(sweep - frequency)))
    if abs(sweep[nearest] / frequency - 1) > 1e-6:
        raise MeasurementError(f"{path}: no point at {frequency:g} Hz")
    if not plot.is_complex:
        raise MeasurementError(f"{path}: plot '{plot.name}' is not complex")
    vs = plot["v(src_p)"][nearest] - plot["v(src_n)"][nearest]
    vout = plot["v(out_p)"][nearest] - plot["v(out_n)"][nearest]
    return drive.transducer_gain_db(vs, vout, source, load)


def measure(arguments, notes):
    s21 = small_signal_gain(arguments.acfile, arguments.freq,
                            arguments.source, arguments.load)
    tone = arguments.freq
    if arguments.step is not None:
        tone = drive.prewarped(arguments.freq, arguments.step)
    plot = only_plot(arguments.rawfile, TRANSIENT)
    vs = plot["v(src_p)"] - plot["v(src_n)"]
    vout = plot["v(out_p)"] - plot["v(out_n)"]
    steps = drive.analyse(
        plot["time"], vs, vout, {name: plot[name] for name in BIASES}, plot["v(drive)"],
        tone, source=arguments.source, load=arguments.load,
        tolerance=arguments.tolerance, tolerance_db=arguments.tolerance_db,
        min_periods=arguments.min_periods)
    if len(steps) != arguments.steps:
        raise MeasurementError(f"the drive envelope holds {len(steps)} "
                               f"steps, not {arguments.steps}")

    # Curve by rising drive
    steps.sort(key=lambda step: step.pavail_dbm)
    peaks = {name: [drive.peak(plot["time"], plot[f"v({name})"],
                               tone, step.settled, step.periods)
                    for step in steps]
             for name in DEVICES}
    notes.append(f"small-signal transducer gain {s21:.3f} dB at "
                 f"{arguments.freq / 1e9:g} GHz, tone at {tone / 1e9:.4f} GHz")
    notes.extend(report(steps, peaks))

    pout = [step.pout_dbm for step in steps]
    gain = [step.gain_db for step in steps]
    target = arguments.target_dbm
    at_target = drive.value_at_output(pout, gain, target)
    figures = [("gain_drop_db", abs(at_target - s21))]

    op1db = drive.compression_point(pout, gain, s21, 1.0)
    if op1db is None:
        notes.append(f"gain never falls 1 dB below S21 up to "
                     f"{max(pout):.2f} dBm, so op1db_dbm is not printed "
                     f"and lies above pout_max_dbm")
    else:
        figures.append(("op1db_dbm", op1db))
    figures.append(("pout_max_dbm", max(pout)))
    figures.append(("lowest_step_err_db", gain[0] - s21))

    # Peak collector-emitter voltage where the output reaches the target
    at_output = {name: drive.value_at_output(pout, values, target)
                 for name, values in peaks.items()}
    for name, value in at_output.items():
        notes.append(f"{DEVICES[name]} peak Vce {value:.3f} V at "
                     f"{target:g} dBm")
    figures.append(("vce_ce_peak_v",
                    max(at_output["vce_ce1"], at_output["vce_ce2"])))
    figures.append(("vce_cb_peak_v",
                    max(at_output["vce_cb1"], at_output["vce_cb2"])))
    figures.append(("vb_rise_mv", (steps[-1].bias["v(vb)"] - steps[0].bias["v(vb)"]) * 1e3))

    # Overdrive: peaks where the gain has fallen 3 dB
    op3db = drive.compression_point(pout, gain, s21, 3.0)
    if op3db is not None:
        pavail = [step.pavail_dbm for step in steps]
        notes.append(f"3 dB compression at {op3db:.2f} dBm output, "
                     f"{drive.value_at_output(pout, pavail, op3db):.2f} dBm "
                     f"available")
        for name, values in peaks.items():
            value = drive.value_at_output(pout, values, op3db)
            notes.append(f"{DEVICES[name]} peak Vce {value:.3f} V at "
                         f"3 dB compression")
        figures.append(("op3db_dbm", op3db))
    return figures


def report(steps, peaks):
    lines = ["step  bias_ps  output_ps  periods  vb1_mv    vb_mv     pavail_dbm  "
             "pout_dbm  gain_db  vce_max_v  drift_vb1_mv  drift_vb_mv  drift_db"]
    for row, step in enumerate(steps):
        vce = max(values[row] for values in peaks.values())
        lines.append(
            f"{step.index:4d}  {(step.bias_settled - step.start) * 1e12:7.1f}  "
            f"{(step.output_settled - step.start) * 1e12:9.1f}  "
            f"{step.periods:7d}  {step.bias['v(vb1)'] * 1e3:8.3f}  "
            f"{step.bias['v(vb)'] * 1e3:8.3f}  "
            f"{step.pavail_dbm:10.2f}  {step.pout_dbm:8.2f}  "
            f"{step.gain_db:7.3f}  {vce:9.3f}  {step.drift['v(vb1)'] * 1e3:12.3f}  "
            f"{step.drift['v(vb)'] * 1e3:11.3f}  {step.drift['output']:8.3f}")
    return lines


def main(argv=None):
    parser = cli.Parser(prog=PROGRAM, description=__doc__.splitlines()[0])
    parser.add_argument("rawfile", metavar="RAWFILE",
                        help="transient raw file")
    parser.add_argument("acfile", metavar="ACFILE",
                        help="small-signal raw file")
    parser.add_argument("--freq", type=float, required=True,
                        help="drive frequency in Hz")
    parser.add_argument("--step", type=float,
                        help="fixed time step of the transient in s; the "
                        "tone is then pre-warped for the trapezoidal rule")
    parser.add_argument("--steps", type=int, required=True,
                        help="number of drive steps in the envelope")
    parser.add_argument("--load", type=float, default=100.0,
                        help="differential load in ohm (default 100)")
    parser.add_argument("--source", type=float, default=100.0,
                        help="differential source in ohm (default 100)")
    parser.add_argument("--tolerance", type=float, default=0.5e-3,
                        help="bias settling band in V (default 0.5e-3)")
    # In the top steps the one-period amplitude wanders by 0.02 dB at a
    # 1 ps step, which a tighter band would read as never settling.
    parser.add_argument("--tolerance-db", type=float, default=0.05,
                        help="output amplitude settling band in dB "
                        "(default 0.05)")
    parser.add_argument("--min-periods", type=int, default=20,
                        help="whole periods needed after settling "
                        "(default 20)")
    parser.add_argument("--target-dbm", type=float, default=5.0,
                        help="output power of the gain drop (default 5)")
    arguments = parser.parse_args(argv)

    if arguments.steps < 2 or arguments.freq <= 0:
        parser.error("need at least 2 steps and a positive frequency")
    if arguments.load <= 0 or arguments.source <= 0:
        parser.error("load and source must be positive")
    if arguments.step is not None and arguments.step <= 0:
        parser.error("the time step must be positive")
    if arguments.tolerance <= 0 or arguments.tolerance_db <= 0:
        parser.error("settling bands must be positive")
    return cli.run(PROGRAM, lambda notes: measure(arguments, notes))


if __name__ == "__main__":
    sys.exit(main())
