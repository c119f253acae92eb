#!/usr/bin/env python3
"""Plots of the model's ten-second spectrum and ECG step from one model bench run.

Usage: python3 doc/plots/model_plots.py build/signoff/dilvox.sim.model/spec/model/tt [doc/plots]
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path, columns):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0] != columns:
        raise SystemExit(f"{path}: expected the columns {', '.join(columns)}")
    return [[float(value) for value in row] for row in rows[1:]]


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    run = Path(sys.argv[1])
    target = Path(sys.argv[2]) if len(sys.argv) == 3 else Path(__file__).parent

    # spectrum
    rows = read(run / "model_spectrum.csv", ["frequency_hz", "input_referred_v_per_rthz"])
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    axes.loglog([row[0] for row in rows], [row[1] * 1e9 for row in rows], linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred (nV/rtHz)")
    axes.set_title("Model, ECG range, 0.5 V of 50 Hz common mode, 10 s", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target / "model_spectrum.png")

    # step
    rows = read(run / "model_step_ecg.csv", ["time_s", "output_v"])
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    axes.plot([row[0] for row in rows], [row[1] * 1e3 for row in rows], linewidth=0.8)
    axes.set_xlabel("time (s)")
    axes.set_ylabel("output (mV)")
    axes.set_title("Model, ECG range, 1 mV input step", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target / "model_step_ecg.png")


if __name__ == "__main__":
    main()
