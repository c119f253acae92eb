"""Writes the datasheet's plots in doc/plots: python3 doc/plots/make_plots.py

Runs ngspice on the frozen EEG response bench at tt, in both frozen phases, and plots the
differential gain. Needs matplotlib."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

DECK = """* frozen EEG response at tt, for the datasheet
.lib {pdk}/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
{cells}
.temp 27
.option gmin=1e-15
.param vdd=1.8 ibias=250n range_level=0
.include {benches}/dut.inc
.include {benches}/frozen.inc
Vsig sigp cm dc 0 ac 1
.control
set filetype=ascii
foreach level 1 0
  alterparam clock_high = $level
  reset
  op
  op
  if v(xdut.rsti) > 0.9
    echo Error: the reset synchroniser is not in its released state
    quit 1
  end
  ac dec 20 5m 10k
  let gain_db = db(v(outp) - v(outn))
  wrdata {folder}/gain_{{$level}}.txt gain_db
end
.endc
.end
"""


def response():
    """Frequency and differential gain in dB of each frozen phase, clk high first."""
    cells = "\n".join(f".include {path}" for path in sorted((ROOT / "cells").glob("*.sp")) if path.name not in ("dilvox.sp", "dilvox_core.sp", "modulator.sp"))
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "response.sp"
        deck.write_text(DECK.format(pdk=PDK, cells=cells, benches=ROOT / "benches", folder=folder))
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1800)
        if run.returncode or "Error" in run.stdout + run.stderr:
            raise SystemExit(f"the response run failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        phases = []
        for level in (1, 0):
            data = np.loadtxt(Path(folder) / f"gain_{level}.txt")
            phases.append((data[:, 0], data[:, 1]))
    return phases


def main():
    phases = response()
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for (frequency, gain), label in zip(phases, ("clk held high", "clk held low")):
        axes.semilogx(frequency, gain, label=label)
    peak = max(gain.max() for _, gain in phases)
    axes.axhline(peak - 3, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("EEG range, choppers frozen, tt, schematic")
    axes.set_ylim(peak - 30, peak + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(HERE / "response_eeg.png")
    print(f"wrote {HERE / 'response_eeg.png'}")


if __name__ == "__main__":
    main()
