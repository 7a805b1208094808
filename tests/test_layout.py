# ---------------------------------------------------------------------------
# test_layout.py  wide-line spaces of the drawn core, and the check that finds them
# ---------------------------------------------------------------------------
"""The kit's KLayout deck, which the sign-off runs, reports no M1.e or Mn.e
space between two lines that are both wide, so layout/wide_space.py measures
those rules on the drawn core. The second test draws the core from a copy
that carries a deliberate test bug, and the check must find it."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
GDS = Path("build/layout/output_core.gds")


def tool(name):
    """Path from the environment; a missing one fails the test."""
    value = os.environ.get(name)
    if not value:
        pytest.fail(f"{name} is not set, so the layout can't be checked")
    return value


def wide_space(root):
    gds = root / GDS
    assert gds.exists(), f"no {gds}: draw it with make layout"
    return subprocess.run([tool("PYTHON_EXE"), str(ROOT / "layout" / "wide_space.py"), str(gds)],
                          capture_output=True, text=True, timeout=300)


def counts(run):
    """Rule name to the number of short spaces, from the check's lines."""
    found = {}
    for line in run.stdout.splitlines():
        rule, _, rest = line.partition(": ")
        found[rule] = int(rest.split()[0])
    return found


def test_output_core_wide_spaces():
    run = wide_space(ROOT)
    assert run.returncode == 0, run.stdout + run.stderr
    found = counts(run)
    assert sorted(found) == [f"M{n}.{letter}" for n in range(1, 6) for letter in "ef"]
    assert set(found.values()) == {0}


def test_link_space_caught(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "link_space.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    rc = Path(tool("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    draw = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                           "layout/output_core.tcl"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=600, env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
    assert (tmp_path / GDS).exists(), draw.stdout[-2000:] + draw.stderr[-2000:]
    run = wide_space(tmp_path)
    assert run.returncode == 1, run.stdout + run.stderr
    found = counts(run)
    assert found.pop("M2.e") == 16
    assert set(found.values()) == {0}
