# ---------------------------------------------------------------------------
# test_ring.py  ringing decay on synthetic centre-tap responses
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dhatu import MeasurementError, raw, ring

ROOT = Path(__file__).parent.parent
REST = 2.5
KICK = 50e-12
FIRST = 40e-12
FREQUENCY = 10e9


def response(damping, amplitude=5e-3, stop=1e-9, step=0.5e-12, seed=1):
    """Rest, then a damped sine from KICK on a jittered grid."""
    generator = np.random.default_rng(seed)
    time = np.cumsum(np.append(0, step * generator.uniform(0.5, 1.5, int(stop / step))))
    time = time[time <= stop]
    after = np.clip(time - KICK, 0, None)
    omega = 2 * math.pi * FREQUENCY
    values = REST + amplitude * np.exp(-damping * omega * after) * np.sin(omega * after)
    return time, values


def expected_ratio(damping):
    """Second peak over first of exp(-z w t) sin(w t), one period apart."""
    return math.exp(-damping * 2 * math.pi)


# ---------------------------------------------------------------------------
# decay
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("damping", [0.02, 0.1, 0.2])
def test_damped_sine_gives_second_peak_over_first(damping):
    time, values = response(damping)
    ratio, peak, later = ring.decay(time, values, KICK, time[-1], FIRST)
    assert ratio == pytest.approx(expected_ratio(damping), rel=0.02)
    assert later - KICK == pytest.approx(1.25 / FREQUENCY, rel=0.05)


def test_growing_oscillation_reads_above_one():
    time, values = response(-0.02)
    ratio, _, _ = ring.decay(time, values, KICK, time[-1], FIRST)
    assert ratio > 1


def test_response_without_swing_back_reads_zero():
    time = np.linspace(0, 1e-9, 4001)
    after = np.clip(time - KICK, 0, None)
    values = REST + 5e-3 * (after / 10e-12) * np.exp(1 - after / 10e-12)
    ratio, peak, later = ring.decay(time, values, KICK, time[-1], FIRST)
    assert ratio == 0.0
    assert later is None
    assert peak == pytest.approx(5e-3, rel=1e-3)


def test_negative_first_peak_is_followed_the_same_way():
    time, values = response(0.1)
    ratio, _, _ = ring.decay(time, 2 * REST - values, KICK, time[-1], FIRST)
    assert ratio == pytest.approx(expected_ratio(0.1), rel=0.02)


def test_kick_that_misses_its_node_fails():
    time = np.linspace(0, 1e-9, 2001)
    with pytest.raises(MeasurementError, match="moves the node"):
        ring.decay(time, np.full_like(time, REST), KICK, time[-1], FIRST)


def test_run_cut_short_fails():
    time, values = response(0.1, stop=0.5e-9)
    with pytest.raises(MeasurementError, match="window"):
        ring.decay(time, values, KICK, 1e-9, FIRST)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run(arguments):
    return subprocess.run([sys.executable, "-m", "dhatu.ring", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_worst_of_two_kicks_is_printed(tmp_path):
    time, quiet = response(0.2, stop=2e-9)
    late = np.interp(time - 1e-9, time, response(0.02, stop=2e-9)[1], left=REST)
    path = tmp_path / "even_mode.raw"
    raw.write(path, {"time": time, "v(a)": quiet, "v(b)": late})

    result = run([str(path), "--kick", "a:v(a):50e-12", "--kick", "b:v(b):1.05e-9"])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ring_ratio_a"]) == pytest.approx(expected_ratio(0.2), rel=0.02)
    assert float(figures["ring_ratio_b"]) == pytest.approx(expected_ratio(0.02), rel=0.02)
    assert figures["ring_ratio"] == figures["ring_ratio_b"]


def test_missing_vector_prints_no_figure(tmp_path):
    time, values = response(0.1)
    path = tmp_path / "even_mode.raw"
    raw.write(path, {"time": time, "v(a)": values})

    result = run([str(path), "--kick", "a:v(c):50e-12"])
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no vector v(c)" in result.stderr


def test_tap_moving_before_its_kick_is_noted(tmp_path):
    time, values = response(0.02, stop=2e-9)
    late = np.interp(time - 1e-9, time, values, left=REST)
    path = tmp_path / "even_mode.raw"
    raw.write(path, {"time": time, "v(a)": values + late - REST})

    result = run([str(path), "--kick", "a:v(a):50e-12", "--kick", "b:v(a):1.05e-9"])
    assert result.returncode == 0, result.stderr
    assert "b: not at rest before the kick" in result.stderr
    assert "a: not at rest" not in result.stderr


def test_tap_oscillating_before_its_kick_reads_one(tmp_path):
    time, _ = response(0.0, stop=2e-9)
    steady = REST + 5e-3 * np.sin(2 * math.pi * FREQUENCY * time)
    path = tmp_path / "even_mode.raw"
    raw.write(path, {"time": time, "v(a)": steady})

    result = run([str(path), "--kick", "a:v(a):1.05e-9", "--first", "20e-12"])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ring_ratio"]) >= 1
