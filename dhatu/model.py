# ---------------------------------------------------------------------------
# model.py  behavioural model fitted to the chain at one corner
# ---------------------------------------------------------------------------
"""Fit the Verilog-A model to the transistor chain at the corner that
signoff names, sweep the model at 60 GHz and print its figures.

Run from the project's root as the model bench's command; it works in
$SIGNOFF_DIR beside the corner's header.spice and cells.spice.  Every
simulation must finish and every block result must be present and finite,
or the bench fails with one line on stderr.
"""

import math
import os
import re
import shutil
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
CHAIN_STEPS = 5
FIT_BAND = (45e9, 75e9)
SWEEP_DB = np.arange(-20.0, 10.5, 1.0)
SWEEP_HOLD = 1.2e-9
BIAS_TAU = 0.1e-9
TIMEOUT = 1800
TROUBLE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|measure .* failed", re.IGNORECASE | re.MULTILINE)
PORTS = ("v(src_p)", "v(src_n)", "v(out_p)", "v(out_n)")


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
    ngspice_seconds.extend(float(value) for value in ANALYSIS_TIME.findall(log)[-1:])
    trouble = TROUBLE.search(log)
    if result.returncode != 0 or trouble:
        found = trouble.group(0) if trouble else f"exit status {result.returncode}"
        raise MeasurementError(f"{deck}: {found.strip()} (see {log_name})")
    return log


def fill(template, folder, root):
    text = template.read_text().replace("$ROOT", str(root))
    (folder / template.name).write_text(text)
    return template.name


def stepped(path, tone):
    """Flat steps of a stepped-drive transient, by rising drive."""
    plot = only_plot(path, ("time", *PORTS, "v(drive)", "v(vb)"))
    vs = plot["v(src_p)"] - plot["v(src_n)"]
    vout = plot["v(out_p)"] - plot["v(out_n)"]
    steps = drive.analyse(plot["time"], vs, vout, plot["v(vb)"], plot["v(drive)"], tone,
                          source=SOURCE, load=LOAD)
    return sorted(steps, key=lambda step: step.pavail_dbm)


def band(path):
    """Transducer gain in dB against frequency from the AC sweep."""
    plot = only_plot(path, ("frequency", *PORTS))
    frequency = np.real(plot["frequency"])
    vs = plot["v(src_p)"] - plot["v(src_n)"]
    vout = plot["v(out_p)"] - plot["v(out_n)"]
    gain = np.array([drive.transducer_gain_db(a, b, SOURCE, LOAD) for a, b in zip(vs, vout)])
    return frequency, gain


# ---------------------------------------------------------------------------
# Model equations
# ---------------------------------------------------------------------------

def band_pass_db(frequency, gain_db, centre_hz, q_loaded):
    """Gain of the model's resonator: peak gain_db at centre_hz."""
    ratio = frequency / centre_hz
    magnitude = 1 / np.sqrt(1 + (q_loaded * (ratio - 1 / ratio)) ** 2)
    return gain_db + 20 * np.log10(magnitude)


def limited(linear, limit, knee):
    return linear / (1 + abs(linear / limit) ** (2 * knee)) ** (0.5 / knee)


def compression_db(amplitude, held_limit, bias_lift, knee):
    """Steady-state fundamental of the limited output over the linear one.

    amplitude is the linear open-circuit output's peak; the envelope filter
    holds the mean of its magnitude, 2 amplitude / pi.
    """
    limit = held_limit + bias_lift * 2 * amplitude / math.pi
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
    """Centre and loaded Q of the band; the gain passes through S21 at 60 GHz."""
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if inside.sum() < 10:
        raise MeasurementError("the AC sweep holds too few points in the fitting band")

    def peak_db(centre_hz, q_loaded):
        return s21 - band_pass_db(FREQUENCY, 0.0, centre_hz, q_loaded)

    start = (frequency[inside][np.argmax(gain[inside])], 1.5)
    result = optimize.least_squares(
        lambda p: band_pass_db(frequency[inside], peak_db(*p), *p) - gain[inside], start,
        bounds=([30e9, 0.1], [120e9, 20]))
    if not result.success:
        raise MeasurementError(f"band fit failed: {result.message}")
    centre_hz, q_loaded = result.x
    return peak_db(centre_hz, q_loaded), centre_hz, q_loaded


def fit_limit(steps, s21_model_db):
    compression = np.array([step.gain_db for step in steps]) - steps[0].gain_db
    amplitude = [linear_amplitude(step.pavail_dbm, s21_model_db) for step in steps]

    def error(p):
        return [compression_db(a, *p) - c for a, c in zip(amplitude, compression)]

    start = (max(amplitude), 0.1, 2.0)
    result = optimize.least_squares(error, start,
                                    bounds=([1e-3, 0.0, 0.5], [100.0, 10.0, 20.0]))
    if not result.success:
        raise MeasurementError(f"limit fit failed: {result.message}")
    return result.x, float(np.sqrt(np.mean(np.square(result.fun))))


# ---------------------------------------------------------------------------
# Model sweep
# ---------------------------------------------------------------------------

def envelope_pwl(levels_db):
    points = [(0.0, 0.0), (0.5e-9, 0.0)]
    time = 0.5e-9
    for level in levels_db:
        value = 10 ** (level / 20)
        points += [(time + 0.1e-9, value), (time + SWEEP_HOLD, value)]
        time += SWEEP_HOLD
    points.append((time + 0.1e-9, 0.0))
    text = " ".join(f"{t:.4g} {v:.6g}" for t, v in points)
    return text, time + 0.1e-9


def sweep(folder, root, parameters, drive_0db, adaptive, tone):
    card = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    pwl, stop = envelope_pwl(SWEEP_DB)
    (folder / "model_params.inc").write_text(
        f".model amp dhatu_drive {card} adaptive={adaptive}\n"
        f".param drive_0db={drive_0db:.8g} stop={stop:.6g}\n"
        f"venv envelope 0 pwl({pwl})\n")
    deck = fill(root / "benches" / "model_sweep.sp", folder, root)
    simulate(folder, deck, f"model_sweep_{adaptive}.log")
    shutil.move(folder / "model_sweep.raw", folder / f"model_sweep_{adaptive}.raw")
    steps = stepped(folder / f"model_sweep_{adaptive}.raw", tone)
    if len(steps) != len(SWEEP_DB):
        raise MeasurementError(f"model sweep holds {len(steps)} steps, not {len(SWEEP_DB)}")
    return steps


def op1db(steps, notes, name):
    pout = [step.pout_dbm for step in steps]
    gain = [step.gain_db for step in steps]
    point = drive.compression_point(pout, gain, gain[0], 1.0)
    if point is None:
        raise MeasurementError(f"{name} model never compresses 1 dB up to {max(pout):.2f} dBm")
    notes.append(f"{name}: OP1dB {point:.2f} dBm")
    return point


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def measure(notes):
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise MeasurementError(f"{folder / name} is missing; signoff writes it")
    tone = drive.prewarped(FREQUENCY, STEP)

    # compiled model
    build = subprocess.run(["openvaf", str(root / "model" / "dhatu_drive.va"), "-o",
                            str(folder / "dhatu_drive.osdi")],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise MeasurementError(f"openvaf failed: {(build.stdout + build.stderr).strip()[-300:]}")

    # transistor chain at the trimmed code
    log = simulate(folder, fill(root / "benches" / "model_chain.sp", folder, root),
                   "model_chain.log")
    code = re.search(r"^trim_code\s*=\s*(\S+)", log, re.MULTILINE)
    if not code:
        raise MeasurementError("the chain run printed no trim code")
    frequency, gain = band(folder / "model_ac.raw")
    s21 = float(np.interp(FREQUENCY, frequency, gain))
    chain = stepped(folder / "model_chain.raw", tone)
    if len(chain) != CHAIN_STEPS:
        raise MeasurementError(f"the chain run holds {len(chain)} steps, not {CHAIN_STEPS}")
    drive_0db = open_circuit_peak(5 - s21)

    # fit
    gain_db, centre_hz, q_loaded = fit_band(frequency, gain, s21)
    (held_limit, bias_lift, knee), residual = fit_limit(chain, s21)
    parameters = {"gain_db": gain_db, "centre_hz": centre_hz, "q_loaded": q_loaded,
                  "held_limit": held_limit, "knee": knee, "bias_lift": bias_lift,
                  "bias_tau": BIAS_TAU}
    notes.append(f"trim code {float(code.group(1)):.0f}, S21 {s21:.3f} dB at 60 GHz")
    notes.append("fit: " + ", ".join(f"{k} {v:.4g}" for k, v in parameters.items())
                 + f", compression residual {residual:.3f} dB rms")
    for step in chain:
        notes.append(f"chain: {step.pavail_dbm:7.2f} dBm available, {step.pout_dbm:6.2f} dBm "
                     f"out, gain {step.gain_db:.3f} dB")

    # model at 60 GHz, adaptive and held
    adaptive = sweep(folder, root, parameters, drive_0db, 1, tone)
    held = sweep(folder, root, parameters, drive_0db, 0, tone)
    adaptive_op1db = op1db(adaptive, notes, "adaptive")
    held_op1db = op1db(held, notes, "held")

    # one transistor point: the drive for 5 dBm at S21
    transistor = chain[1]
    model = adaptive[int(np.argmin(np.abs(SWEEP_DB)))]
    if abs(model.pavail_dbm - transistor.pavail_dbm) > 0.02:
        raise MeasurementError(f"model and chain drives differ: {model.pavail_dbm:.3f} "
                               f"against {transistor.pavail_dbm:.3f} dBm")
    notes.append(f"5 dBm point: chain {transistor.gain_db:.3f} dB at {transistor.pout_dbm:.2f} "
                 f"dBm, model {model.gain_db:.3f} dB at {model.pout_dbm:.2f} dBm")

    return [("s21_chain_db", s21),
            ("trim_code", float(code.group(1))),
            ("op1db_dbm", adaptive_op1db),
            ("op1db_held_dbm", held_op1db),
            ("op1db_lift_db", adaptive_op1db - held_op1db),
            ("gain_err_db", abs(model.gain_db - transistor.gain_db)),
            ("fit_residual_db", residual)]


def main():
    try:
        return cli.run(PROGRAM, measure)
    finally:
        # read by tools/bench_times.py
        print(f"ngspice analysis time of the bench's runs (seconds) = {sum(ngspice_seconds):.1f}",
              file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
