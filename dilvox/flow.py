"""Stock OpenROAD flow of dilvox_ctrl: its sign-off figures, or the build of its netlists."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from dilvox import verilog_to_spice

ROOT = Path(__file__).resolve().parent.parent
PORTS = "clk rst range ph1 ph1b ph2 ph2b rsti rstib rng rngb sph1 sph1b sph2 sph2b".split()
FIGURES = ("route_violations", "setup_slack_ns", "hold_slack_ns")
CHAINS = {"u_main_phases": 4, "u_servo_phases": 2}


def check_chains(instances):
    """Every delay chain must run whole from its NOR gate's output back to the other gate."""
    by_name = {name: (cell, pins) for cell, name, pins in instances}
    for block, stages in CHAINS.items():
        for side, other in ((1, 2), (2, 1)):
            net = by_name[f"{block}.u_nor{side}"][1]["Y"]
            for stage in range(stages):
                cell, pins = by_name[f"{block}.g_delay[{stage}].u_dly{side}"]
                if cell != "sky130_fd_sc_hd__clkdlybuf4s50_1" or pins["A"] != net:
                    raise SystemExit(f"delay chain {block} {side} is broken at stage {stage}")
                net = pins["X"]
            if by_name[f"{block}.u_nor{other}"][1]["B"] != net:
                raise SystemExit(f"delay chain {block} {side} does not close on u_nor{other}")


def run_flow(work_dir):
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work_dir)], capture_output=True, text=True, env=env)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"flow failed ({result.returncode}); see {work_dir}/flow.log")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"flow printed no {', '.join(missing)}")
    return figures


def write_spice(work_dir, output):
    kit = verilog_to_spice.kit_cells(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / verilog_to_spice.KIT_SPICE)
    verilog = (work_dir / "dilvox_ctrl.v").read_text()
    check_chains(verilog_to_spice.parse_verilog(verilog)[2])
    text, _ = verilog_to_spice.to_spice(
        verilog, kit, (work_dir / "dilvox_ctrl.spef").read_text(),
        "the routed netlist and extraction of the OpenROAD flow", PORTS)
    output.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="build folder for dilvox_ctrl.v and dilvox_ctrl.sp")
    args = parser.parse_args()

    if args.out:
        work_dir = args.out / "flow"
    else:
        work_dir = Path(os.environ.get("SIGNOFF_DIR", ".")) / "flow"
    if work_dir.exists():
        shutil.rmtree(work_dir)

    figures = run_flow(work_dir)
    try:
        write_spice(work_dir, work_dir / "dilvox_ctrl.sp")
    except verilog_to_spice.NetlistError as error:
        raise SystemExit(f"netlist: {error}")

    if args.out:
        shutil.copy(work_dir / "dilvox_ctrl.v", args.out / "dilvox_ctrl.v")
        shutil.copy(work_dir / "dilvox_ctrl.sp", args.out / "dilvox_ctrl.sp")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
