"""Writes benches/released.inc: python3 benches/make_nodesets.py

ngspice honours .nodeset only when its first Newton pass converges, and gmin stepping starts
again from zero. With the clock held, the reset synchroniser is bistable, so the frozen
benches give the first pass a full starting point: the node voltages of a typical-corner .op
(which, with the clock held, lands with the synchroniser set), with the logic's taken from the
end of a short transient in which rst is released, two clock edges pass and clk then stays at
the held level. Voltages near the supply or its middle are written relative to vdd so that
the same file serves every corner. The nodesets only start the solution; gates.inc fails any run that
lands elsewhere."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
SUPPLY = 1.8

# nodes that the bench drives
SOURCES = {"time", "clk_src", "clk", "rst", "range", "vdd", "cm", "sigp", "ibias"}

DECK = """* starting point for the frozen benches' nodesets
.lib {pdk}/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
{cells}
.include {benches}/dut.inc
.temp 27
.option gmin=1e-15
.param vdd={supply} ibias=250n
Vdd vdd 0 {{vdd}}
Ibias vdd ibias {{ibias}}
Vclk clk_src 0 dc {level} pwl(0 0 20u 0 20.1u {{vdd}} 30u {{vdd}} 30.1u 0 40u 0 40.1u {{vdd}} 50u {{vdd}} 50.1u 0 60u 0 60.1u {{vdd}} 70u {{vdd}} 70.1u {level})
Vrst rst 0 dc 0 pwl(0 {{vdd}} 10u {{vdd}} 10.1u 0)
Vrange range 0 0
Vsig sigp cm dc 0
.control
set filetype=ascii
op
print all > {dump}.op
tran 0.1u 100u
write {dump} all
.endc
.end
"""


def level(value):
    """The nodeset of one node, relative to vdd where it sits near vdd or vdd/2."""
    if abs(value - SUPPLY / 2) < 0.15:
        return f"{{vdd / 2 {'-' if value < SUPPLY / 2 else '+'} {abs(value - SUPPLY / 2):.4f}}}"
    if value > SUPPLY / 2:
        return f"{{vdd - {max(SUPPLY - value, 0):.4f}}}"
    return f"{max(value, 0):.4f}"


def last_point(text):
    """The values of an ngspice ASCII raw file at its last time point, by vector name."""
    header, _, body = text.partition("\nValues:\n")
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header)
    words = body.split()
    row = words[len(words) - (len(names) + 1):]
    if not names or len(words) % (len(names) + 1) or not row[0].isdigit():
        raise SystemExit("the transient's raw file can't be read")
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): float(word) for name, word in zip(names, row[1:])}


def solve(level):
    """Node voltages of the released state with clk held at level (volts)."""
    cells = "\n".join(f".include {path}" for path in sorted((ROOT / "cells").glob("*.sp")) if path.name not in ("dilvox.sp", "modulator.sp"))
    with tempfile.TemporaryDirectory() as folder:
        dump = Path(folder) / "nodes.raw"
        deck = Path(folder) / "op.sp"
        text = DECK.format(pdk=PDK, cells=cells, benches=HERE, supply=SUPPLY, dump=dump, level=level)
        deck.write_text(text)
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True, capture_output=True, timeout=900)
        found = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", dump.with_suffix(".raw.op").read_text())}
        released = last_point(dump.read_text())
    # analog nodes from the .op, which is a solution; the logic from the transient
    found |= {name: value for name, value in released.items() if name.startswith("xdut.xctrl.") or name in ("xdut.rsti", "xdut.rstib")}
    if found.get("xdut.rsti", SUPPLY) > SUPPLY / 2:
        raise SystemExit(f"with clk at {level} V the transient ended with the synchroniser still in reset")
    return found


def main():
    high, low = solve(SUPPLY), solve(0)
    lines = ["* Starting point of the frozen .op, written by benches/make_nodesets.py; do not edit",
             "* clock_high selects the state with clk held high (1) or low (0)"]
    for name in high:
        if "#branch" in name or name.startswith(("m.", "@", "i(")) or name in SOURCES or name not in low:
            continue
        if abs(high[name] - low[name]) < 1e-3:
            lines.append(f".nodeset v({name})={level(high[name])}")
        else:
            lines.append(f".nodeset v({name})={{clock_high * ({level(high[name]).strip('{}')}) + (1 - clock_high) * ({level(low[name]).strip('{}')})}}")
    (HERE / "released.inc").write_text("\n".join(lines) + "\n")
    print(f"{len(lines) - 2} nodesets in {HERE / 'released.inc'}")


if __name__ == "__main__":
    main()
