"""Control logic benches: the Verilator testbench around the model and the Icarus reset test."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL = [
    "rtl/dilvox_reset_sync.sv",
    "rtl/dilvox_divider.sv",
    "rtl/dilvox_phases.sv",
    "rtl/dilvox_ctrl.sv",
]
MODEL = "model/dilvox_model.sv"
NETLIST = "build/logic/dilvox_ctrl.v"
TESTBENCH = "verif/tb_dilvox.sv"
RESET_TEST = "verif/tb_reset.sv"

# The kit's functional models, with a unit delay on each flop
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

# dilvox_ctrl's outputs, every one counted unknown at each sample when the gate-level test
# can't run
OUTPUTS = 12

TIMEOUT_S = 900


class LogicError(RuntimeError):
    """A build or simulation that did not complete."""


def kit_models():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise LogicError(f"kit model {path} not found")
    return [str(path) for path in models]


def read_figure(text, name):
    """The integer printed as 'name = N' exactly once in a simulation log."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(values)}")
    try:
        value = int(values[0])
    except ValueError:
        raise LogicError(f"'{name}' is not an integer: {values[0]!r}") from None
    if value < 0:
        raise LogicError(f"'{name}' is negative: {value}")
    return value


def run(command, log, cwd):
    """Run one tool, keep its output in log, and fail on a non-zero exit."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{command[0]}: {error}") from None
    text = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n\n" + text)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def testbench(folder, model):
    """Build and run the self-checking testbench, and return its failure count."""
    sources = [str(ROOT / path) for path in RTL] + [str(model), str(ROOT / TESTBENCH)]
    for path in sources:
        if not Path(path).is_file():
            raise LogicError(f"{path} not found")
    build = folder / "tb_dilvox"

    # warnings are kept in the log; the RTL is linted on its own
    run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", *DEFINES,
         "--top-module", "tb_dilvox", "-Mdir", str(build), *kit_models(), *sources],
        folder / "tb_dilvox_build.log", folder)
    output = run([str(build / "Vtb_dilvox")], folder / "tb_dilvox.log", folder)
    return read_figure(output, "failures")


def reset_test(folder, design, name, defines=()):
    """Compile and run the reset test on one form of dilvox_ctrl: (unknowns, samples)."""
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *DEFINES, *defines, "-s", "tb_reset", "-o", str(image),
         *kit_models(), *design, str(ROOT / RESET_TEST)],
        folder / f"{name}_build.log", folder)
    output = run(["vvp", "-n", str(image)], folder / f"{name}.log", folder)
    return read_figure(output, "reset_unknowns"), read_figure(output, "samples")


def stale(netlist):
    """Whether the netlist predates a change to the RTL that it was built from."""
    built = netlist.stat().st_mtime
    return any((ROOT / path).stat().st_mtime > built for path in RTL)


def netlist_defines(text):
    """Defines that a gate-level netlist needs, from whether its cells carry power pins."""
    defines = []
    if re.search(r"\.VPWR\s*\(", text):
        defines.append("-DUSE_POWER_PINS")
    head = re.search(r"module\s+dilvox_ctrl\b[^;]*;", text, re.DOTALL)
    if head and re.search(r"\bVPWR\b", head.group(0)):
        defines.append("-DTOP_POWER_PINS")
    return defines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR, else a temporary one)")
    parser.add_argument("--model", default=str(ROOT / MODEL), help="model source")
    args = parser.parse_args(argv)

    out = args.out or os.environ.get("SIGNOFF_DIR")
    if out:
        Path(out).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="logic_", dir=out))
    print(f"logic: work folder {folder}", file=sys.stderr)
    errors = []

    # self-checking testbench around the model
    try:
        failures = testbench(folder, args.model)
        print(f"failures = {failures}")
    except LogicError as error:
        errors.append(f"testbench: {error}")

    # reset test on the RTL, then on the synthesised netlist
    try:
        rtl_unknowns, samples = reset_test(folder, [str(ROOT / path) for path in RTL], "reset_rtl")
        print(f"logic: RTL reset test, {rtl_unknowns} unknown over {samples} samples",
              file=sys.stderr)
        netlist = ROOT / NETLIST
        if netlist.is_file() and stale(netlist):
            gate_unknowns = OUTPUTS * samples
            print(f"logic: {NETLIST} is older than the RTL, so the gate-level reset test counts "
                  f"every output unknown ({gate_unknowns})", file=sys.stderr)
        elif netlist.is_file():
            defines = netlist_defines(netlist.read_text())
            gate_unknowns, _ = reset_test(folder, [str(netlist)], "reset_gates", defines)
            print(f"logic: gate-level reset test, {gate_unknowns} unknown", file=sys.stderr)
        else:
            gate_unknowns = OUTPUTS * samples
            print(f"logic: {NETLIST} is missing, so the gate-level reset test counts every "
                  f"output unknown ({gate_unknowns})", file=sys.stderr)
        print(f"reset_unknowns = {rtl_unknowns + gate_unknowns}")
    except LogicError as error:
        errors.append(f"reset test: {error}")

    for error in errors:
        print(f"logic: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
