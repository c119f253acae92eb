"""Writes benches/released.inc: python3 benches/make_nodesets.py [JOBS], JOBS ngspice runs at a
time (2 by default)

The frozen benches name the released state with .nodeset, and ngspice keeps a nodeset only
while its first Newton pass runs. That pass converges only from close to the solution, so we
write the released operating point itself, for every corner, range and held clock level, and
the bench picks its own.

The typical point of each range starts from a typical .op (which, with the clock held, lands
with the synchroniser set) with the logic taken from the end of a short transient in which
rst is released, or, where its first pass fails from there (ECG with clk high), from that
transient's last point. The other corners are reached by continuation. The kit's continuous
models move from typical to the corner with corner_factor, so corner_factor and vdd are stepped
together at 27 C and the temperature is stepped after them, each .op starting from the one
before. A point counts only if its first Newton pass converged (no fallback notes in its log)
with the synchroniser released and the output common mode at vdd/2.

Where the first pass stops converging short of the corner (earlier cells stopped near 22 C at
ss, because the servo's nodes carry only leakage), the values are those of the last point
reached, and the bench falls back to its transient .op from there.

Each corner also gets its points at both ends of the supply and temperature ranges, reached
from its own point by the same continuation (supply first, then temperature), for the rows
that run a corner at other supplies and temperatures. A bench picks the corner by the kit's
oxide thickness parameter sw_tox_lv_corner (thicker at ss, thinner at ff), the supply by vdd
and the temperature by the parameter temp_now, which a response bench sets from its own
temperature before its .op; at temp_now's default the corner's own temperature is taken.

The servo chopper's divider holds its count too. Each point is written for both states of its
last stage (servo_phase 0 and 1): the second is solved from the first with that flop, the
servo chopper phases and the nodes that they swap turned over."""

import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from itertools import count
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
STANDARD_CELLS = COMBINED.parent.parent / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"



def sign_off_corners():
    """The sign-off corners of the locked limits, as fet, resistor and capacitor parameters,
    rescap file, supply and temperature."""
    limits = tomllib.loads((ROOT / "signoff" / "dilvox.limits.toml").read_text())
    corners = {}
    for corner in limits["corner"]:
        res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
        rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
        corners[corner["name"]] = (corner["process"], res, cap, rescap, corner["vdd"], corner["temp"])
    if set(corners) != {"tt", "ss_cold", "ff_hot"}:
        raise SystemExit(f"the locked limits name the corners {sorted(corners)}, and released.inc picks tt, ss_cold and ff_hot")
    return corners


CORNERS = sign_off_corners()
# the ends of the specification's supply and temperature ranges, and the class boundaries that
# the nodeset expressions test
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (0, 70)
if sorted({CORNERS[name][4] for name in CORNERS}) != [1.62, 1.8, 1.98]:
    raise SystemExit("released.inc picks the supply as 1.62, 1.8 or 1.98 V, and the locked corners name others")
RANGES = ("eeg", "ecg")
CLOCK_LEVELS = (1, 0)
SERVO_PHASES = (0, 1)

# the divider's last stage and the logic after it, turned over for the other servo phase
DIVIDER_LAST = "xdut.xctrl.div5"
TURNED = ("xdut.xctrl.xdiv5.", "xdut.xctrl.xsnor", "xdut.xctrl.xsph", "xdut.xctrl.xsdly")
TURNED_NETS = {"xdut.xctrl.div5", "xdut.xctrl.div5n", "xdut.xctrl.sph1_int", "xdut.xctrl.sph2_int",
               "xdut.xctrl.sph1_n", "xdut.xctrl.sph2_n", "xdut.xctrl.sdly1", "xdut.xctrl.sdly2",
               "xdut.xctrl.sfb1", "xdut.xctrl.sfb2", "xdut.sph1", "xdut.sph1b", "xdut.sph2", "xdut.sph2b"}
# servo nodes inside its chopper, which change sides with the phase
SWAPPED = (("xdut.xservo.gp", "xdut.xservo.gn"), ("xdut.xservo.dp", "xdut.xservo.dn"),
           ("xdut.xservo.ta", "xdut.xservo.tb"))

# first-pass iterations, as in frozen.inc
NEWTON_ITERATIONS = 5000
SMALLEST_STEP = 1 / 64

# nodes that the bench drives
SOURCES = {"time", "clk_src", "clk", "rst", "range", "vdd", "cm", "sigp", "ibias"}

HEADER = """* {title}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor={corner_factor:.6g} process_mc_factor=1 mismatch_factor=1
.include {combined}/continuous/parameters_fet_{fet}.spice
.include {combined}/continuous/parameters_res_{res}.spice
.include {combined}/continuous/parameters_cap_{cap}.spice
.include {combined}/continuous/models_global.spice
.include {combined}/continuous/models_fet.spice
.include {combined}/continuous/models_bjt.spice
.include {combined}/continuous/models_diodes.spice
.include {combined}/continuous/models_resistors.spice
.include {combined}/continuous/models_capacitors.spice
.include {combined}/corners/{fet}.spice
.include {combined}/corners/{fet}/specialized_cells.spice
.include {combined}/rescap/{rescap}.spice
.include {combined}/rescap/{rescap}__lin.spice
.include {standard_cells}
{cells}
.include {benches}/dut.inc
.temp {temp:.6g}
.option gmin=1e-15
.param vdd={vdd:.6g} ibias=250n
Vdd vdd 0 {{vdd}}
Ibias vdd ibias {{ibias}}
Vrange range 0 {range_level}
Vsig sigp cm dc 0
"""

# typical .op, and the logic after rst is released on clk edges
SEED = """Vclk clk_src 0 dc {level} pwl(0 0 20u 0 20.1u {{vdd}} 30u {{vdd}} 30.1u 0 40u 0 40.1u {{vdd}} 50u {{vdd}} 50.1u 0 60u 0 60.1u {{vdd}} 70u {{vdd}} 70.1u {level})
Vrst rst 0 dc 0 pwl(0 {{vdd}} 10u {{vdd}} 10.1u 0)
.control
set filetype=ascii
op
write op.raw all
tran 0.1u 100u
write tran.raw all
.endc
.end
"""

OPERATING_POINT = """Vclk clk_src 0 {level}
Vrst rst 0 0
.option gminsteps=3 gminfactor=10 itl1={iterations}
{nodesets}
.control
set filetype=ascii
* A failed first pass is a failed point here, so the transient fallback is kept short.
optran 1 1 1 10n 20n 0
op
write op.raw all
.endc
.end
"""


class Point:
    """One operating point: corner files, corner_factor, supply, temperature, range, clock."""

    def __init__(self, corner, range_name, level, fraction=1.0, supply=None, temp=None, phase=0):
        self.corner, self.range_name, self.level, self.fraction = corner, range_name, level, fraction
        self.phase = phase
        self.supply = CORNERS[corner][4] if supply is None else supply
        self.temp = CORNERS[corner][5] if temp is None else temp

    def deck(self, title, body):
        fet, res, cap, rescap = CORNERS[self.corner][:4]
        cells = "\n".join(f".include {path}" for path in sorted((ROOT / "cells").glob("*.sp"))
                          if path.name not in ("dilvox.sp", "dilvox_core.sp", "modulator.sp"))
        range_level = self.supply if self.range_name == "ecg" else 0
        return HEADER.format(title=title, corner_factor=self.fraction, combined=COMBINED, fet=fet, res=res,
                             cap=cap, rescap=rescap, standard_cells=STANDARD_CELLS, cells=cells, benches=HERE,
                             temp=self.temp, vdd=self.supply, range_level=range_level) + body

    def __str__(self):
        return (f"{self.corner} files, corner_factor {self.fraction:.4g}, {self.supply:.4g} V, {self.temp:.4g} C, "
                f"{self.range_name}, clk {self.level}, servo phase {self.phase}")


def voltages(path):
    """Node voltages at the last point of an ngspice ASCII raw file, by node name."""
    header, _, body = path.read_text().partition("\nValues:\n")
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header)
    words = body.split()
    row = words[len(words) - (len(names) + 1):]
    if not names or len(words) % (len(names) + 1) or not row[0].isdigit():
        raise SystemExit(f"{path} can't be read")
    found = {}
    for name, word in zip(names, row[1:]):
        match = re.fullmatch(r"v\((.*)\)", name.lower())
        # device-internal nodes can't carry a nodeset
        if match and not match.group(1).startswith("m.") and match.group(1) not in SOURCES:
            found[match.group(1)] = float(word)
    return found


FOLDERS = count()


def run(deck, scratch):
    folder = Path(scratch) / str(next(FOLDERS))
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return folder, result.stdout + result.stderr


def seed(range_name, level, scratch):
    """Two starting points for the typical point in one range with clk held at level: the
    typical .op with the logic of the released transient, and the transient's last point."""
    point = Point("tt", range_name, level)
    folder, _ = run(point.deck("typical .op and release", SEED.format(level=level * point.supply)), scratch)
    found = voltages(folder / "op.raw")
    released = voltages(folder / "tran.raw")
    found |= {name: value for name, value in released.items() if name.startswith("xdut.xctrl.") or name in ("xdut.rsti", "xdut.rstib")}
    if found["xdut.rsti"] > point.supply / 2:
        raise SystemExit(f"with clk at {level} the transient ended with the synchroniser still in reset; see {folder}")
    if found[DIVIDER_LAST] > point.supply / 2:
        found, released = turned(found, point.supply), turned(released, point.supply)
    return found, released


def turned(found, supply):
    """The same point with the divider's last stage in its other state, as a start."""
    result = dict(found)
    for name, value in found.items():
        if name in TURNED_NETS or name.startswith(TURNED):
            result[name] = supply - value
    for first, second in SWAPPED:
        result[first], result[second] = found[second], found[first]
    return result


def solve(point, start, scratch):
    """The released operating point from the given start, or None if the first pass fails."""
    nodesets = "\n".join(f".nodeset v({name})={value:.9g}" for name, value in start.items())
    body = OPERATING_POINT.format(level=point.level * point.supply, iterations=NEWTON_ITERATIONS, nodesets=nodesets)
    folder, log = run(point.deck(f"released operating point, {point}", body), scratch)
    if "gmin stepping" in log or "Transient op" in log or not (folder / "op.raw").exists():
        return None
    found = voltages(folder / "op.raw")
    if found["xdut.rsti"] > point.supply / 2 or abs(found["outp"] + found["outn"] - point.supply) > 0.4:
        return None
    if (found[DIVIDER_LAST] > point.supply / 2) != bool(point.phase):
        return None
    return found


def continuation(corner, range_name, level, start, scratch, origin=None, target=None):
    """Steps from the typical point to the corner, models and supply first, then temperature.
    With origin and target (supply, temperature), steps within the corner from its own point
    instead, supply first, then temperature. Returns the last point reached and its solution."""
    supply, temp = CORNERS[corner][4:] if target is None else target
    if origin is None:
        typical_supply, typical_temp = CORNERS["tt"][4:]
        first = 0.0
    else:
        (typical_supply, typical_temp), first = origin, 1.0
    legs = [lambda share: Point(corner, range_name, level, first + share * (1 - first),
                                typical_supply + share * (supply - typical_supply), typical_temp),
            lambda share: Point(corner, range_name, level, 1.0, supply, typical_temp + share * (temp - typical_temp))]
    found = start
    for leg in legs:
        if (leg(0).fraction, leg(0).supply, leg(0).temp) == (leg(1).fraction, leg(1).supply, leg(1).temp):
            continue
        share, step = 0.0, 0.25
        while share < 1:
            step = min(step, 1 - share)
            result = solve(leg(share + step), found, scratch)
            if result is None:
                step /= 2
                if step < SMALLEST_STEP:
                    print(f"  stopped at {leg(share)}", flush=True)
                    return leg(share), found
                continue
            share, found, step = share + step, result, step * 2
        print(f"  reached {leg(1)}", flush=True)
    return leg(1), found


def other_phase(point, found, scratch):
    """The point with the servo chopper in its other state, solved from the first one. If its
    first pass fails, the turned-over start itself is written and the bench's .op takes over."""
    other = Point(point.corner, point.range_name, point.level, point.fraction, point.supply, point.temp, phase=1)
    start = turned(found, point.supply)
    result = solve(other, start, scratch)
    if result is None:
        print(f"  no first-pass solution at {other}; its start is written", flush=True)
        return start
    print(f"  reached {other}", flush=True)
    return result


def typical(range_name, level, scratch):
    point = Point("tt", range_name, level)
    for start in seed(range_name, level, scratch):
        found = solve(point, start, scratch)
        if found is not None:
            return point, found
    raise SystemExit(f"{point} did not converge from its seed")


def ends(corner):
    """The supply and temperature ends at which a corner gets points of its own, with its own
    supply and temperature left out."""
    own = tuple(CORNERS[corner][4:])
    return [(supply, temp) for supply in SUPPLIES for temp in TEMPERATURES if (supply, temp) != own]


def place(corner, supply, temp):
    """The point that a run at this corner takes, by its supply class (1.62, 1.98, or None
    between them) and temperature class (0, 70, or None between them). A class between the
    ends keeps the corner's own supply or temperature."""
    own_supply, own_temp = CORNERS[corner][4:]
    supply = own_supply if supply is None else supply
    temp = own_temp if temp is None else temp
    # tt's own 1.8 V has no points at the temperature ends, and at a supply end its own 27 C
    # takes the cold end's point
    if (supply, temp) == (own_supply, own_temp) or supply not in SUPPLIES:
        return "own"
    return (supply, temp if temp in TEMPERATURES else TEMPERATURES[0])


def choice(values):
    """A nodeset value that picks the run's corner (by sw_tox_lv_corner), supply (by vdd),
    temperature (by temp_now), range, clock level and servo phase."""
    def either(first, second, condition):
        return first if first == second else f"({condition} ? {second} : {first})"

    def by_phase(key, range_name, level):
        low, high = values[key + (range_name, level, 0)], values[key + (range_name, level, 1)]
        return f"{low:.6g}" if abs(high - low) < 1e-5 else f"(servo_phase > 0.5 ? {high:.6g} : {low:.6g})"

    def pick(key, range_name):
        return either(by_phase(key, range_name, 0), by_phase(key, range_name, 1), "clock_high > 0.5")

    def by_range(key):
        return either(pick(key, "eeg"), pick(key, "ecg"), "range_level > vdd / 2")

    def by_temp(corner, supply):
        middle, cold, hot = (by_range((corner, place(corner, supply, temp))) for temp in (None, 0, 70))
        return either(either(middle, hot, "temp_now > 48.5"), cold, "temp_now < 13.5")

    def by_supply(corner):
        middle, low, high = (by_temp(corner, supply) for supply in (None, 1.62, 1.98))
        return either(either(middle, high, "vdd > 1.89"), low, "vdd < 1.71")

    typical, slow, fast = by_supply("tt"), by_supply("ss_cold"), by_supply("ff_hot")
    if typical == slow == fast:
        return f"{{{typical}}}" if "?" in typical else typical
    return f"{{sw_tox_lv_corner > 4.2e-09 ? {slow} : sw_tox_lv_corner < 4.1e-09 ? {fast} : {typical}}}"


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    with tempfile.TemporaryDirectory() as scratch:
        # one ngspice run for each job
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            seeds = [("tt", range_name, level) for range_name in RANGES for level in CLOCK_LEVELS]
            reached = {("tt", "own") + case[1:]: result for case, result in
                       zip(seeds, pool.map(lambda case: typical(*case[1:], scratch), seeds))}
            cases = [(corner, range_name, level) for corner in CORNERS if corner != "tt"
                     for range_name in RANGES for level in CLOCK_LEVELS]
            for case, result in zip(cases, pool.map(
                    lambda case: continuation(*case, reached["tt", "own", case[1], case[2]][1], scratch), cases)):
                reached[(case[0], "own") + case[1:]] = result
            # each corner's points at the ends of the supply and temperature ranges, from its own
            ends_cases = [(corner, end, range_name, level) for corner in CORNERS for end in ends(corner)
                          for range_name in RANGES for level in CLOCK_LEVELS]
            for case, result in zip(ends_cases, pool.map(
                    lambda case: continuation(case[0], case[2], case[3], reached[case[0], "own", case[2], case[3]][1],
                                              scratch, origin=tuple(CORNERS[case[0]][4:]), target=case[1]),
                    ends_cases)):
                reached[case] = result
            points = {case + (0,): found for case, (_, found) in reached.items()}
            for case, found in zip(reached, pool.map(
                    lambda case: other_phase(*reached[case], scratch), list(reached))):
                points[case + (1,)] = found

    # The benches simulate the drawn core from its extracted netlist, whose inner nets have other
    # names, so only nets outside it get a nodeset.
    names = [name for name in points["tt", "own", "eeg", 1, 0] if all(name in found for found in points.values())
             and not name.startswith("xdut.xcore.")]
    lines = ["* Released operating point of the frozen benches, written by benches/make_nodesets.py; do not edit",
             "* Each value is picked by corner (from sw_tox_lv_corner), by supply (from vdd), by temperature",
             "* (from temp_now, which a bench sets with alterparam; its default, 27, takes the corner's own),",
             "* by range_level, by clock_high and by servo_phase, the state of the servo chopper's divider",
             "* (alterparam servo_phase = 1 selects the other).",
             ".param servo_phase=0 temp_now=27"]
    for name in names:
        lines.append(f".nodeset v({name})={choice({case: found[name] for case, found in points.items()})}")
    (HERE / "released.inc").write_text("\n".join(lines) + "\n")
    print(f"{len(names)} nodesets in {HERE / 'released.inc'}")


if __name__ == "__main__":
    sys.exit(main())
