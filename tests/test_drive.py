# ---------------------------------------------------------------------------
# test_drive.py  stepped-drive analysis on synthetic transients
# ---------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dhatu import MeasurementError, drive, raw

ROOT = Path(__file__).parent.parent
FREQUENCY = 60e9
PERIOD = 1 / FREQUENCY
STEPS = 12
STEP_TIME = 1.5e-9
TAU = 0.15e-9
TOLERANCE = 0.5e-3
LOAD = 100.0

# Relative change of output amplitude per volt of unsettled bias
BIAS_SENSITIVITY = 2.0


def rapp_gain(amplitude, gain=10.0, saturation=1.0, smoothness=2.0):
    drive_ratio = gain * np.asarray(amplitude) / saturation
    return gain / (1 + drive_ratio ** (2 * smoothness)) ** (1 / (2 * smoothness))


def rapp_op1db_dbm(gain=10.0, saturation=1.0, smoothness=2.0, load=LOAD):
    drive_ratio = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    output = saturation * drive_ratio / 10 ** (1 / 20)
    return 10 * math.log10(output ** 2 / (2 * load) / 1e-3)


def dbm(amplitude, load=LOAD):
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * load) / 1e-3)


def stepped_transient(descending=False, seed=3):
    """Stepped 60 GHz drive with a bias node that settles exponentially."""
    amplitudes = 0.02 * 10 ** (np.arange(STEPS) * 2 / 20)
    if descending:
        amplitudes = amplitudes[::-1]
    gains = rapp_gain(amplitudes)
    levels = 0.8 + 3.0 * amplitudes ** 2

    # Jittered grid with each step edge repeated, as ngspice does
    generator = np.random.default_rng(seed)
    spacing = PERIOD / 32 * generator.uniform(0.5, 1.5, 40000)
    time = np.cumsum(np.append(0, spacing))
    time = time[time < STEPS * STEP_TIME]
    edges = STEP_TIME * np.arange(STEPS + 1)
    time = np.sort(np.concatenate([time, edges, edges[1:-1]]))

    step = np.minimum((time / STEP_TIME).astype(int), STEPS - 1)
    previous = np.concatenate([[0.8], levels[:-1]])[step]
    elapsed = time - step * STEP_TIME
    bias = levels[step] + (previous - levels[step]) * np.exp(-elapsed / TAU)
    envelope = 1 + BIAS_SENSITIVITY * (bias - levels[step])

    phase = 2 * np.pi * FREQUENCY * time
    vin = amplitudes[step] * np.sin(phase + 0.3)
    vout = gains[step] * amplitudes[step] * envelope * np.sin(phase + 1.4)
    ripple = 2e-3 * np.sin(2 * phase)
    return dict(time=time, vin=vin, vout=vout, bias=bias + ripple,
                amplitudes=amplitudes, gains=gains, levels=levels,
                previous=np.concatenate([[0.8], levels[:-1]]))


def analyse(case):
    return drive.analyse(case["time"], case["vin"], case["vout"],
                         case["bias"], FREQUENCY, STEPS, STEP_TIME,
                         load=LOAD, tolerance=TOLERANCE)


# ---------------------------------------------------------------------------
# Gain curve
# ---------------------------------------------------------------------------

def test_rapp_compression_point():
    amplitudes = 1e-3 * 10 ** (np.arange(0, 50, 0.25) / 20)
    output = rapp_gain(amplitudes) * amplitudes
    gain = 20 * np.log10(output / amplitudes)
    found = drive.compression_point(dbm(output), gain, 1.0)
    assert found == pytest.approx(rapp_op1db_dbm(), abs=0.05)


def test_compression_point_after_expansion():
    pout = np.arange(0.0, 12.0)
    gain = np.array([20, 20.5, 21, 21, 20.6, 20, 19.4, 18.8, 18, 17, 16, 15])
    assert drive.compression_point(pout, gain, 1.0) == pytest.approx(6 + 0.4 / 0.6)


def test_compression_point_not_reached():
    pout = np.arange(0.0, 6.0)
    gain = np.array([20, 19.9, 19.8, 19.6, 19.4, 19.2])
    assert drive.compression_point(pout, gain, 1.0) is None


def test_gain_at_output_interpolates():
    pout = np.array([-5.0, 0.0, 4.0, 6.0])
    gain = np.array([20.0, 19.8, 19.4, 18.4])
    assert drive.gain_at_output(pout, gain, 5.0) == pytest.approx(18.9)
    with pytest.raises(MeasurementError, match="reaches only"):
        drive.gain_at_output(pout[:3], gain[:3], 5.0)
    with pytest.raises(MeasurementError, match="lowest step"):
        drive.gain_at_output(pout[3:], gain[3:], 5.0)


# ---------------------------------------------------------------------------
# Settling and windowing
# ---------------------------------------------------------------------------

def test_stepped_gains_after_settling():
    case = stepped_transient()
    steps = analyse(case)
    assert len(steps) == STEPS

    expected_gain = 20 * np.log10(case["gains"])
    expected_pout = dbm(case["gains"] * case["amplitudes"])
    np.testing.assert_allclose([step.gain_db for step in steps],
                               expected_gain, atol=0.01)
    np.testing.assert_allclose([step.pout_dbm for step in steps],
                               expected_pout, atol=0.01)
    np.testing.assert_allclose([step.bias for step in steps],
                               case["levels"], atol=1e-5)

    # Window opens only once the bias is inside the band
    for step, level, previous in zip(steps, case["levels"], case["previous"]):
        jump = abs(level - previous)
        if jump > TOLERANCE:
            settling = TAU * math.log(jump / TOLERANCE)
            assert step.settled - step.start >= settling - PERIOD
        assert step.periods >= 20
        assert step.settled + step.periods * PERIOD <= step.stop * (1 + 1e-12)


def test_unsettled_window_reads_differently():
    case = stepped_transient()
    steps = analyse(case)
    expected_gain = 20 * np.log10(case["gains"])

    # Same window length, opened at the step edge
    early = []
    for step in steps:
        vin, vout = (drive.tone(case["time"], case[name], FREQUENCY,
                                step.start, step.periods)
                     for name in ("vin", "vout"))
        early.append(20 * math.log10(abs(vout) / abs(vin)))
    assert np.max(np.abs(np.array(early) - expected_gain)) > 0.1


def test_settle_ignores_ripple():
    time = np.linspace(0, 2e-9, 20001)
    bias = (0.9 - 0.05 * np.exp(-time / TAU)
            + 3e-3 * np.sin(2 * np.pi * FREQUENCY * time))
    settled, level = drive.settle_time(time, bias, 0.0, 2e-9, PERIOD, TOLERANCE)
    assert level == pytest.approx(0.9, abs=1e-5)
    assert settled == pytest.approx(TAU * math.log(0.05 / TOLERANCE), abs=PERIOD)


def test_drifting_bias_never_settles():
    time = np.linspace(0, 2e-9, 20001)
    bias = 0.8 + 5e7 * time
    with pytest.raises(MeasurementError, match="does not settle"):
        drive.settle_time(time, bias, 0.0, 2e-9, PERIOD, TOLERANCE)


def test_short_transient_fails():
    case = stepped_transient()
    keep = case["time"] < (STEPS - 0.5) * STEP_TIME
    with pytest.raises(MeasurementError, match="before the last step"):
        drive.analyse(case["time"][keep], case["vin"][keep], case["vout"][keep],
                      case["bias"][keep], FREQUENCY, STEPS, STEP_TIME)


# ---------------------------------------------------------------------------
# Post command
# ---------------------------------------------------------------------------

FIGURE_LINE = re.compile(
    r"(gain_drop_db|op1db_dbm|pout_max_dbm|vb_rise_mv) = (-?\d+\.\d+)$")


def write_case(path, case, drop=None):
    vectors = {"time": case["time"],
               "v(in_p)": 0.9 + case["vin"] / 2, "v(in_n)": 0.9 - case["vin"] / 2,
               "v(out_p)": 2.0 + case["vout"] / 2, "v(out_n)": 2.0 - case["vout"] / 2,
               "v(vb)": case["bias"]}
    vectors.pop(drop, None)
    raw.write(path, vectors, plotname="Transient Analysis")
    return path


def post(path, *options):
    command = [sys.executable, "-m", "dhatu.pout", str(path),
               "--freq", "60e9", "--steps", str(STEPS),
               "--step-time", str(STEP_TIME), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          timeout=300)


def printed(run):
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match and match[1] not in figures, f"unexpected line {line!r}"
        figures[match[1]] = float(match[2])
    return figures


def test_post_in_both_drive_orders(tmp_path):
    rising = stepped_transient()
    falling = stepped_transient(descending=True)
    up = printed(post(write_case(tmp_path / "up.raw", rising)))
    down = printed(post(write_case(tmp_path / "down.raw", falling)))

    gain = 20 * np.log10(rising["gains"])
    pout = dbm(rising["gains"] * rising["amplitudes"])
    expected = {
        "gain_drop_db": gain[0] - np.interp(5.0, pout, gain),
        "op1db_dbm": drive.compression_point(pout, gain, 1.0),
        "pout_max_dbm": pout.max(),
        "vb_rise_mv": (rising["levels"][-1] - rising["levels"][0]) * 1e3}
    assert set(up) == set(down) == set(expected)

    # The falling run starts with a 190 mV bias jump, whose tail leaves
    # about 16 uV in the settled level of its first step.
    for name, value in expected.items():
        margin = 0.05 if name == "vb_rise_mv" else 0.01
        assert up[name] == pytest.approx(value, abs=margin), name
        assert down[name] == pytest.approx(value, abs=margin), name


def test_post_without_compression_skips_op1db(tmp_path):
    case = stepped_transient()

    # Seven steps compress by 0.75 dB: no op1db line, a note instead
    short = dict(case)
    keep = short["time"] <= 7 * STEP_TIME
    for key in ("time", "vin", "vout", "bias"):
        short[key] = short[key][keep]
    command = [sys.executable, "-m", "dhatu.pout",
               str(write_case(tmp_path / "short.raw", short)),
               "--freq", "60e9", "--steps", "7", "--step-time", str(STEP_TIME),
               "--target-dbm", "-2"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                         timeout=300)
    figures = printed(run)
    assert "op1db_dbm" not in figures and "gain_drop_db" in figures
    assert "op1db_dbm is not printed" in run.stderr


@pytest.mark.parametrize("damage", ["missing_vector", "missing_file",
                                    "unreached_5dbm"])
def test_post_failure_prints_no_figure(tmp_path, damage):
    case = stepped_transient()
    path = tmp_path / "pout.raw"
    if damage == "missing_vector":
        write_case(path, case, drop="v(vb)")
    elif damage == "unreached_5dbm":
        case["vout"] = case["vout"] / 10
        write_case(path, case)

    run = post(path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1
