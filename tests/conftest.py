# ---------------------------------------------------------------------------
# conftest.py  raw files made by ngspice from the decks in cases
# ---------------------------------------------------------------------------

import shutil
import subprocess
import tempfile
from pathlib import Path

CASES = Path(__file__).parent / "cases"
DECKS = {"lowpass_sp_binary.raw": "lowpass_sp.sp",
         "lowpass_sp_ascii.raw": "lowpass_sp.sp",
         "diff_pad.raw": "diff_pad.sp"}
_FOLDER = Path(tempfile.mkdtemp(prefix="dhatu-raw-"))


def made(name):
    """Path of a raw file that ngspice writes from its deck, run once."""
    path = _FOLDER / name
    if not path.exists():
        if not shutil.which("ngspice"):
            raise RuntimeError("ngspice is not on PATH, so the raw test files can't be made")
        deck = DECKS[name]
        shutil.copy(CASES / deck, _FOLDER)
        run = subprocess.run(["ngspice", "-b", deck], cwd=_FOLDER,
                             capture_output=True, text=True, timeout=120)
        if run.returncode != 0 or not path.exists():
            raise RuntimeError(f"ngspice did not write {name}:\n{run.stdout}{run.stderr}")
    return path
