# ---------------------------------------------------------------------------
# test_model.py  behavioural model's gain, band and limit
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "dhatu_drive.va"
CASES = ROOT / "tests" / "cases"

GAIN_DB = 22.3
CENTRE1_HZ = 52e9
Q1 = 2.5
CENTRE2_HZ = 66e9
Q2 = 3.0
HELD_LIMIT = 2.0
KNEE = 2.0
BIAS_LIFT = 0.5
TNOM = 27.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """A folder holding the compiled model and the two decks."""
    for tool in ("openvaf", "ngspice"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} is not on PATH")
    path = tmp_path_factory.mktemp("model")
    build = subprocess.run(["openvaf", str(SOURCE), "-o", str(path / "dhatu_drive.osdi")],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    for deck in ("model_ac.sp", "model_tran.sp"):
        shutil.copy(CASES / deck, path)
    return path


def run(folder, deck, drive=0.0, adaptive=1, temperature=TNOM, gain_tc=0.0, limit_tc=0.0,
        bias_lift=BIAS_LIFT):
    """Run one deck with the model's parameters; return its log."""
    (folder / "params.inc").write_text(
        f".temp {temperature}\n"
        f".model amp dhatu_drive gain_db={GAIN_DB} centre1_hz={CENTRE1_HZ} q1={Q1} "
        f"centre2_hz={CENTRE2_HZ} q2={Q2} held_limit={HELD_LIMIT} knee={KNEE} "
        f"bias_lift={bias_lift} adaptive={adaptive} tnom={TNOM} gain_tc={gain_tc} "
        f"limit_tc={limit_tc}\n"
        f".param drive={drive}\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in log, log
    return log


def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*({NUMBER})", log, re.MULTILINE)
    assert match, f"{name} missing from the log"
    return float(match.group(1))


def transducer_gain_db(out_peak, drive):
    """Load power over the available power of the 100 ohm source."""
    return 20 * math.log10(2 * out_peak / drive)


def pair_db(frequency):
    """The resonator pair's shape, 0 dB at 60 GHz, from its own equation."""
    def resonator(centre, q):
        ratio = frequency / centre
        return 1 / np.sqrt(1 + (q * (ratio - 1 / ratio)) ** 2)
    shape = resonator(CENTRE1_HZ, Q1) * resonator(CENTRE2_HZ, Q2)
    reference = 1 / math.sqrt((1 + (Q1 * (60 / 52 - 52 / 60)) ** 2)
                              * (1 + (Q2 * (60 / 66 - 66 / 60)) ** 2))
    return 20 * np.log10(shape / reference)


# ---------------------------------------------------------------------------
# small signal
# ---------------------------------------------------------------------------

def test_gain_at_60_ghz_is_gain_db(folder):
    run(folder, "model_ac.sp")
    frequency, gain = np.loadtxt(folder / "model_ac.txt", unpack=True)
    assert np.interp(60e9, frequency, gain) == pytest.approx(GAIN_DB, abs=0.01)


def test_band_follows_the_resonator_pair(folder):
    run(folder, "model_ac.sp")
    frequency, gain = np.loadtxt(folder / "model_ac.txt", unpack=True)
    np.testing.assert_allclose(gain, GAIN_DB + pair_db(frequency), atol=0.01)


@pytest.mark.parametrize("temperature", [-40.0, 105.0])
def test_gain_follows_temperature(folder, temperature):
    run(folder, "model_ac.sp", temperature=temperature, gain_tc=-0.02)
    frequency, gain = np.loadtxt(folder / "model_ac.txt", unpack=True)
    expected = GAIN_DB - 0.02 * (temperature - TNOM)
    assert np.interp(60e9, frequency, gain) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("adaptive", [0, 1])
def test_small_drive_reads_the_small_signal_gain(folder, adaptive):
    drive = 2e-3
    log = run(folder, "model_tran.sp", drive=drive, adaptive=adaptive)
    gain = transducer_gain_db(measured(log, "out_peak"), drive)
    assert gain == pytest.approx(GAIN_DB, abs=0.05)


# ---------------------------------------------------------------------------
# large signal
# ---------------------------------------------------------------------------

def test_held_bias_stops_at_its_limit(folder):
    log = run(folder, "model_tran.sp", drive=0.5, adaptive=0)
    assert measured(log, "out_peak") == pytest.approx(HELD_LIMIT / 2, rel=0.01)


def test_held_limit_follows_temperature(folder):
    # -0.05 dB/K over 78 K: 3.9 dB lower
    log = run(folder, "model_tran.sp", drive=0.5, adaptive=0, temperature=105.0,
              limit_tc=-0.05)
    expected = HELD_LIMIT * 10 ** (-0.05 * (105.0 - TNOM) / 20)
    assert measured(log, "out_peak") == pytest.approx(expected / 2, rel=0.01)


def test_adaptive_bias_raises_the_limit_within_its_bound(folder):
    held = measured(run(folder, "model_tran.sp", drive=0.5, adaptive=0), "out_peak")
    log = run(folder, "model_tran.sp", drive=0.5, adaptive=1)
    envelope = measured(log, "envelope_end")
    limit = HELD_LIMIT * (1 + BIAS_LIFT * math.tanh(envelope / HELD_LIMIT))
    linear = 10 ** (GAIN_DB / 20) * 0.5
    peak = linear / (1 + (linear / limit) ** (2 * KNEE)) ** (0.5 / KNEE)
    assert measured(log, "out_peak") == pytest.approx(peak / 2, rel=0.005)
    assert measured(log, "out_peak") > 1.4 * held

    # driven far harder the lifted limit stops at (1 + bias_lift) held
    log = run(folder, "model_tran.sp", drive=20.0, adaptive=1)
    assert measured(log, "out_peak") == pytest.approx((1 + BIAS_LIFT) * HELD_LIMIT / 2,
                                                      rel=0.01)


# ---------------------------------------------------------------------------
# fit of the model bench
# ---------------------------------------------------------------------------

def test_describing_function_is_flat_when_small_and_bounded_when_large():
    from dhatu import model
    assert model.compression_db(1e-4, HELD_LIMIT, 0.0, KNEE) == pytest.approx(0.0, abs=1e-6)
    large = 100 * HELD_LIMIT
    fundamental = large * 10 ** (model.compression_db(large, HELD_LIMIT, 0.0, KNEE) / 20)
    assert fundamental == pytest.approx(4 / math.pi * HELD_LIMIT, rel=0.02)
    assert model.compression_db(3.0, HELD_LIMIT, BIAS_LIFT, KNEE) > \
        model.compression_db(3.0, HELD_LIMIT, 0.0, KNEE)


def test_band_fit_recovers_a_staggered_pair():
    from dhatu import model
    frequency = np.linspace(40e9, 80e9, 41)
    gain = GAIN_DB + pair_db(frequency)
    parameters, worst = model.fit_band(frequency, gain, GAIN_DB)
    assert worst < 0.01
    fitted = model.band_db(frequency, *parameters)
    inside = (frequency >= 50e9) & (frequency <= 70e9)
    np.testing.assert_allclose(fitted[inside], gain[inside], atol=0.01)


def test_band_fit_reports_its_worst_error():
    # a notch of 1 dB at 64 GHz that no resonator pair follows
    from dhatu import model
    frequency = np.linspace(40e9, 80e9, 41)
    gain = GAIN_DB + pair_db(frequency) - 1.0 * (np.abs(frequency - 64e9) < 0.5e9)
    parameters, worst = model.fit_band(frequency, gain, GAIN_DB)
    assert 0.5 < worst <= 1.0


def synthetic_steps(levels_dbm, s21, held_limit, knee, bias_lift):
    """Steps of a chain that follows the model's own describing function."""
    from dhatu import drive, model
    steps = []
    for index, pavail in enumerate(levels_dbm):
        amplitude = model.linear_amplitude(pavail, s21)
        gain = s21 + model.compression_db(amplitude, held_limit, bias_lift, knee)
        steps.append(drive.Step(index=index, start=0.0, stop=1.0, level=1.0, bias_settled=0.0,
                                output_settled=0.0, settled=0.0, periods=1, bias={},
                                drift={}, vs=0j, vout=0j, pavail_dbm=pavail,
                                pout_dbm=pavail + gain, gain_db=gain))
    return steps


def test_fits_recover_limit_knee_and_lift():
    from dhatu import model
    s21 = 17.0
    levels = [-12.0, -9.0, -7.0, -5.0]
    held = synthetic_steps(levels, s21, 1.8, 1.6, 0.0)
    (held_limit, knee), residual = model.fit_held(held, s21)
    assert (held_limit, knee) == pytest.approx((1.8, 1.6), rel=1e-3)
    assert residual < 1e-4

    adaptive = synthetic_steps(levels, s21, 1.8, 1.6, 0.35)
    lift, residual = model.fit_lift(adaptive, s21, held_limit, knee)
    assert lift == pytest.approx(0.35, rel=1e-3)


def test_bracketing_steps_and_their_gain():
    from dhatu import model
    steps = synthetic_steps([-30.0, -13.0, -11.0, -9.0], 17.0, 1.8, 1.6, 0.3)
    below, above = model.bracketing(steps)
    assert steps[below].pout_dbm < 5.0 <= steps[above].pout_dbm
    assert (below, above) == (1, 2)
    with pytest.raises(model.MeasurementError, match="bracket"):
        model.bracketing(steps[:2])


def test_agreement_at_5_dbm_by_interpolation():
    # chain steps 2 dB apart against a model 0.3 dB higher, each read where
    # its own dense curve crosses 5 dBm output
    from dhatu import model
    chain = synthetic_steps([-30.0, -13.0, -11.0, -7.0], 17.0, 1.8, 1.6, 0.3)
    dense_chain = synthetic_steps(list(np.arange(-16.0, -8.0, 0.01)), 17.0, 1.8, 1.6, 0.3)
    curve = synthetic_steps(list(np.arange(-30.0, -5.0, 0.25)), 17.3, 1.8, 1.6, 0.3)
    dense_curve = synthetic_steps(list(np.arange(-16.0, -8.0, 0.01)), 17.3, 1.8, 1.6, 0.3)

    def crossing(steps):
        return np.interp(5.0, [step.pout_dbm for step in steps], [step.gain_db for step in steps])

    chain_gain, model_gain = model.agreement(chain, curve)
    assert chain_gain == pytest.approx(crossing(dense_chain), abs=0.02)
    assert model_gain == pytest.approx(crossing(dense_curve), abs=0.005)
    assert model_gain - chain_gain > 0.2


# ---------------------------------------------------------------------------
# bench failures
# ---------------------------------------------------------------------------

def test_bench_fails_without_the_corner_header(tmp_path):
    import os
    import sys
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "dhatu.model"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0 and run.stdout == ""
    assert "header.spice is missing" in run.stderr


@pytest.mark.parametrize("damage", ["truncated", "missing"])
def test_bench_fails_on_a_damaged_chain_result(tmp_path, monkeypatch, damage):
    from dhatu import MeasurementError, model, raw
    (tmp_path / "header.spice").write_text(".temp 105\n.param vdd=2.3\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    frequency = np.linspace(40e9, 80e9, 41)
    gain = 10 ** ((GAIN_DB + pair_db(frequency)) / 20)

    def chain_run(folder, root, header, steps, held, anchor_dbm=5.0, probe=False):
        folder.mkdir(exist_ok=True)
        if probe:
            return {"trim_code": 18.0, "saturated_dbm": 8.0}
        raw.write(folder / "model_ac.raw",
                  {"frequency": frequency.astype(complex),
                   "v(src_p)": np.full(41, 0.5 + 0j), "v(src_n)": np.full(41, -0.5 + 0j),
                   "v(out_p)": gain / 4 + 0j, "v(out_n)": -gain / 4 + 0j},
                  plotname="AC Analysis")
        if damage == "truncated":
            time = np.linspace(0, 1e-9, 1000)
            raw.write(folder / "model_chain.raw",
                      {name: time for name in ("time", *model.PORTS, "v(drive)",
                                               *model.BIASES)},
                      plotname="Transient Analysis")
            path = folder / "model_chain.raw"
            path.write_bytes(path.read_bytes()[:-500])
        return {"trim_code": 18.0}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model, "chain_run", chain_run)
    with pytest.raises(MeasurementError):
        model.measure([])


def test_steps_anchor_below_an_early_saturation():
    from dhatu import model
    assert model.anchor(9.8) == pytest.approx(5.0)
    assert model.anchor(4.4) == pytest.approx(2.4)
