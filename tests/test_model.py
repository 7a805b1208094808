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
CENTRE_HZ = 60e9
HELD_LIMIT = 2.0
KNEE = 2.0
BIAS_LIFT = 0.5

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


def run(folder, deck, drive=0.0, adaptive=1, q_loaded=1.25):
    """Run one deck with the model's parameters; return its log."""
    (folder / "params.inc").write_text(
        f".model amp dhatu_drive gain_db={GAIN_DB} centre_hz={CENTRE_HZ} "
        f"q_loaded={q_loaded} held_limit={HELD_LIMIT} knee={KNEE} bias_lift={BIAS_LIFT} "
        f"adaptive={adaptive}\n"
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


# ---------------------------------------------------------------------------
# small signal
# ---------------------------------------------------------------------------

def test_gain_at_centre_is_gain_db(folder):
    run(folder, "model_ac.sp")
    frequency, gain = np.loadtxt(folder / "model_ac.txt", unpack=True)
    assert np.interp(CENTRE_HZ, frequency, gain) == pytest.approx(GAIN_DB, abs=0.01)
    assert gain.max() == pytest.approx(GAIN_DB, abs=0.01)


def test_bandwidth_is_centre_over_q(folder):
    q_loaded = 3.0
    run(folder, "model_ac.sp", q_loaded=q_loaded)
    frequency, gain = np.loadtxt(folder / "model_ac.txt", unpack=True)
    inside = frequency[gain >= GAIN_DB - 3.0103]
    assert inside[-1] - inside[0] == pytest.approx(CENTRE_HZ / q_loaded, rel=0.01)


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


def test_adaptive_bias_raises_the_limit_with_the_envelope(folder):
    held = measured(run(folder, "model_tran.sp", drive=0.5, adaptive=0), "out_peak")
    log = run(folder, "model_tran.sp", drive=0.5, adaptive=1)
    limit = HELD_LIMIT + BIAS_LIFT * measured(log, "envelope_end")
    assert measured(log, "out_peak") > 1.5 * held
    assert measured(log, "out_peak") <= limit / 2 * 1.01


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


def test_band_fit_recovers_centre_and_q_through_the_60_ghz_gain():
    from dhatu import model
    frequency = np.linspace(40e9, 80e9, 41)
    gain = model.band_pass_db(frequency, 20.0, 57e9, 2.5)
    s21 = float(model.band_pass_db(60e9, 20.0, 57e9, 2.5))
    gain_db, centre_hz, q_loaded = model.fit_band(frequency, gain, s21)
    assert (gain_db, centre_hz, q_loaded) == pytest.approx((20.0, 57e9, 2.5), rel=1e-4)
