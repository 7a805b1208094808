#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run's raw files
# ---------------------------------------------------------------------------
"""Draw S21 and mu against frequency, gain against output power, and the
quiescent-current error of the mismatch samples before and after trim.

usage: plots.py SIGNOFF_FOLDER OUTPUT_FOLDER RUN_LABEL

SIGNOFF_FOLDER is build/signoff/NAME of a finished run, and RUN_LABEL the
words that name that run on each plot.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from dhatu import drive, pout, raw, sparam


def s_parameters(folder, output, label):
    figure, (gain_axis, mu_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in ("typical", "slow", "slow_cold", "fast"):
        path = folder / "spec" / "sp" / corner / "sp_float.raw"
        frequency, s = sparam.two_port(raw.read(path)[0])
        gain_axis.plot(frequency / 1e9, sparam.magnitude_db(s[:, 1, 0]), label=corner)
        mu_axis.plot(frequency / 1e9, sparam.mu(s), label=corner)
    gain_axis.set_ylabel("S21 (dB)")
    gain_axis.set_ylim(-20, 35)
    gain_axis.axhline(10, color="grey", linestyle=":")
    gain_axis.legend(fontsize=8)
    mu_axis.set_ylabel("mu")
    mu_axis.set_yscale("log")
    mu_axis.axhline(1, color="grey", linestyle=":")
    mu_axis.set_xlabel("frequency (GHz)")
    figure.suptitle(f"sp bench, floating 100 ohm ports, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "sp_corners.png", dpi=80)


def compression(folder, output, label):
    run = folder / "spec" / "pout" / "slow"
    small_signal = pout.small_signal_gain(run / "pout_ac.raw", 60e9, 100.0, 100.0)
    plot = raw.read(run / "pout.raw")[0]
    tone = drive.prewarped(60e9, 1e-12)
    steps = drive.analyse(plot["time"], plot["v(src_p)"] - plot["v(src_n)"],
                          plot["v(out_p)"] - plot["v(out_n)"],
                          {name: plot[name] for name in pout.BIASES},
                          plot["v(drive)"], tone)
    steps.sort(key=lambda step: step.pavail_dbm)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot([step.pout_dbm for step in steps], [step.gain_db for step in steps], "o-")
    axis.axhline(small_signal, color="grey", linestyle="--")
    axis.axvline(5, color="grey", linestyle=":")
    axis.set_xlabel("output power (dBm)")
    axis.set_ylabel("transducer gain (dB)")
    axis.set_title(f"pout bench, slow corner, 60 GHz, S21 dashed, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "gain_slow.png", dpi=80)


def iq_errors(folder, output, label):
    errors = {}
    with open(folder / "spec" / "values.csv") as table:
        for row in csv.DictReader(table):
            if row["row"] in ("iq_trim", "iq_untrimmed") and "sample" in row["where"]:
                corner = row["where"].split()[0]
                errors.setdefault((row["row"], corner), []).append(float(row["value"]))
    corners = ("typical", "slow", "slow_cold", "fast")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for place, corner in enumerate(corners):
        for name, offset, marker in (("iq_untrimmed", -0.15, "x"), ("iq_trim", 0.15, "o")):
            values = errors.get((name, corner), [])
            if len(values) != 30:
                raise SystemExit(f"{name} at {corner}: {len(values)} samples, not 30")
            axis.plot(np.full(len(values), place + offset), values, marker, color="C0" if
                      name == "iq_trim" else "C1", markersize=4, linestyle="none",
                      label=("after trim" if name == "iq_trim" else "before trim")
                      if place == 0 else None)
    axis.axhline(8, color="grey", linestyle=":")
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("Iq error, magnitude (%)")
    axis.legend(fontsize=8)
    axis.set_title(f"cal bench, 30 mismatch samples a corner at 2.3 V, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "iq_samples.png", dpi=80)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    folder, output, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    output.mkdir(parents=True, exist_ok=True)
    s_parameters(folder, output, label)
    compression(folder, output, label)
    iq_errors(folder, output, label)


if __name__ == "__main__":
    main()
