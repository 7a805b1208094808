#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench_times.py  prints each bench run's ngspice time
# ---------------------------------------------------------------------------
"""Print the time that ngspice logged for every bench run of a sign-off folder,
the reruns of its planted faults included.

A deck logs it with rusage, as analysis or elapsed seconds. A command bench
that runs ngspice (the model bench) logs the sum over its runs; one that
runs none (the logic benches) is listed as such.

usage: bench_times.py build/signoff/NAME [build/signoff/NAME ...]

With several folders it ends with their total.
"""

import re
import sys
from pathlib import Path

PATTERN = re.compile(r"Total (?:elapsed|analysis) time \(seconds\) = ([\d.eE+-]+)")
COMMAND_PATTERN = re.compile(r"ngspice analysis time of the bench's runs \(seconds\) = ([\d.eE+-]+)")


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    status, grand = 0, 0.0
    for name in sys.argv[1:]:
        print(f"{name}:")
        missing, total = one_folder(Path(name))
        status = 1 if missing else status
        grand += total
    if len(sys.argv) > 2:
        print(f"CI total: {grand / 60:.1f} CPU-minutes in ngspice")
    return status


def one_folder(root):
    folder = root / "spec"
    logs = sorted(folder.glob("*/*/run.log")) + sorted(folder.glob("*/*/command.log"))
    if not logs:
        sys.exit(f"no bench run logs under {folder}")
    # a fault's copy keeps its runs under faults/NAME/run/spec
    logs += sorted(root.glob("faults/*/run/spec/*/*/run.log"))
    logs += sorted(root.glob("faults/*/run/spec/*/*/command.log"))
    missing = 0
    total = 0.0
    for log in logs:
        text = log.read_text(errors="replace")
        command = log.name == "command.log"
        times = [float(value) for value in (COMMAND_PATTERN if command else PATTERN).findall(text)]
        bench, point = log.parent.parent.name, log.parent.name
        if log.is_relative_to(root / "faults"):
            point = f"{point}, fault {log.parts[-6]}"
        if times:
            total += times[-1]
            print(f"  {bench:13s} {point:36s} {times[-1]:8.1f} s")
        elif command and "ngspice" not in text:
            print(f"  {bench:13s} {point:36s}   runs no ngspice")
        else:
            missing += 1
            print(f"  {bench:13s} {point:36s}   no time logged")
    print(f"  {len(logs)} runs, {total / 60:.1f} CPU-minutes in ngspice")
    return missing, total


if __name__ == "__main__":
    sys.exit(main())
