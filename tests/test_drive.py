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
# long enough that the bias's own tail is flat over the post's 2 ns window
STEP_TIME = 4e-9
DELAY = 0.2e-9
TAU = 0.15e-9
RAMP = 20e-12
TOLERANCE = 0.5e-3
TOLERANCE_DB = 0.02
LOAD = 100.0
SMALL_SIGNAL_GAIN = 10.0

# Relative change of output amplitude per volt of unsettled bias
BIAS_SENSITIVITY = 2.0


def rapp_gain(amplitude, gain=SMALL_SIGNAL_GAIN, saturation=1.0, smoothness=2.0):
    drive_ratio = gain * np.asarray(amplitude) / saturation
    return gain / (1 + drive_ratio ** (2 * smoothness)) ** (1 / (2 * smoothness))


def rapp_op1db_dbm(gain=SMALL_SIGNAL_GAIN, saturation=1.0, smoothness=2.0, load=LOAD):
    drive_ratio = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    output = saturation * drive_ratio / 10 ** (1 / 20)
    return 10 * math.log10(output ** 2 / (2 * load) / 1e-3)


def dbm(amplitude, load=LOAD):
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * load) / 1e-3)


def stepped_transient(descending=False, seed=3, gains=None, output_tau=0.0,
                      output_lag=0.0, frequency=FREQUENCY):
    """Stepped 60 GHz drive with a bias node that settles exponentially.

    Amplitudes are those at the matched input pins, so the source's
    open-circuit amplitude is twice as large and the transducer gain is the
    pin voltage gain.  output_lag and output_tau add a fractional output
    shortfall at each step edge that decays on its own time constant.
    """
    amplitudes = 0.02 * 10 ** (np.arange(STEPS) * 2 / 20)
    if descending:
        amplitudes = amplitudes[::-1]
    if gains is None:
        gains = rapp_gain(amplitudes)
    levels = 0.8 + 3.0 * amplitudes ** 2

    # Envelope of flat steps joined by ramps, as in the deck
    edges = DELAY + STEP_TIME * np.arange(STEPS + 1)
    starts = edges[:-1] + RAMP
    corners = np.concatenate([[0.0], np.ravel(np.column_stack([edges[:-1], starts])),
                              [edges[-1], edges[-1] + RAMP]])
    source_corners = np.concatenate([[0.0, 0.0], np.repeat(2 * amplitudes, 2), [0.0]])
    gain_corners = np.concatenate([[gains[0], gains[0]], np.repeat(gains, 2), [gains[-1]]])
    end = edges[-1] + RAMP + 0.05e-9

    # Jittered grid with each corner repeated, as ngspice does
    generator = np.random.default_rng(seed)
    spacing = PERIOD / 32 * generator.uniform(0.5, 1.5, 120000)
    time = np.cumsum(np.append(0, spacing))
    time = time[time < end]
    time = np.sort(np.concatenate([time, corners[1:], corners[1:], [end]]))

    index = np.searchsorted(starts, time, "right") - 1
    step = np.clip(index, 0, STEPS - 1)
    previous = np.concatenate([[0.8], levels[:-1]])[step]
    elapsed = np.maximum(time - starts[step], 0.0)
    bias = levels[step] + (previous - levels[step]) * np.exp(-elapsed / TAU)
    bias = np.where(index < 0, 0.8, bias)
    envelope = 1 + BIAS_SENSITIVITY * (bias - levels[step])
    if output_lag:
        envelope = envelope * (1 - output_lag * np.exp(-elapsed / output_tau))

    source = np.interp(time, corners, source_corners)
    output = np.interp(time, corners, gain_corners) * source / 2 * envelope
    phase = 2 * np.pi * frequency * time
    vs = source * np.sin(phase + 0.3)
    vout = output * np.sin(phase + 1.4)
    ripple = 2e-3 * np.sin(2 * phase)
    return dict(time=time, vs=vs, vout=vout, bias=bias + ripple, drive=source,
                amplitudes=amplitudes, gains=gains, levels=levels,
                previous=np.concatenate([[0.8], levels[:-1]]))


def analyse(case):
    return drive.analyse(case["time"], case["vs"], case["vout"], {"v(vb)": case["bias"]},
                         case["drive"], FREQUENCY, source=100.0, load=LOAD,
                         tolerance=TOLERANCE, tolerance_db=TOLERANCE_DB)


# ---------------------------------------------------------------------------
# Power and transducer gain
# ---------------------------------------------------------------------------

def test_available_power_and_transducer_gain():
    # 2 V open-circuit peak behind 100 ohm: 5 mW available
    assert drive.available_dbm(2.0, 100.0) == pytest.approx(10 * math.log10(5), abs=1e-9)
    assert drive.power_dbm(1.0, 100.0) == pytest.approx(10 * math.log10(5), abs=1e-9)

    # Matched pins see half the open-circuit voltage, so 1 V out of 0.2 V
    # open-circuit is 10 times the pin voltage: 20 dB
    assert drive.transducer_gain_db(0.2, 1.0) == pytest.approx(20.0, abs=1e-9)

    # Unequal ports: 2.5 mW available from 50 ohm and 5 mW into 100 ohm,
    # or 1.25 mW available from 100 ohm and 10 mW into 50 ohm
    assert drive.transducer_gain_db(1.0, 1.0, source=50.0, load=100.0) == \
        pytest.approx(10 * math.log10(2), abs=1e-9)
    assert drive.transducer_gain_db(1.0, 1.0, source=100.0, load=50.0) == \
        pytest.approx(10 * math.log10(8), abs=1e-9)
    assert drive.transducer_gain_db(1.0j, -1.0) == drive.transducer_gain_db(1.0, 1.0)
    with pytest.raises(MeasurementError):
        drive.transducer_gain_db(0.0, 1.0)


def test_prewarped_tone():
    # 1 ps at 60 GHz: atan(0.188496) / (pi * 1 ps)
    tone = drive.prewarped(60e9, 1e-12)
    assert tone == pytest.approx(59.30416e9, rel=1e-6)
    assert math.tan(math.pi * tone * 1e-12) / (math.pi * 1e-12) == pytest.approx(60e9, rel=1e-12)
    assert drive.prewarped(60e9, 1e-15) == pytest.approx(60e9, rel=1e-6)
    with pytest.raises(ValueError):
        drive.prewarped(60e9, 0.0)


# ---------------------------------------------------------------------------
# Gain curve
# ---------------------------------------------------------------------------

def test_rapp_compression_point():
    amplitudes = 1e-3 * 10 ** (np.arange(0, 50, 0.25) / 20)
    output = rapp_gain(amplitudes) * amplitudes
    gain = 20 * np.log10(output / amplitudes)
    found = drive.compression_point(dbm(output), gain, 20.0, 1.0)
    assert found == pytest.approx(rapp_op1db_dbm(), abs=0.05)


def test_compression_point_after_expansion():
    pout = np.arange(0.0, 12.0)
    gain = np.array([20, 20.5, 21, 21, 20.6, 20, 19.4, 18.8, 18, 17, 16, 15])
    assert drive.compression_point(pout, gain, 20.0, 1.0) == pytest.approx(6 + 0.4 / 0.6)
    # Against a higher reference the same curve crosses earlier
    assert drive.compression_point(pout, gain, 20.4, 1.0) == pytest.approx(6.0)


def test_compression_point_not_reached():
    pout = np.arange(0.0, 6.0)
    gain = np.array([20, 19.9, 19.8, 19.6, 19.4, 19.2])
    assert drive.compression_point(pout, gain, 20.0, 1.0) is None


def test_compression_point_needs_lowest_step_above_level():
    with pytest.raises(MeasurementError, match="lowest step"):
        drive.compression_point([0.0, 1.0], [18.5, 18.0], 20.0, 1.0)


def test_value_at_output_interpolates():
    pout = np.array([-5.0, 0.0, 4.0, 6.0])
    gain = np.array([20.0, 19.8, 19.4, 18.4])
    assert drive.value_at_output(pout, gain, 5.0) == pytest.approx(18.9)
    with pytest.raises(MeasurementError, match="reaches only"):
        drive.value_at_output(pout[:3], gain[:3], 5.0)
    with pytest.raises(MeasurementError, match="lowest step"):
        drive.value_at_output(pout[3:], gain[3:], 5.0)


# ---------------------------------------------------------------------------
# Steps, settling and windowing
# ---------------------------------------------------------------------------

def test_find_steps_from_envelope():
    time = np.array([0, 1, 1.1, 3, 3.1, 3.5, 3.6, 6, 6.1]) * 1e-9
    envelope = np.array([0, 0, 0.2, 0.2, 0.5, 0.5, 0.3, 0.3, 0])
    spans = drive.find_steps(time, envelope, 0.5e-9)
    assert spans == [pytest.approx((1.1e-9, 3e-9, 0.2), rel=1e-12),
                     pytest.approx((3.6e-9, 6e-9, 0.3), rel=1e-12)]

    # A step that runs to the end of the transient fails
    with pytest.raises(MeasurementError, match="end of the transient"):
        drive.find_steps(time[:-1], envelope[:-1], 0.5e-9)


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
    np.testing.assert_allclose([step.pavail_dbm for step in steps],
                               dbm(case["amplitudes"]), atol=1e-4)
    np.testing.assert_allclose([step.bias["v(vb)"] for step in steps],
                               case["levels"], atol=1e-5)

    # Window opens only once the bias is inside the band
    for step, level, previous in zip(steps, case["levels"], case["previous"]):
        jump = abs(level - previous)
        if jump > TOLERANCE:
            settling = TAU * math.log(jump / TOLERANCE)
            assert step.settled - step.start >= settling - PERIOD
        assert step.periods >= 20
        assert step.settled + step.periods * PERIOD <= step.stop * (1 + 1e-12)


def test_window_waits_for_late_output():
    # The output lags 5% at each edge and recovers with 0.25 ns, well after
    # the bias node, so the window must wait for the output
    lag, output_tau = 0.05, 0.25e-9
    case = stepped_transient(output_lag=lag, output_tau=output_tau)
    steps = analyse(case)
    expected_gain = 20 * np.log10(case["gains"])
    np.testing.assert_allclose([step.gain_db for step in steps],
                               expected_gain, atol=TOLERANCE_DB)

    # The final level is read over the last 10 periods, where a little lag
    # remains, and each window reads its amplitude half a period on
    span = STEP_TIME - RAMP
    tail = np.linspace(span - 10 * PERIOD, span, 1001)
    final = 1 - lag * np.mean(np.exp(-tail / output_tau))
    threshold = 1 - final * 10 ** (-TOLERANCE_DB / 20)
    output_settling = -output_tau * math.log(threshold / lag) - PERIOD / 2
    for step in steps:
        assert step.output_settled - step.start >= output_settling - PERIOD
        assert step.settled >= step.output_settled > step.bias_settled

    # Short windows opened when the bias alone had settled read low
    early = []
    for step in steps:
        vs, vout = (drive.tone(case["time"], case[name], FREQUENCY,
                               step.bias_settled, 20)
                    for name in ("vs", "vout"))
        early.append(drive.transducer_gain_db(vs, vout))
    assert np.min(np.array(early) - expected_gain) < -0.03


def test_unsettled_window_reads_differently():
    case = stepped_transient()
    steps = analyse(case)
    expected_gain = 20 * np.log10(case["gains"])

    # The shortest window, opened at the step edge
    early = []
    for step in steps:
        vs, vout = (drive.tone(case["time"], case[name], FREQUENCY,
                               step.start, 20)
                    for name in ("vs", "vout"))
        early.append(drive.transducer_gain_db(vs, vout))
    assert np.max(np.abs(np.array(early) - expected_gain)) > 0.1


def test_settle_ignores_ripple():
    time = np.linspace(0, 2e-9, 20001)
    bias = (0.9 - 0.05 * np.exp(-time / TAU)
            + 3e-3 * np.sin(2 * np.pi * FREQUENCY * time))
    settled, level = drive.settle_time(time, bias, 0.0, 2e-9, PERIOD, TOLERANCE)
    assert level == pytest.approx(0.9, abs=1e-5)
    assert settled == pytest.approx(TAU * math.log(0.05 / TOLERANCE), abs=PERIOD)


def test_amplitude_settling_known_answer():
    time = np.linspace(0, 2e-9, 40001)
    tau = 0.2e-9
    amplitude = 0.5 * (1 + 0.1 * np.exp(-time / tau))
    values = amplitude * np.sin(2 * np.pi * FREQUENCY * time) + 0.3
    settled = drive.amplitude_settle_time(time, values, FREQUENCY, 0.0, 2e-9,
                                          TOLERANCE_DB)
    band = 10 ** (TOLERANCE_DB / 20) - 1
    assert settled == pytest.approx(tau * math.log(0.1 / band), abs=PERIOD)


def test_drifting_bias_never_settles():
    time = np.linspace(0, 2e-9, 20001)
    bias = 0.8 + 5e7 * time
    with pytest.raises(MeasurementError, match="does not settle"):
        drive.settle_time(time, bias, 0.0, 2e-9, PERIOD, TOLERANCE)


def test_growing_output_never_settles():
    time = np.linspace(0, 2e-9, 40001)
    values = (0.5 + 1e8 * time) * np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(MeasurementError, match="does not settle"):
        drive.amplitude_settle_time(time, values, FREQUENCY, 0.0, 2e-9,
                                    TOLERANCE_DB)


def thermal_step(length, bias_climb=0.0, output_rise=0.0, tau=drive.THERMAL_TAU):
    """One 60 GHz drive step whose bias and output climb on a thermal tail.

    Returns (time, vs, vout, biases, envelope), the step lasting length
    after a 20 ps ramp, and the drive falling to zero 20 ps after it.
    """
    start, ramp = 0.1e-9, 20e-12
    stop = start + ramp + length
    time = np.arange(0.0, stop + 2 * ramp, PERIOD / 32)
    envelope = np.interp(time, [0, start, start + ramp, stop, stop + ramp], [0, 0, 1, 1, 0])
    tail = 1 - np.exp(-np.maximum(time - start - ramp, 0.0) / tau)
    phase = 2 * np.pi * FREQUENCY * time
    vs = envelope * np.sin(phase)
    vout = 5 * envelope * 10 ** (output_rise * tail / 20) * np.sin(phase + 1.0)
    bias = 0.85 + bias_climb * tail + 1e-3 * np.sin(2 * phase)
    return time, vs, vout, {"v(vb)": bias, "v(vb1)": np.full_like(time, 0.9)}, envelope


def analyse_step(case):
    time, vs, vout, biases, envelope = case
    return drive.analyse(time, vs, vout, biases, envelope, FREQUENCY,
                         tolerance=TOLERANCE, tolerance_db=0.05)


@pytest.mark.parametrize("climb", [dict(bias_climb=10e-3), dict(output_rise=0.1)],
                         ids=["bias", "output"])
def test_thermal_tail_refused_1_ns_after_the_step(climb):
    # Within 1 ns of the edge a 4.9 ns tail has most of its way to go
    with pytest.raises(MeasurementError, match="drifts"):
        analyse_step(thermal_step(1e-9, **climb))


@pytest.mark.parametrize("climb", [dict(bias_climb=10e-3), dict(output_rise=0.1)],
                         ids=["bias", "output"])
def test_thermal_tail_accepted_once_settled(climb):
    # Eight time constants on, the tail has 3.4 uV or 0.03 mdB left to go
    step, = analyse_step(thermal_step(8 * drive.THERMAL_TAU, **climb))
    assert step.bias["v(vb)"] == pytest.approx(0.85 + climb.get("bias_climb", 0.0), abs=1e-4)
    # matched pins see half the open-circuit drive, so 5 V out of 1 V reads 20 dB
    assert step.gain_db == pytest.approx(20.0 + climb.get("output_rise", 0.0),
                                         abs=2e-3)
    assert abs(step.drift["v(vb)"]) < TOLERANCE and abs(step.drift["output"]) < 0.01


def test_refused_step_left_out_when_asked():
    # the same short step, with a list to take the refusal
    refused = []
    time, vs, vout, biases, envelope = thermal_step(1e-9, bias_climb=10e-3)
    steps = drive.analyse(time, vs, vout, biases, envelope, FREQUENCY, tolerance=TOLERANCE,
                          refused=refused)
    assert steps == [] and len(refused) == 1 and "v(vb) drifts" in refused[0]


def test_watched_nodes_each_judged():
    # The same tail on the driver's bias node alone is refused too
    time, vs, vout, biases, envelope = thermal_step(1e-9)
    biases = {"v(vb)": biases["v(vb1)"], "v(vb1)": biases["v(vb)"] + 10e-3 *
              (1 - np.exp(-np.maximum(time - 0.12e-9, 0.0) / drive.THERMAL_TAU))}
    with pytest.raises(MeasurementError, match=r"v\(vb1\) drifts"):
        analyse_step((time, vs, vout, biases, envelope))


def test_short_transient_fails():
    case = stepped_transient()
    keep = case["time"] < DELAY + (STEPS - 0.5) * STEP_TIME
    short = {name: case[name][keep] for name in ("time", "vs", "vout", "bias", "drive")}
    with pytest.raises(MeasurementError, match="end of the transient"):
        analyse(short)


def test_envelope_must_match_source():
    case = stepped_transient()
    case["drive"] = case["drive"] * 1.05
    with pytest.raises(MeasurementError, match="against an envelope"):
        analyse(case)


# ---------------------------------------------------------------------------
# Post command
# ---------------------------------------------------------------------------

FIGURES = ("gain_drop_db", "op1db_dbm", "pout_max_dbm", "lowest_step_err_db",
           "vce_ce_peak_v", "vce_cb_peak_v", "vb_rise_mv", "op3db_dbm")
FIGURE_LINE = re.compile(rf"({'|'.join(FIGURES)}) = (-?\d+\.\d+)$")

# Collector-emitter voltages: rest plus a share of the output swing
VCE = {"vce_ce1": (0.90, 0.20), "vce_cb1": (1.10, 0.40),
       "vce_ce2": (0.80, 0.30), "vce_cb2": (1.00, 0.60)}


def write_case(path, case, drop=None, swap_stages=False):
    vce = dict(VCE)
    if swap_stages:
        vce["vce_ce1"], vce["vce_ce2"] = vce["vce_ce2"], vce["vce_ce1"]
        vce["vce_cb1"], vce["vce_cb2"] = vce["vce_cb2"], vce["vce_cb1"]
    vectors = {"time": case["time"],
               "v(src_p)": case["vs"] / 2, "v(src_n)": -case["vs"] / 2,
               "v(out_p)": 2.0 + case["vout"] / 2, "v(out_n)": 2.0 - case["vout"] / 2,
               "v(drive)": case["drive"], "v(vb)": case["bias"],
               "v(vb1)": 0.4 + 0.5 * case["bias"]}
    for name, (rest, share) in vce.items():
        vectors[f"v({name})"] = rest + share * case["vout"]
    vectors.pop(drop, None)
    raw.write(path, vectors, plotname="Transient Analysis")
    return path


def write_small_signal(path, gain_db, frequency=FREQUENCY):
    # 1 V differential open-circuit, so the output pair carries S21 / 2
    output = 10 ** (gain_db / 20) / 2 * np.exp(0.7j)
    raw.write(path, {"frequency": np.array([frequency], complex),
                     "v(src_p)": np.array([0.5 + 0j]),
                     "v(src_n)": np.array([-0.5 + 0j]),
                     "v(out_p)": np.array([output / 2]),
                     "v(out_n)": np.array([-output / 2])},
              plotname="AC Analysis")
    return path


def post(path, ac_path, *options, steps=STEPS):
    command = [sys.executable, "-m", "dhatu.pout", str(path), str(ac_path),
               "--freq", "60e9", "--steps", str(steps), *options]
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


def expected_peak(rest, share, case):
    output = case["gains"] * case["amplitudes"]
    order = np.argsort(case["amplitudes"])
    return rest + share * np.interp(5.0, dbm(output[order]), output[order])


def test_post_in_both_drive_orders(tmp_path):
    rising = stepped_transient()
    falling = stepped_transient(descending=True)
    small_signal = write_small_signal(tmp_path / "ac.raw", 20.0)
    up = printed(post(write_case(tmp_path / "up.raw", rising), small_signal))
    down = printed(post(write_case(tmp_path / "down.raw", falling, swap_stages=True),
                        small_signal))

    gain = 20 * np.log10(rising["gains"])
    pout = dbm(rising["gains"] * rising["amplitudes"])
    expected = {
        "gain_drop_db": 20.0 - np.interp(5.0, pout, gain),
        "op1db_dbm": drive.compression_point(pout, gain, 20.0, 1.0),
        "pout_max_dbm": pout.max(),
        "lowest_step_err_db": gain[0] - 20.0,
        "vce_ce_peak_v": expected_peak(*VCE["vce_ce1"], rising),
        "vce_cb_peak_v": expected_peak(*VCE["vce_cb2"], rising),
        "vb_rise_mv": (rising["levels"][-1] - rising["levels"][0]) * 1e3}
    op3db = drive.compression_point(pout, gain, 20.0, 3.0)
    if op3db is not None:
        expected["op3db_dbm"] = op3db
    assert expected["vce_ce_peak_v"] > expected_peak(*VCE["vce_ce2"], rising)
    assert expected["vce_cb_peak_v"] > expected_peak(*VCE["vce_cb1"], rising)
    assert set(up) == set(down) == set(expected)

    # The falling run starts with a 190 mV bias jump, whose tail leaves
    # about 16 uV in the settled level of its first step.  The peaks are
    # interpolated in dB across 2 dB steps.
    margins = {"vb_rise_mv": 0.05, "vce_ce_peak_v": 0.005, "vce_cb_peak_v": 0.005}
    for name, value in expected.items():
        margin = margins.get(name, 0.01)
        assert up[name] == pytest.approx(value, abs=margin), name
        assert down[name] == pytest.approx(value, abs=margin), name


def test_post_reports_expansion_as_a_drop(tmp_path):
    # Gain rises 0.3 dB per step: at 5 dBm it is more than 1 dB above S21
    amplitudes = 0.02 * 10 ** (np.arange(STEPS) * 2 / 20)
    gains = SMALL_SIGNAL_GAIN * 10 ** (0.3 * np.arange(STEPS) / 20)
    case = stepped_transient(gains=gains)
    figures = printed(post(write_case(tmp_path / "expand.raw", case),
                           write_small_signal(tmp_path / "ac.raw", 20.0)))

    pout = dbm(gains * amplitudes)
    rise = np.interp(5.0, pout, 20 * np.log10(gains)) - 20.0
    assert rise > 1
    assert figures["gain_drop_db"] == pytest.approx(rise, abs=0.01)
    assert "op1db_dbm" not in figures


def test_post_against_small_signal_gain(tmp_path):
    # The same transient against an S21 0.5 dB higher: the drop grows by
    # 0.5 dB and the lowest step reads 0.5 dB low
    case = stepped_transient()
    path = write_case(tmp_path / "pout.raw", case)
    nominal = printed(post(path, write_small_signal(tmp_path / "ac.raw", 20.0)))
    higher = printed(post(path, write_small_signal(tmp_path / "high.raw", 20.5)))
    assert higher["gain_drop_db"] == pytest.approx(nominal["gain_drop_db"] + 0.5, abs=1e-6)
    assert higher["lowest_step_err_db"] == pytest.approx(
        nominal["lowest_step_err_db"] - 0.5, abs=1e-6)
    assert higher["op1db_dbm"] < nominal["op1db_dbm"]


def test_post_reads_prewarped_tone(tmp_path):
    # A tone pre-warped for a 1 ps step is read only when the post is told
    # the step, and then gives the figures of the unwarped run
    tone = drive.prewarped(FREQUENCY, 1e-12)
    small_signal = write_small_signal(tmp_path / "ac.raw", 20.0)
    plain = printed(post(write_case(tmp_path / "plain.raw", stepped_transient()),
                         small_signal))
    path = write_case(tmp_path / "warped.raw", stepped_transient(frequency=tone))
    warped = printed(post(path, small_signal, "--step", "1e-12"))
    for name, value in plain.items():
        assert warped[name] == pytest.approx(value, abs=0.01), name

    # Read at the unwarped frequency, the one-period amplitude beats
    run = post(path, small_signal)
    assert run.returncode != 0 and run.stdout == ""
    assert "does not settle" in run.stderr


def test_post_without_compression_skips_op1db(tmp_path):
    case = stepped_transient()

    # Seven steps compress by 0.75 dB: no op1db line, a note instead
    short = dict(case)
    keep = short["time"] <= DELAY + 7 * STEP_TIME
    for key in ("time", "vs", "vout", "bias", "drive"):
        short[key] = short[key][keep]
    short["drive"][-1] = 0.0
    run = post(write_case(tmp_path / "short.raw", short),
               write_small_signal(tmp_path / "ac.raw", 20.0),
               "--target-dbm", "-2", steps=7)
    figures = printed(run)
    assert "op1db_dbm" not in figures and "gain_drop_db" in figures
    assert "op1db_dbm is not printed" in run.stderr


@pytest.mark.parametrize("damage", ["missing_vector", "missing_file",
                                    "missing_small_signal", "small_signal_off_tone",
                                    "truncated", "step_count", "unreached_5dbm"])
def test_post_failure_prints_no_figure(tmp_path, damage):
    case = stepped_transient()
    path = tmp_path / "pout.raw"
    small_signal = tmp_path / "ac.raw"
    steps = STEPS
    if damage != "missing_small_signal":
        write_small_signal(small_signal, 20.0,
                           59e9 if damage == "small_signal_off_tone" else FREQUENCY)
    if damage == "missing_vector":
        write_case(path, case, drop="v(vb)")
    elif damage == "unreached_5dbm":
        case["vout"] = case["vout"] / 10
        write_case(path, case)
    elif damage == "truncated":
        write_case(path, case)
        path.write_bytes(path.read_bytes()[:-1000])
    elif damage == "step_count":
        write_case(path, case)
        steps = STEPS + 1
    elif damage != "missing_file":
        write_case(path, case)

    run = post(path, small_signal, steps=steps)
    assert run.returncode != 0
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1
