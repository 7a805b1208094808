# ---------------------------------------------------------------------------
# test_sparam.py  S-parameter reduction and the sp post command
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from conftest import made
from dhatu import MeasurementError, raw, sparam

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FREQUENCY = np.linspace(1e9, 150e9, 1491)
FIGURE_LINE = re.compile(r"(s21_db|mu_min|mu_min_ghz|bw3db_ghz) = (-?\d+\.\d+)$")


# Second-order band-pass, 3 dB down where q * (f / f0 - f0 / f) = +-EDGE
EDGE = np.sqrt(10 ** 0.3 - 1)


def bandpass(frequency, q=3.0, centre=60e9):
    return 1 / (1 + 1j * q * (frequency / centre - centre / frequency))


def write_two_port(path, s11, s12, s21, s22, order):
    vectors = {"s_1_1": s11, "s_1_2": s12, "s_2_1": s21, "s_2_2": s22}
    raw.write(path, {"frequency": FREQUENCY,
                     **{name: vectors[name] for name in order}},
              plotname="SP Analysis")
    return path


def post(*paths):
    return subprocess.run([sys.executable, "-m", "dhatu.sp", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def printed(run):
    assert run.returncode == 0, run.stderr
    figures = []
    for line in run.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"unexpected stdout line {line!r}"
        figures.append((match[1], float(match[2])))
    return figures


def independent_mu(s):
    # mu is 1 / max |Gamma_out| over every source on the unit circle
    source = np.exp(2j * np.pi * np.arange(20000) / 20000)
    result = []
    for (s11, s12), (s21, s22) in s:
        gamma_out = s22 + s12 * s21 * source / (1 - s11 * source)
        result.append(1 / np.abs(gamma_out).max())
    return np.array(result)


# ---------------------------------------------------------------------------
# S21 and S12 by name
# ---------------------------------------------------------------------------

FORWARD = ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]
BACKWARD = ["s_2_2", "s_2_1", "s_1_2", "s_1_1"]


@pytest.mark.parametrize("order", [FORWARD, BACKWARD],
                         ids=["s12_first", "s21_first"])
def test_s21_taken_by_name(tmp_path, order):
    shape = bandpass(FREQUENCY)
    reflection = 0.2 * np.ones_like(shape)
    forward = write_two_port(tmp_path / "forward.raw", reflection,
                             0.01 * shape, 10 * shape, reflection, order)
    reverse = write_two_port(tmp_path / "reverse.raw", reflection,
                             10 * shape, 0.01 * shape, reflection, order)

    forward_db = sparam.figures(raw.read(forward)[0])["s21_db"]
    reverse_db = sparam.figures(raw.read(reverse)[0])["s21_db"]
    assert forward_db == pytest.approx(20, abs=1e-9)
    assert reverse_db == pytest.approx(-40, abs=1e-9)

    by_file = printed(post(forward, reverse))
    assert [value for name, value in by_file if name == "s21_db"] == \
        pytest.approx([20, -40], abs=1e-6)


def test_mu_matches_independent_calculation():
    generator = np.random.default_rng(7)
    s = 0.3 * (generator.normal(size=(40, 2, 2))
               + 1j * generator.normal(size=(40, 2, 2)))
    s[:, 1, 0] *= 8
    np.testing.assert_allclose(sparam.mu(s), independent_mu(s), rtol=1e-6)


def test_mu_min_picks_worst_at_either_end():
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 1, 0] = 3.0
    s[:, 0, 1] = 0.05
    s[:, 0, 0] = 0.1
    for low_end, high_end in ((0.4, 0.35), (0.35, 0.4)):
        s[0, 0, 1] = low_end
        s[-1, 0, 1] = high_end
        worst = 0 if low_end > high_end else -1
        expected = independent_mu(s[[worst]])[0]
        assert expected < independent_mu(s[[-1 - worst]])[0] < 1
        assert sparam.mu_min(FREQUENCY, s) == pytest.approx(expected, rel=1e-6)


def test_least_mu_frequency_at_either_end_and_inside():
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 1, 0] = 3.0
    s[:, 0, 1] = 0.05
    s[:, 0, 0] = 0.1
    dip = int(np.argmin(np.abs(FREQUENCY - 77e9)))
    for low_end, high_end, middle, expected_ghz in ((0.4, 0.35, 0.05, 1),
                                                    (0.35, 0.4, 0.05, 150),
                                                    (0.35, 0.3, 0.45, 77)):
        s[0, 0, 1] = low_end
        s[-1, 0, 1] = high_end
        s[dip, 0, 1] = middle
        value, frequency = sparam.least_mu(FREQUENCY, s)
        assert frequency / 1e9 == pytest.approx(expected_ghz, abs=1e-9)
        assert value == pytest.approx(sparam.mu_min(FREQUENCY, s), rel=1e-12)


def test_post_prints_least_mu_frequency(tmp_path):
    shape = bandpass(FREQUENCY)
    feedback = 0.01 * shape
    feedback[np.argmin(np.abs(FREQUENCY - 43e9))] = 0.3
    path = write_two_port(tmp_path / "dip.raw", 0.1 * shape, feedback,
                          10 * shape, 0.1 * shape, BACKWARD)
    figures = dict(printed(post(path)))
    assert figures["mu_min_ghz"] == pytest.approx(43, abs=1e-6)
    assert figures["mu_min"] < 1


def test_sweep_must_cover_band():
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 1, 0] = 10 * bandpass(FREQUENCY)
    short = FREQUENCY <= 140e9
    with pytest.raises(MeasurementError, match="does not cover"):
        sparam.mu_min(FREQUENCY[short], s[short])
    above = FREQUENCY > 61e9
    with pytest.raises(MeasurementError, match="does not cover"):
        sparam.s21_db(FREQUENCY[above], s[above])


def test_s21_interpolated_between_points():
    frequency = np.array([50e9, 70e9])
    s = np.zeros((2, 2, 2), complex)
    s[:, 1, 0] = [1.0, 100.0]
    assert sparam.s21_db(frequency, s) == pytest.approx(20)


# ---------------------------------------------------------------------------
# Bandwidth
# ---------------------------------------------------------------------------

def test_bandwidth_of_known_bandpass():
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    for q in (3.0, 6.0):
        s[:, 1, 0] = 10 * bandpass(FREQUENCY, q)
        low, high = sparam.band_edges(FREQUENCY, s)
        assert (high - low) / 1e9 == pytest.approx(60 * EDGE / q, abs=0.01)
        assert low * high == pytest.approx(60e9 ** 2, rel=1e-3)


@pytest.mark.parametrize("heights, centre", [((1.0, 0.8), 50e9),
                                               ((0.8, 1.0), 70e9)],
                         ids=["left_higher", "right_higher"])
def test_bandwidth_around_higher_peak(heights, centre):
    def gain_db(frequency):
        return 20 * np.log10(
            10 * (heights[0] * np.abs(bandpass(frequency, 20, 50e9))
                  + heights[1] * np.abs(bandpass(frequency, 20, 70e9))))

    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 1, 0] = 10 ** (gain_db(FREQUENCY) / 20)
    low, high = sparam.band_edges(FREQUENCY, s)

    # Edges of the continuous curve, 3 dB under the sampled peak at centre
    level = gain_db(centre) - 3
    expected = [brentq(lambda f: gain_db(f) - level, centre + offset, centre)
                for offset in (-10e9, 10e9)]
    assert [low, high] == pytest.approx(expected, abs=0.01e9)


def test_bandwidth_needs_both_edges():
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 1, 0] = 10 / (1 + 1j * FREQUENCY / 100e9)
    with pytest.raises(MeasurementError, match="lower end"):
        sparam.band_edges(FREQUENCY, s)


# ---------------------------------------------------------------------------
# Mixed-mode transform
# ---------------------------------------------------------------------------

def test_skrf_pairs_neighbouring_ports():
    # skrf 2.x forms its differential pairs from ports (0, 1) and (2, 3), which
    # is the order of the 4-port file.  An older pairing fails here first.
    s = np.zeros((1, 4, 4), complex)
    s[0, 2, 0] = s[0, 0, 2] = s[0, 3, 1] = s[0, 1, 3] = 1
    network = skrf.Network(frequency=skrf.Frequency(60, 60, 1, "GHz"),
                           s=s, z0=50)
    network.se2gmm(p=2)
    assert network.s[0, 1, 0] == pytest.approx(1)
    assert network.z0[0, :2] == pytest.approx([100, 100])


def test_differential_mode_matches_skrf():
    generator = np.random.default_rng(11)
    s = generator.normal(size=(5, 4, 4)) + 1j * generator.normal(size=(5, 4, 4))
    network = skrf.Network(frequency=skrf.Frequency(1, 5, 5, "GHz"),
                           s=s, z0=50)
    network.se2gmm(p=2)
    np.testing.assert_allclose(sparam.differential_mode(s),
                               network.s[:, :2, :2], atol=1e-12)


@pytest.mark.parametrize("crossed", [False, True], ids=["straight", "crossed"])
def test_ideal_differential_through(crossed):
    s = np.zeros((1, 4, 4), complex)
    pairs = [(2, 1), (3, 0)] if crossed else [(2, 0), (3, 1)]
    for output, input in pairs:
        s[0, output, input] = s[0, input, output] = 1
    expected = -1 if crossed else 1
    sdd = sparam.differential_mode(s)[0]
    np.testing.assert_allclose(sdd, [[0, expected], [expected, 0]], atol=1e-15)


def test_ngspice_pad_gives_analytic_sdd():
    # Half circuit: 50 ohm series arm, 50 ohm shunt, 50 ohm ports
    series, shunt, z0 = 50.0, 50.0, 50.0
    a, b, c, d = 1 + series / shunt, series, 1 / shunt, 1.0
    denominator = a + b / z0 + c * z0 + d
    expected = np.array([[(a + b / z0 - c * z0 - d) / denominator,
                          2 / denominator],
                         [2 / denominator,
                          (-a + b / z0 - c * z0 + d) / denominator]])

    frequency, sdd = sparam.two_port(raw.read(made("diff_pad.raw"))[0])
    assert len(frequency) == 4
    for point in sdd:
        np.testing.assert_allclose(point, expected, atol=1e-9)


def test_ngspice_four_port_matches_floating_two_port(tmp_path):
    # The same balanced band-pass, once with four single-ended ports and once
    # with two floating differential ports
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for name in ("bandpass_4port.sp", "bandpass_2port.sp", "bandpass_core.inc"):
        shutil.copy(CASES / name, tmp_path)
    for deck in ("bandpass_4port.sp", "bandpass_2port.sp"):
        run = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path,
                             capture_output=True, text=True, timeout=120)
        assert run.returncode == 0, run.stdout + run.stderr

    four_port = raw.read(tmp_path / "bandpass_4port.raw")[0]
    frequency, sdd = sparam.two_port(four_port)
    _, two_port = sparam.two_port(raw.read(tmp_path / "bandpass_2port.raw")[0])
    np.testing.assert_allclose(sdd, two_port, atol=1e-9)

    _, single_ended = sparam.scattering_matrix(four_port)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=single_ended, z0=50)
    network.se2gmm(p=2)
    np.testing.assert_allclose(sdd, network.s[:, :2, :2], atol=1e-12)

    by_file = printed(post(tmp_path / "bandpass_4port.raw",
                           tmp_path / "bandpass_2port.raw"))
    assert by_file[:4] == [(name, pytest.approx(value, abs=2e-6))
                           for name, value in by_file[4:]]

    # At resonance only the 100 ohm load across the output pair is left
    assert dict(by_file[:4])["s21_db"] == pytest.approx(20 * np.log10(2 / 3), abs=0.01)


# ---------------------------------------------------------------------------
# Post command
# ---------------------------------------------------------------------------

def test_post_prints_every_file_in_both_orders(tmp_path):
    shape = bandpass(FREQUENCY)
    low = write_two_port(tmp_path / "low.raw", 0.1 * shape, 0.02 * shape,
                         4 * shape, 0.1 * shape, FORWARD)
    high = write_two_port(tmp_path / "high.raw", 0.1 * shape, 0.02 * shape,
                          8 * shape, 0.1 * shape, BACKWARD)
    gains = {"low": 20 * np.log10(4), "high": 20 * np.log10(8)}

    for names in (["low", "high"], ["high", "low"]):
        figures = printed(post(*(tmp_path / f"{name}.raw" for name in names)))
        assert [name for name, value in figures] == \
            ["s21_db", "mu_min", "mu_min_ghz", "bw3db_ghz"] * 2
        assert [value for name, value in figures if name == "s21_db"] == \
            pytest.approx([gains[name] for name in names], abs=1e-6)
        assert [value for name, value in figures if name == "bw3db_ghz"] == \
            pytest.approx([20 * EDGE] * 2, abs=0.01)


def test_post_reads_run_folder(tmp_path):
    shape = bandpass(FREQUENCY)
    write_two_port(tmp_path / "sp.raw", 0 * shape, 0.01 * shape, 10 * shape,
                   0 * shape, FORWARD)
    run = subprocess.run([sys.executable, "-m", "dhatu.sp", "sp.raw"],
                         cwd=ROOT, capture_output=True, text=True, timeout=120,
                         env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert dict(printed(run))["s21_db"] == pytest.approx(20, abs=1e-6)


@pytest.mark.parametrize("damage", ["truncated", "missing", "no_edge"])
def test_post_failure_prints_no_figure(tmp_path, damage):
    shape = bandpass(FREQUENCY)
    good = write_two_port(tmp_path / "good.raw", 0 * shape, 0.01 * shape,
                          10 * shape, 0 * shape, FORWARD)
    bad = tmp_path / "bad.raw"
    if damage == "truncated":
        bad.write_bytes(good.read_bytes()[:-100])
    elif damage == "no_edge":
        flat = np.ones_like(shape)
        write_two_port(bad, 0 * flat, 0.01 * flat, 10 * flat, 0 * flat, FORWARD)

    run = post(good, bad)
    assert run.returncode != 0
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1


# ---------------------------------------------------------------------------
# Ports picked from a larger sweep
# ---------------------------------------------------------------------------

def test_post_picks_named_ports(tmp_path):
    # ports 1 and 2 hold one amplifier, 3 and 4 another of 6 dB less gain
    shape = bandpass(FREQUENCY)
    reflection = 0.1 * np.ones_like(shape)
    vectors = {"frequency": FREQUENCY}
    for first in range(1, 5):
        for second in range(1, 5):
            value = np.zeros_like(shape)
            if first == second:
                value = reflection
            elif (first, second) == (2, 1):
                value = 10 * shape
            elif (first, second) == (4, 3):
                value = 5 * shape
            elif (first, second) in ((1, 2), (3, 4)):
                value = 0.01 * shape
            vectors[f"s_{first}_{second}"] = value
    path = tmp_path / "both.raw"
    raw.write(path, vectors, plotname="SP Analysis")

    figures = dict(printed(post(f"{path}:3,4")))
    assert figures["s21_db"] == pytest.approx(20 * np.log10(5), abs=1e-4)
    figures = dict(printed(post(f"{path}:1,2")))
    assert figures["s21_db"] == pytest.approx(20, abs=1e-4)
    assert post(f"{path}:1,5").returncode != 0
