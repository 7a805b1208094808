# ---------------------------------------------------------------------------
# model.py  behavioural model fitted to the chain at one corner
# ---------------------------------------------------------------------------
"""Fit the Verilog-A model to the transistor chain at the corner that
signoff names, sweep the model at 60 GHz and print its figures.

Run from the project's root as the model bench's command; it works in
$SIGNOFF_DIR beside the corner's header.spice and cells.spice.  Every
simulation must finish and every block result must be present and finite,
or the bench fails with one line on stderr.  A drive step that has not
settled is left out of the fits and counted in refused_steps, and a failed
probe at the other end of the temperature range leaves the temperature
coefficients out, with temperature_fit at 0.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import integrate, optimize

from dhatu import MeasurementError, cli, drive
from dhatu.pout import only_plot

PROGRAM = "dhatu.model"
FREQUENCY = 60e9
STEP = 1e-12
SOURCE = LOAD = 100.0
TARGET_DBM = 5.0
BAND = (50e9, 70e9)
BIAS_TAU = 0.1e-9
TIMEOUT = 1800
TROUBLE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|measure .* failed", re.IGNORECASE | re.MULTILINE)
PORTS = ("v(src_p)", "v(src_n)", "v(out_p)", "v(out_n)")
BIASES = ("v(vb1)", "v(vb)")

# Chain drive steps, dB against the 0 dB step, and their lengths. The post
# refuses a step whose slope, carried over three of the HBTs' 4.9 ns
# thermal time constants, leaves its band. At fast the gain creeps about
# 0.02 dB a step with a 10 ns tail, and the tails of a ladder add up, so a
# step is 12 ns; the top step, deep in compression, wanders by about
# 0.005 dB rms, so it is 16 ns. The first two bracket 5 dBm output at every
# corner.
CHAIN_STEPS = ((-0.5, 12e-9), (1.5, 12e-9), (4.0, 16e-9))

# held chain, for limit and knee
HELD_STEPS = ((1.5, 12e-9), (4.0, 12e-9))

# model sweep at 60 GHz
SWEEP_DB = np.arange(-20.0, 8.01, 0.5)
SWEEP_HOLD = 1.2e-9

# a held chain must keep the adaptive chain's 60 GHz network
HOLD_S21_TOLERANCE = 0.05


# ---------------------------------------------------------------------------
# Simulations
# ---------------------------------------------------------------------------

ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([\d.eE+-]+)")
ngspice_seconds = []


def simulate(folder, deck, log_name):
    """Run one ngspice deck in folder; return its log, failing on trouble."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                            text=True, timeout=TIMEOUT)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    ngspice_seconds.extend(float(value) for value in ANALYSIS_TIME.findall(log))
    trouble = TROUBLE.search(log)
    if result.returncode != 0 or trouble:
        found = trouble.group(0) if trouble else f"exit status {result.returncode}"
        raise MeasurementError(f"{folder.name}/{deck}: {found.strip()} (see {log_name})")
    return log


def envelope_card(levels_db, lengths, ramp=0.1e-9, start=0.5e-9):
    """PWL envelope source of flat steps, in units of the 0 dB drive."""
    points = [(0.0, 0.0), (start, 0.0)]
    time = start
    for level, length in zip(levels_db, lengths):
        value = 10 ** (level / 20)
        points += [(time + ramp, value), (time + length, value)]
        time += length
    stop = time + ramp
    points.append((stop, 0.0))
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"venv envelope 0 pwl({text})\n", stop


def chain_run(folder, root, header, steps, held, anchor_dbm=TARGET_DBM, probe=False):
    """Chain deck in folder with the given header.

    The stepped run's 0 dB step gives anchor_dbm at S21. Returns the trim
    code, and for a probe run the chain's saturated output in dBm, its
    60 GHz power over the probe's last 0.5 ns.
    """
    folder.mkdir(exist_ok=True)
    target = folder / "cells.spice"
    if not target.exists():
        target.symlink_to(folder.parent / "cells.spice")
    levels, lengths = zip(*steps)
    card, stop = envelope_card(levels, lengths)
    (folder / "header.spice").write_text(header)
    (folder / "model_steps.inc").write_text(
        card + f".param tstop={stop:.6g} held={held} probe={int(probe)} "
        f"anchor_dbm={anchor_dbm:.6g}\n")
    text = (root / "benches" / "model_chain.sp").read_text().replace("$ROOT", str(root))
    (folder / "model_chain.sp").write_text(text)
    log = simulate(folder, "model_chain.sp", "model_chain.log")
    found = re.findall(r"^trim_code\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"the chain run in {folder.name} printed trim_code "
                               f"{len(found)} times")
    printed = {"trim_code": float(found[0])}
    if probe:
        plot = only_plot(folder / "model_probe.raw", ("time", "v(out_p)", "v(out_n)"))
        tone = drive.prewarped(FREQUENCY, STEP)
        amplitude = drive.tone(plot["time"], plot["v(out_p)"] - plot["v(out_n)"], tone,
                               1.0e-9, int(0.5e-9 * tone))
        printed["saturated_dbm"] = drive.power_dbm(amplitude, LOAD)
    return printed


def anchor(saturated_dbm):
    """Output of the 0 dB step: 5 dBm, or 2 dB under saturation if lower."""
    return min(TARGET_DBM, saturated_dbm - 2.0)


def stepped(path, tone, biases=BIASES, horizon=drive.DRIFT_HORIZON, refused=None):
    """Flat steps of a stepped-drive transient, by rising drive.

    Steps that have not settled fail the run, or, when refused is a list,
    are left out and listed there.
    """
    plot = only_plot(path, ("time", *PORTS, "v(drive)", *biases))
    vs = plot["v(src_p)"] - plot["v(src_n)"]
    vout = plot["v(out_p)"] - plot["v(out_n)"]
    steps = drive.analyse(plot["time"], vs, vout, {name: plot[name] for name in biases},
                          plot["v(drive)"], tone, source=SOURCE, load=LOAD, horizon=horizon,
                          refused=refused)
    return sorted(steps, key=lambda step: step.pavail_dbm)


def read_steps(folder, tone, expected, refused):
    """Settled steps of a chain run, by rising drive; refusals go to refused."""
    steps = stepped(folder / "model_chain.raw", tone, refused=refused)
    if len(steps) + len(refused) != len(expected):
        raise MeasurementError(f"the {folder.name} chain run holds "
                               f"{len(steps) + len(refused)} steps, not {len(expected)}")
    return steps


def band(path):
    """Transducer gain in dB against frequency from the AC sweep."""
    plot = only_plot(path, ("frequency", *PORTS))
    frequency = np.real(plot["frequency"])
    vs = plot["v(src_p)"] - plot["v(src_n)"]
    vout = plot["v(out_p)"] - plot["v(out_n)"]
    gain = np.array([drive.transducer_gain_db(a, b, SOURCE, LOAD) for a, b in zip(vs, vout)])
    return frequency, gain


def at_60ghz(frequency, gain):
    nearest = int(np.argmin(np.abs(frequency - FREQUENCY)))
    if abs(frequency[nearest] / FREQUENCY - 1) > 1e-6:
        raise MeasurementError("the AC sweep holds no point at 60 GHz")
    return float(gain[nearest])


# ---------------------------------------------------------------------------
# Model equations
# ---------------------------------------------------------------------------

def resonator(frequency, centre_hz, q):
    ratio = np.asarray(frequency) / centre_hz
    return 1 / np.sqrt(1 + (q * (ratio - 1 / ratio)) ** 2)


def band_db(frequency, gain_db, centre1_hz, q1, centre2_hz, q2):
    """Gain of the model's resonator pair, gain_db at 60 GHz."""
    shape = resonator(frequency, centre1_hz, q1) * resonator(frequency, centre2_hz, q2)
    reference = resonator(FREQUENCY, centre1_hz, q1) * resonator(FREQUENCY, centre2_hz, q2)
    return gain_db + 20 * np.log10(shape / reference)


def limited(linear, limit, knee):
    return linear / (1 + abs(linear / limit) ** (2 * knee)) ** (0.5 / knee)


def lifted_limit(held_limit, bias_lift, envelope):
    """Limit of the adaptive model, bounded by (1 + bias_lift) held_limit."""
    return held_limit * (1 + bias_lift * math.tanh(envelope / held_limit))


def compression_db(amplitude, held_limit, bias_lift, knee):
    """Steady-state fundamental of the limited output over the linear one.

    amplitude is the linear open-circuit output's peak; the envelope filter
    holds the mean of its magnitude, 2 amplitude / pi.
    """
    limit = lifted_limit(held_limit, bias_lift, 2 * amplitude / math.pi)
    fundamental = integrate.quad(
        lambda angle: limited(amplitude * math.sin(angle), limit, knee) * math.sin(angle),
        0, math.pi)[0] * 2 / math.pi
    return 20 * math.log10(fundamental / amplitude)


def open_circuit_peak(pavail_dbm):
    """Source open-circuit peak for an available power, Vs^2 / 8R."""
    return math.sqrt(8 * SOURCE * 1e-3 * 10 ** (pavail_dbm / 10))


def linear_amplitude(pavail_dbm, gain_db):
    """Peak of the linear open-circuit output for an available power."""
    return 10 ** (gain_db / 20) * open_circuit_peak(pavail_dbm)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def fit_band(frequency, gain, s21):
    """Resonator pair through S21 at 60 GHz, fitted over BAND.

    Returns the parameters and the worst error over BAND in dB.
    """
    inside = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    if inside.sum() < 10:
        raise MeasurementError("the AC sweep holds too few points in the band")
    frequency, gain = frequency[inside], gain[inside]

    def error(p):
        return band_db(frequency, s21, *p) - gain

    best = None
    for low, high in ((50e9, 70e9), (40e9, 65e9), (55e9, 80e9), (45e9, 90e9)):
        result = optimize.least_squares(error, (low, 2.0, high, 2.0),
                                        bounds=([20e9, 0.2, 20e9, 0.2], [150e9, 20, 150e9, 20]))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasurementError("band fit failed")
    return (s21, *best.x), float(np.max(np.abs(best.fun)))


def fit_compression(steps, s21, predict, start, bounds, name):
    """Least-squares fit of predict(amplitude, parameters) to the steps'
    compression against s21; returns the parameters and the rms residual."""
    measured = [step.gain_db - s21 for step in steps]
    amplitude = [linear_amplitude(step.pavail_dbm, s21) for step in steps]

    def error(parameters):
        return [predict(a, parameters) - c for a, c in zip(amplitude, measured)]

    result = optimize.least_squares(error, start(amplitude), bounds=bounds)
    if not result.success:
        raise MeasurementError(f"{name} fit failed: {result.message}")
    return tuple(result.x), float(np.sqrt(np.mean(np.square(result.fun))))


def fit_held(steps, s21):
    """held_limit and knee from the held chain's compression against its S21."""
    return fit_compression(steps, s21, lambda a, p: compression_db(a, p[0], 0.0, p[1]),
                           lambda amplitude: (max(amplitude), 2.0),
                           ([1e-3, 0.5], [100.0, 20.0]), "held limit")


def fit_lift(steps, s21, held_limit, knee):
    """bias_lift alone from the adaptive chain's compression."""
    (lift,), residual = fit_compression(
        steps, s21, lambda a, p: compression_db(a, held_limit, p[0], knee),
        lambda amplitude: (0.2,), ([0.0], [10.0]), "lift")
    return lift, residual


def bracketing(steps, target_dbm=TARGET_DBM):
    """Indices of the two steps whose output powers bracket target_dbm."""
    pout = [step.pout_dbm for step in steps]
    for index in range(1, len(pout)):
        if pout[index - 1] < target_dbm <= pout[index]:
            return index - 1, index
    raise MeasurementError(f"no two chain steps bracket {target_dbm:g} dBm output "
                           f"({', '.join(f'{p:.2f}' for p in pout)} dBm)")


def agreement(chain, model_steps, target_dbm=TARGET_DBM):
    """Gains of chain and model at target_dbm output, each interpolated.

    The chain's is read between its two steps that bracket target_dbm, the
    model's along its own sweep.
    """
    below, above = bracketing(chain, target_dbm)
    chain_gain = drive.value_at_output([chain[below].pout_dbm, chain[above].pout_dbm],
                                       [chain[below].gain_db, chain[above].gain_db],
                                       target_dbm)
    model_gain = drive.value_at_output([step.pout_dbm for step in model_steps],
                                       [step.gain_db for step in model_steps], target_dbm)
    return chain_gain, model_gain


# ---------------------------------------------------------------------------
# Model sweep
# ---------------------------------------------------------------------------

def model_card(parameters):
    return "dhatu_drive " + " ".join(f"{key}={value:.8g}" for key, value in parameters.items())


def sweep(folder, root, card, drive_0db, adaptive, temperature, name, frequency=FREQUENCY):
    """The model's gain against drive at one frequency, by rising drive."""
    envelope, stop = envelope_card(SWEEP_DB, [SWEEP_HOLD] * len(SWEEP_DB))
    (folder / "model_params.inc").write_text(
        f".temp {temperature:g}\n"
        f".model amp {card} adaptive={adaptive}\n"
        f".param freq={frequency:.8g} drive_0db={drive_0db:.8g} stop={stop:.6g}\n" + envelope)
    (folder / "model_sweep.sp").write_text((root / "benches" / "model_sweep.sp").read_text())
    simulate(folder, "model_sweep.sp", f"{name}.log")
    (folder / "model_sweep.raw").replace(folder / f"{name}.raw")
    # the model heats nothing: its slowest pole is the bias filter's
    steps = stepped(folder / f"{name}.raw", drive.prewarped(frequency, STEP), biases=("v(vb)",),
                    horizon=3 * BIAS_TAU)
    if len(steps) != len(SWEEP_DB):
        raise MeasurementError(f"{name} holds {len(steps)} steps, not {len(SWEEP_DB)}")
    return steps


def op1db(steps, name):
    pout = [step.pout_dbm for step in steps]
    gain = [step.gain_db for step in steps]
    point = drive.compression_point(pout, gain, gain[0], 1.0)
    if point is None:
        raise MeasurementError(f"the {name} model never compresses 1 dB up to "
                               f"{max(pout):.2f} dBm")
    return point


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def partner_temperature(temperature):
    """The other end of the temperature range, at the same process and supply."""
    return -40.0 if temperature > 32.5 else 105.0


def measure(notes):
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise MeasurementError(f"{folder / name} is missing; signoff writes it")
    header = (folder / "header.spice").read_text()
    found = re.findall(r"^\.temp\s+(\S+)", header, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError("the corner's header holds no single .temp line")
    temperature = float(found[0])
    partner = partner_temperature(temperature)
    tone = drive.prewarped(FREQUENCY, STEP)

    build = subprocess.run(["openvaf", str(root / "model" / "dhatu_drive.va"), "-o",
                            str(folder / "dhatu_drive.osdi")],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise MeasurementError(f"openvaf failed: {(build.stdout + build.stderr).strip()[-300:]}")

    # Transistor chain: a probe at the corner and one at the partner
    # temperature, then the adaptive and held chains. The runs go one after
    # another, one ngspice each, so that the bench holds one processor.
    partner_header = re.sub(r"^\.temp\s+\S+", f".temp {partner:g}", header, flags=re.MULTILINE)
    probe = chain_run(folder / "probe", root, header, CHAIN_STEPS[:1], 0, probe=True)
    anchor_dbm = anchor(probe["saturated_dbm"])
    try:
        partner_probe = chain_run(folder / "partner", root, partner_header, CHAIN_STEPS[:1], 0,
                                  probe=True)
    except MeasurementError as error:
        notes.append(f"the probe at {partner:g} C failed: {error}")
        partner_probe = None
    codes = {name: chain_run(folder / name, root, header, steps, held, anchor_dbm)["trim_code"]
             for name, steps, held in (("adaptive", CHAIN_STEPS, 0), ("held", HELD_STEPS, 1))}
    if codes["held"] != codes["adaptive"]:
        raise MeasurementError(f"the held chain trims to {codes['held']:.0f}, the adaptive "
                               f"one to {codes['adaptive']:.0f}")

    frequency, gain = band(folder / "adaptive" / "model_ac.raw")
    s21 = at_60ghz(frequency, gain)
    s21_held = at_60ghz(*band(folder / "held" / "model_ac.raw"))
    if abs(s21_held - s21) > HOLD_S21_TOLERANCE:
        raise MeasurementError(f"the hold moves S21 by {s21_held - s21:+.3f} dB, beyond "
                               f"{HOLD_S21_TOLERANCE} dB")
    # A step that has not settled is left out and counted; the row on
    # refused_steps holds the count at 0, and the fits need enough steps.
    refused, runs = {}, {}
    for name, expected in (("adaptive", CHAIN_STEPS), ("held", HELD_STEPS)):
        refused[name] = []
        runs[name] = read_steps(folder / name, tone, expected, refused[name])
        notes.extend(f"{name} chain, refused: {reason}" for reason in refused[name])
    adaptive, held = runs["adaptive"], runs["held"]
    if len(held) < 2:
        raise MeasurementError(f"{len(held)} held steps settled; limit and knee need 2")

    # fit: band, then limit and knee on the held chain, the lift on the
    # adaptive chain without the steps that bracket 5 dBm
    (gain_db, centre1, q1, centre2, q2), band_error = fit_band(frequency, gain, s21)
    (held_limit, knee), held_residual = fit_held(held, s21_held)
    try:
        bracket = bracketing(adaptive)
    except MeasurementError as error:
        notes.append(f"{error}, so gain_err_db is not printed")
        bracket = ()
    fitted = [step for index, step in enumerate(adaptive) if index not in bracket]
    if not fitted:
        raise MeasurementError("no adaptive step is left to fit the lift")
    bias_lift, lift_residual = fit_lift(fitted, s21, held_limit, knee)
    # Temperature coefficients: the gain's from S21 at both temperatures,
    # the limit's from the probes' saturated outputs
    warm = partner - temperature
    gain_tc = limit_tc = 0.0
    if partner_probe:
        partner_s21 = at_60ghz(*band(folder / "partner" / "model_ac.raw"))
        gain_tc = (partner_s21 - s21) / warm
        limit_tc = (partner_probe["saturated_dbm"] - probe["saturated_dbm"]) / warm
        notes.append(f"at {partner:g} C: trim code {partner_probe['trim_code']:.0f}, S21 "
                     f"{partner_s21:.3f} dB, saturated near "
                     f"{partner_probe['saturated_dbm']:.2f} dBm")
    else:
        notes.append(f"no probe at {partner:g} C, so the model carries no temperature "
                     f"coefficients and temperature_fit reads 0")
    parameters = {"gain_db": gain_db, "centre1_hz": centre1, "q1": q1,
                  "centre2_hz": centre2, "q2": q2, "held_limit": held_limit, "knee": knee,
                  "bias_lift": bias_lift, "bias_tau": BIAS_TAU, "tnom": temperature,
                  "gain_tc": gain_tc, "limit_tc": limit_tc}

    notes.append(f"trim code {codes['adaptive']:.0f} at {temperature:g} C")
    notes.append(f"the chain saturates near {probe['saturated_dbm']:.2f} dBm, so the 0 dB "
                 f"step gives {anchor_dbm:.2f} dBm at S21")
    notes.append(f"S21 at 60 GHz {s21:.3f} dB adaptive, {s21_held:.3f} dB held")
    notes.append("fit: " + ", ".join(f"{k} {v:.4g}" for k, v in parameters.items()))
    notes.append(f"worst band error {band_error:.3f} dB from {BAND[0] / 1e9:g} to "
                 f"{BAND[1] / 1e9:g} GHz; residuals {held_residual:.3f} dB held, "
                 f"{lift_residual:.3f} dB lift (rms)")
    for name, steps in (("adaptive", adaptive), ("held", held)):
        for step in steps:
            notes.append(f"chain {name}: {step.pavail_dbm:7.2f} dBm available, "
                         f"{step.pout_dbm:6.2f} dBm out, gain {step.gain_db:.3f} dB, "
                         f"drift {step.drift['output']:+.4f} dB")
    if bracket:
        notes.append(f"steps {bracket[0]} and {bracket[1]} bracket {TARGET_DBM:g} dBm and are "
                     f"left out of the fit")

    # the model at 60 GHz, adaptive and held
    drive_0db = open_circuit_peak(TARGET_DBM - s21)
    card = model_card(parameters)
    (folder / "model_card.inc").write_text(f"* fitted by dhatu.model at {temperature:g} C\n"
                                           f".model amp {card}\n")
    model_adaptive = sweep(folder, root, card, drive_0db, 1, temperature,
                           "model_sweep_adaptive")
    model_held = sweep(folder, root, card, drive_0db, 0, temperature, "model_sweep_held")
    adaptive_op1db = op1db(model_adaptive, "adaptive")
    held_op1db = op1db(model_held, "held")

    notes.append(f"model OP1dB {adaptive_op1db:.2f} dBm adaptive, {held_op1db:.2f} dBm held")
    figures = [("s21_chain_db", s21),
               ("trim_code", codes["adaptive"]),
               ("band_err_db", band_error),
               ("op1db_dbm", adaptive_op1db),
               ("op1db_held_dbm", held_op1db),
               ("op1db_lift_db", adaptive_op1db - held_op1db),
               ("held_residual_db", held_residual),
               ("lift_residual_db", lift_residual),
               ("refused_steps", sum(len(reasons) for reasons in refused.values())),
               ("temperature_fit", 1.0 if partner_probe else 0.0)]
    if partner_probe:
        figures += [("gain_tc_db_per_k", gain_tc), ("limit_tc_db_per_k", limit_tc)]

    # model against transistors at 5 dBm output
    if bracket:
        chain_gain, model_gain = agreement(adaptive, model_adaptive)
        notes.append(f"at {TARGET_DBM:g} dBm output: chain {chain_gain:.3f} dB, "
                     f"model {model_gain:.3f} dB")
        figures.append(("gain_err_db", abs(model_gain - chain_gain)))
    return figures


def main():
    try:
        return cli.run(PROGRAM, measure)
    finally:
        # read by tools/bench_times.py
        print(f"ngspice analysis time of the bench's runs (seconds) = {sum(ngspice_seconds):.1f}",
              file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
