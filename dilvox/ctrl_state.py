"""Starting states of the control logic for the transistor benches, from its SPICE netlist.

python3 -m dilvox.ctrl_state build/logic/dilvox_ctrl.sp --out build/logic

The benches simulate dilvox_ctrl as the flow builds it, so the names of its nets and cells
follow synthesis. We run the netlist alone at each sign-off corner through a reset and 36
clock periods, read every node of it at chosen instants, and write:

- ctrl_released.inc: .nodeset of every node inside the logic for the frozen benches, picked
  by supply, clock_high, servo_phase and range_level, as benches/released.inc picks the rest;
- ctrl_start.inc: .ic of the flops' nodes (inner nodes and outputs) for the stored start of
  the chopped benches (clk low, divider at zero), picked by supply and held (1: synchroniser
  set); an .ic on every node of the logic left the .op singular;
- ctrl_noise.inc: altermod lines that give every flop's latch pass devices tnoimod=0, for
  the .noise bench (doc/failures/noise_op_floating_latch.rst).
"""

import argparse
import re

import numpy
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dilvox.kit import COMBINED, STANDARD_CELLS, corner_files

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 100e-6
EDGE = 1e-9
STOP_PERIODS = 36
# one ngspice run for each corner and range, side by side
WORKERS = 6

# clk (benches/clock.inc) is low for the first half of each period and rises at its middle. rst falls at 2.1
# periods, the synchroniser releases on the rising edges at 2.5 and 3.5 periods, and the
# divider counts on each falling edge after that, so it is back at zero after the one at 35.
RELEASE_AT = 2.1 * PERIOD
HELD = 1.25 * PERIOD
RELEASED_AT_ZERO = 35.25 * PERIOD
# frozen states by (clock_high, servo_phase): the first middle of a clk half-period after
# release with clk and the servo phase at those levels
FIRST_FREE_PERIOD = 4

# the kit cells' pass devices in flops, which float in a frozen .op
PASS_DEVICE = "sky130_fd_pr__special_nfet_01v8"

# supply thresholds between the corners' supplies; the logic's levels follow the supply alone
LOW_SUPPLY, HIGH_SUPPLY = 1.71, 1.89

PORTS = ("clk", "rst", "range", "ph1", "ph1b", "ph2", "ph2b", "rsti", "rstib", "rng", "rngb",
         "sph1", "sph1b", "sph2", "sph2b", "vdd", "vss")

DECK = """* dilvox_ctrl alone through reset, {corner}
{header}
.include {standard_cells}
.include {netlist}
.temp {temp}
.option gmin=1e-15 xmu=0.4
.param vdd={vdd}
Vdd vdd 0 {{vdd}}
.param period={period} clock_start={half}
.include {benches}/clock.inc
Xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
Vrst rst 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
Vrange range 0 {range_level}
Xctrl clk rst range ph1 ph1b ph2 ph2b rsti rstib rng rngb sph1 sph1b sph2 sph2b vdd 0 dilvox_ctrl
* the amplifier's switch gates and wires, roughly
Cph1 ph1 0 100f
Cph1b ph1b 0 100f
Cph2 ph2 0 100f
Cph2b ph2b 0 100f
Crsti rsti 0 50f
Crstib rstib 0 50f
Csph1 sph1 0 30f
Csph1b sph1b 0 30f
Csph2 sph2 0 30f
Csph2b sph2b 0 30f
.control
save all
* the states are read in the middle of clk half-periods, a multiple of 25 us
tran 25u {stop} 0 2u
linearize
write states.raw {nodes}
.endc
.end
"""


def sign_off_corners():
    limits = tomllib.loads((ROOT / "signoff" / "dilvox.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def subckt_nodes(netlist):
    """Nets of the dilvox_ctrl subcircuit and its instances with their cells, from the netlist."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(r"(?ms)^\.subckt dilvox_ctrl (.*?)$(.*?)^\.ends", text, re.IGNORECASE)
    if not body:
        raise SystemExit(f"{netlist} holds no dilvox_ctrl subcircuit")
    ports = body.group(1).split()
    if tuple(ports) != PORTS:
        raise SystemExit(f"{netlist}: dilvox_ctrl's ports are {ports}, and the benches expect {list(PORTS)}")
    instances, connections = {}, {}
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "xX":
            instances[words[0].lower()] = words[-1]
            connections[words[0].lower()] = [word.lower() for word in words[1:-1]]
        elif words[0][0] not in "cC":
            raise SystemExit(f"{netlist}: unexpected line in dilvox_ctrl: {line}")
    return instances, connections


def stored_nodes(instances, connections):
    """The nodes that hold the logic's state: each flop's inner nodes and its outputs."""
    text = STANDARD_CELLS.read_text()
    prefixes, nets = [], set()
    for instance, cell in instances.items():
        if "__df" not in cell:
            continue
        pins = re.search(rf"(?m)^\.subckt {re.escape(cell)} (.*)$", text).group(1).split()
        prefixes.append(instance + ".")
        nets |= {net for pin, net in zip(pins, connections[instance]) if pin in ("Q", "Q_N")}
    if not prefixes:
        raise SystemExit("the logic holds no flop")
    return lambda node: node in nets or node.startswith(tuple(prefixes))


def cell_devices(cell):
    """Device names of one kit cell that are flop pass devices."""
    text = STANDARD_CELLS.read_text()
    body = re.search(rf"(?ms)^\.subckt {re.escape(cell)} .*?^\.ends", text)
    if not body:
        raise SystemExit(f"the kit has no cell {cell}")
    return [line.split()[0].lower() for line in body.group(0).splitlines()
            if PASS_DEVICE in line and line[:1] in "xX"]


def read_raw(path):
    """Node names and the rows of an ngspice binary raw file, mapped rather than read."""
    with open(path, "rb") as handle:
        data = handle.read(4 << 20)
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SystemExit(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace")
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header)
    points = int(re.search(r"(?m)^No. Points:\s*(\d+)", header).group(1))
    rows = numpy.memmap(path, dtype="<f8", mode="r", offset=marker + len(b"Binary:\n"),
                        shape=(points, len(names)))
    if not names or not numpy.all(numpy.diff(rows[:, 0]) >= 0):
        raise SystemExit(f"{path} can't be read")
    return names, rows


def sample(names, rows, at):
    """Node voltages of the logic at the point nearest to a time, by node name."""
    index = int(numpy.argmin(numpy.abs(rows[:, 0] - at)))
    if abs(rows[index, 0] - at) > PERIOD / 20:
        raise SystemExit(f"the run has no point near {at:.4g} s")
    found = {}
    for name, value in zip(names[1:], rows[index, 1:].tolist()):
        match = re.fullmatch(r"v\(xctrl\.(.*)\)", name.lower())
        if match and not re.match(r"(.*\.)?m\.", match.group(1)):
            found[match.group(1)] = value
    lower = [name.lower() for name in names]
    found["_ports"] = {port: float(rows[index, lower.index(f"v({port})")]) for port in ("rsti", "sph1", "ph1", "ph2")
                       if f"v({port})" in lower}
    return found


def run_corner(corner, range_level, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    vdd = corner["vdd"]
    deck = DECK.format(corner=corner["name"], header=corner_files(corner), standard_cells=STANDARD_CELLS,
                       netlist=ARGS.netlist.resolve(), temp=corner["temp"], vdd=vdd, half=PERIOD / 2,
                       benches=ROOT / "benches", period=PERIOD, release=RELEASE_AT,
                       release_end=RELEASE_AT + EDGE, range_level=range_level * vdd,
                       stop=STOP_PERIODS * PERIOD, nodes="all")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode or not (folder / "states.raw").exists():
        raise SystemExit(f"the logic run at {corner['name']} failed; see {folder / 'run.log'}")
    return read_raw(folder / "states.raw")


def frozen_state(names, rows, vdd, clock, phase):
    for period in range(FIRST_FREE_PERIOD, STOP_PERIODS):
        state = sample(names, rows, (period + 0.25 + clock / 2) * PERIOD)
        if abs(state["_ports"]["sph1"] - phase * vdd) < 0.1 * vdd:
            return state
    raise SystemExit(f"the servo phase never reached {phase} with clk at {clock}")


def check(state, vdd, rsti, sph1=None, clock=None, where=""):
    ports = state["_ports"]
    expect = {"rsti": rsti, "sph1": sph1, "ph1": clock}
    for port, level in expect.items():
        if level is None:
            continue
        value = ports.get(port)
        if value is None or abs(value - level * vdd) > 0.1 * vdd:
            raise SystemExit(f"{where}: {port} reads {value} V, and the state needs {level * vdd:.3g} V")


def expression(choices, keys):
    """A nested ternary over keys [(parameter, test)] of rounded values, equal branches merged."""
    if not keys:
        return f"{choices[()]:.6g}"
    (parameter, tests), rest = keys[0], keys[1:]
    branches = []
    for value, test in tests:
        sub = {key[1:]: v for key, v in choices.items() if key[0] == value}
        branches.append((test, expression(sub, rest)))
    if all(text == branches[0][1] for _, text in branches):
        return branches[0][1]
    text = branches[-1][1]
    for test, branch in reversed(branches[:-1]):
        text = f"{test} ? {branch} : {text}"
    return f"({text})" if len(branches) > 1 else text


SUPPLY_KEY = ("corner", [("ss_cold", f"vdd < {LOW_SUPPLY}"), ("ff_hot", f"vdd > {HIGH_SUPPLY}"), ("tt", "")])


def main():
    corners = sign_off_corners()
    if set(corners) != {"tt", "ss_cold", "ff_hot"}:
        raise SystemExit(f"the locked limits name the corners {sorted(corners)}, and the states pick tt, ss_cold and ff_hot")
    instances, connections = subckt_nodes(ARGS.netlist)
    stored = stored_nodes(instances, connections)
    released, start = {}, {}
    cases = [(name, range_level) for name in corners for range_level in (0, 1)]
    with tempfile.TemporaryDirectory(dir=ARGS.out) as scratch, ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = pool.map(lambda case: run_corner(corners[case[0]], case[1], Path(scratch) / f"{case[0]}_{case[1]}"), cases)
        for (name, range_level), (names, rows) in zip(cases, runs):
            vdd = corners[name]["vdd"]
            for clock, phase in ((0, 0), (1, 0), (0, 1), (1, 1)):
                state = frozen_state(names, rows, vdd, clock, phase)
                check(state, vdd, 0, phase, clock, f"{name}, range {range_level}, clk {clock}, servo phase {phase}")
                for node, value in state.items():
                    if node != "_ports":
                        released.setdefault(node, {})[(name, clock, phase, range_level)] = value
            if range_level == 0:
                held = sample(names, rows, HELD)
                check(held, vdd, 1, 0, 0, f"{name}, held in reset")
                free = sample(names, rows, RELEASED_AT_ZERO)
                check(free, vdd, 0, 0, 0, f"{name}, released with the divider at zero")
                for node in held:
                    if node != "_ports" and stored(node):
                        start.setdefault(node, {})[(name, 1)] = held[node]
                        start.setdefault(node, {})[(name, 0)] = free[node]

    keys_released = [SUPPLY_KEY, ("clock_high", [(1, "clock_high > 0.5"), (0, "")]),
                     ("servo_phase", [(1, "servo_phase > 0.5"), (0, "")]),
                     ("range_level", [(1, "range_level > vdd / 2"), (0, "")])]
    keys_start = [SUPPLY_KEY, ("held", [(1, "held > 0.5"), (0, "")])]
    generated = f"* Generated by python3 -m dilvox.ctrl_state from {ARGS.netlist}; do not edit\n"

    lines = [generated, "* the logic's nodes in the released state of the frozen benches\n"]
    for node in sorted(released):
        lines.append(f".nodeset v(xdut.xctrl.{node})={{{expression(released[node], keys_released)}}}\n")
    (ARGS.out / "ctrl_released.inc").write_text("".join(lines))

    lines = [generated, "* the flops' nodes at the stored start: clk low, divider at zero\n"]
    for node in sorted(start):
        lines.append(f".ic v(xdut.xctrl.{node})={{{expression(start[node], keys_start)}}}\n")
    (ARGS.out / "ctrl_start.inc").write_text("".join(lines))

    lines = [generated, "* flop pass devices without flicker noise model 1, which fails the frozen .noise op\n"]
    for instance, cell in sorted(instances.items()):
        for device in cell_devices(cell):
            lines.append(f"altermod @m.xdut.xctrl.{instance}.{device}.m{PASS_DEVICE}[tnoimod] = 0\n")
    (ARGS.out / "ctrl_noise.inc").write_text("".join(lines))
    print(f"{len(released)} logic nodes, {len(lines) - 2} pass devices, written to {ARGS.out}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    ARGS = parser.parse_args()
    ARGS.out.mkdir(parents=True, exist_ok=True)
    sys.exit(main())
