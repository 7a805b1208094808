# ---------------------------------------------------------------------------
# cli.py  shared command-line handling for bench post scripts
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

from dhatu import MeasurementError


class Parser(argparse.ArgumentParser):
    """Argument parser whose errors take one line on stderr."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def resolve(path):
    """Place a relative path in the run folder when signoff names one."""
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not os.path.isabs(path):
        return os.path.join(run_folder, path)
    return path


def format_figure(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    return f"{name} = {round(value, 6) + 0.0:.6f}"


def run(program, measure):
    """Run measure(notes) and print its figures, or fail with one line.

    measure returns (name, value) pairs and may append lines to notes.
    Everything is formatted before anything is printed, so a failure leaves
    no figure on stdout and only its own line on stderr.
    """
    notes = []
    try:
        lines = [format_figure(name, value) for name, value in measure(notes)]
    except MeasurementError as error:
        fail(program, str(error))
    except Exception as error:
        fail(program, f"{type(error).__name__}: {error}")
    if notes:
        print("\n".join(notes), file=sys.stderr, flush=True)
    print("\n".join(lines), flush=True)
    return 0


def fail(program, message):
    text = " ".join(str(message).split())
    print(f"{program}: error: {text}", file=sys.stderr)
    sys.exit(1)
