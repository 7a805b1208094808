# ---------------------------------------------------------------------------
# test_sar_cosim.py  sar_cal d_cosim build and smoke decks
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "build" / "cosim" / "sar_cal_cosim.so"

VDDL = 1.2
LOW_LIMIT = 0.1 * VDDL
HIGH_LIMIT = 0.9 * VDDL
CODE_TOLERANCE = 0.05

BUILD_TIMEOUT = 600
DECK_TIMEOUT = 120

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT_LINE = re.compile(rf"^([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")
TROUBLE = re.compile(r"error|fail|cannot|warning|abort", re.IGNORECASE)
TARGET_LINE = re.compile(r"^\.param target\s*=\s*\d+\s*$", re.MULTILINE)


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def read_results(log, names):
    """Return the named results of an ngspice log, failing on any trouble."""
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise AssertionError("ngspice reported trouble:\n" + "\n".join(trouble))

    results = {}
    for line in log.splitlines():
        match = RESULT_LINE.match(line.strip())
        if match:
            results[match.group(1)] = float(match.group(2))

    missing = [name for name in names if name not in results]
    if missing:
        raise AssertionError("results missing from the log: " + ", ".join(missing))
    return results


def prepare_deck(name, target=None):
    text = (CASES / name).read_text()

    # The signoff tool puts the project's root in place of $ROOT
    assert "$ROOT/build/cosim/sar_cal_cosim.so" in text
    text = text.replace("$ROOT", str(ROOT))

    if target is not None:
        text, count = TARGET_LINE.subn(f".param target   = {target}", text)
        assert count == 1, f"{name} must hold exactly one target line"
    return text


def run_deck(text, folder):
    deck = folder / "deck.cir"
    deck.write_text(text)

    # Keep any user or kit .spiceinit out of the run
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder, env=env, capture_output=True, text=True,
        timeout=DECK_TIMEOUT,
    )
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    assert run.returncode == 0, f"ngspice exited {run.returncode}:\n{log}"
    return log


def assert_code(results, name, expected):
    assert abs(results[name] - expected) < CODE_TOLERANCE, \
        f"{name} is {results[name]}, expected {expected}"


# ---------------------------------------------------------------------------
# Library build
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    for tool in ("ngspice", "verilator", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")

    build = subprocess.run(
        ["make", "-f", "rtl/rtl.mk", "cosim"],
        cwd=ROOT, capture_output=True, text=True, timeout=BUILD_TIMEOUT,
    )
    assert build.returncode == 0, \
        f"cosim build failed:\n{build.stdout}\n{build.stderr}"
    assert LIBRARY.is_file(), f"{LIBRARY} was not built"
    return LIBRARY


# ---------------------------------------------------------------------------
# Search to a fixed target
# ---------------------------------------------------------------------------

SEARCH_RESULTS = (
    "code_reset", "done_reset", "cmpclk_reset",
    "done_cycle", "strobe1_cycle", "strobe5_cycle", "strobe_width",
    "code_done", "code_en_off", "code_final", "done_final", "cmpclk_after",
)


@pytest.mark.parametrize("target", [11, 0, 31])
def test_search(library, tmp_path, target):
    log = run_deck(prepare_deck("sar_cosim.cir", target), tmp_path)
    results = read_results(log, SEARCH_RESULTS)

    # reset state
    assert_code(results, "code_reset", 16)
    assert results["done_reset"] < LOW_LIMIT
    assert results["cmpclk_reset"] < LOW_LIMIT

    # timing in clock edges after reset release
    assert results["done_cycle"] == 41
    assert results["strobe1_cycle"] == 15
    assert results["strobe5_cycle"] == 39
    assert 48e-9 < results["strobe_width"] < 52e-9

    # result held after done and across en low
    for name in ("code_done", "code_en_off", "code_final"):
        assert_code(results, name, target)
    assert results["done_final"] > HIGH_LIMIT
    assert results["cmpclk_after"] < LOW_LIMIT


# ---------------------------------------------------------------------------
# Restart after en low during the search
# ---------------------------------------------------------------------------

RESTART_RESULTS = (
    "code_running", "code_paused", "cmpclk_paused", "done_early",
    "done_cycle", "code_final", "cmpclk_after",
)


def test_restart(library, tmp_path):
    log = run_deck(prepare_deck("sar_cosim_restart.cir"), tmp_path)
    results = read_results(log, RESTART_RESULTS)

    # bit 4 kept and bit 3 on trial for target 21
    assert_code(results, "code_running", 24)
    assert_code(results, "code_paused", 16)
    assert results["cmpclk_paused"] < LOW_LIMIT
    assert results["done_early"] < LOW_LIMIT

    assert results["done_cycle"] == 41
    assert_code(results, "code_final", 21)
    assert results["cmpclk_after"] < LOW_LIMIT


# ---------------------------------------------------------------------------
# Log reader
# ---------------------------------------------------------------------------

def test_reader_takes_results():
    log = "code_final          =  1.100000e+01\ndone_cycle = 4.100000e+01\n"
    results = read_results(log, ("code_final", "done_cycle"))
    assert results == {"code_final": 11.0, "done_cycle": 41.0}


def test_reader_rejects_failed_measure():
    log = ("Error: measure  t_done  when(WHEN) : out of interval\n"
           " meas tran t_done when v(done_a)=0.6 rise=1 failed!\n"
           "code_final          =  1.100000e+01\n")
    with pytest.raises(AssertionError):
        read_results(log, ("code_final",))


def test_reader_rejects_missing_library():
    log = ("Instance: acosim   Message: d_cosim failed to load simulation "
           "binary /nothere/sar_cal_cosim.so.\n"
           "code_final          =  0.000000e+00\n")
    with pytest.raises(AssertionError):
        read_results(log, ("code_final",))


def test_reader_rejects_missing_result():
    with pytest.raises(AssertionError):
        read_results("code_final = 1.1e+01\n", ("code_final", "done_cycle"))
