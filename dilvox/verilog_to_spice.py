"""Gate-level Verilog of kit cells to a SPICE subcircuit, with extracted wire loads."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# A tie cell is placed for one of its two outputs, so the other may float; it
# gets a node of its own. Any other open pin is an error.
MAY_FLOAT = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}


class NetlistError(Exception):
    pass


def kit_cells(path):
    """Pin order of every kit subcircuit, and whether it holds any device."""
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": False}
        elif keyword == ".ends":
            name = None
        elif name and not keyword.startswith(("+", ".")):
            cells[name]["devices"] = True
    return cells


# Verilog tokens

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?)"


def identifier(token):
    token = token.strip()
    if not re.fullmatch(IDENTIFIER, token):
        raise NetlistError(f"not a net or instance name: {token!r}")
    return token[1:] if token.startswith("\\") else token


def parse_verilog(text):
    """The one module of a flat netlist: its name, ports in order and instances."""
    statements = [s.strip() for s in strip_comments(text).split(";")]
    module = None
    ports = []
    nets = set()
    instances = []
    for statement in statements:
        if not statement:
            continue
        words = statement.split()
        keyword = words[0]
        if keyword == "endmodule":
            if len(words) > 1:
                raise NetlistError(f"unparsed: {statement!r}")
            continue
        if module is None:
            found = re.fullmatch(r"module\s+(\S+)\s*\((.*)\)", statement, flags=re.S)
            if not found:
                raise NetlistError(f"unparsed: {statement!r}")
            module = identifier(found.group(1))
            ports = [identifier(p) for p in found.group(2).split(",")]
            continue
        if keyword in ("input", "output", "wire"):
            body = statement[len(keyword):]
            if "[" in body.split(",")[0].split("\\")[0]:
                raise NetlistError(f"bus declarations are not handled: {statement!r}")
            nets.update(identifier(n) for n in body.split(","))
            continue
        found = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
        if not found:
            raise NetlistError(f"unparsed: {statement!r}")
        cell, name, body = identifier(found.group(1)), identifier(found.group(2)), found.group(3)
        pins = {}
        for connection in body.split(",") if body.strip() else []:
            pin = re.fullmatch(rf"\s*\.(\w+)\s*\(\s*({IDENTIFIER})?\s*\)\s*", connection)
            if not pin:
                raise NetlistError(f"unparsed connection {connection.strip()!r} of {name}")
            if pin.group(2) is None:
                raise NetlistError(f"pin {pin.group(1)} of {name} is unconnected")
            pins[pin.group(1)] = identifier(pin.group(2))
        instances.append((cell, name, pins))
    if module is None:
        raise NetlistError("no module found")
    undeclared = {net for _, _, pins in instances for net in pins.values()} - nets
    if undeclared:
        raise NetlistError(f"undeclared nets: {sorted(undeclared)}")
    return module, ports, instances


def parse_spef(text):
    """Total capacitance of each net in farads, by its Verilog name."""
    names = {}
    units = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}
    scale = None
    caps = {}
    section = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            scale = float(words[1]) * units[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            section = "map"
        elif words[0] == "*D_NET":
            section = None
            if scale is None:
                raise NetlistError("SPEF has no *C_UNIT ahead of its nets")
            net = names.get(words[1], words[1])
            caps[re.sub(r"\\(.)", r"\1", net)] = float(words[2]) * scale
        elif section == "map" and words[0].startswith("*") and len(words) == 2:
            names[words[0]] = words[1]
        elif words[0].startswith("*") and section == "map":
            section = None
    return caps


# SPICE names

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("]", ""))


def unique_names(names, kind):
    mapped = {}
    seen = {}
    for name in names:
        new = spice_name(name)
        if new in seen and seen[new] != name:
            raise NetlistError(f"{kind} {name!r} and {seen[new]!r} both map to {new!r}")
        seen[new] = name
        mapped[name] = new
    return mapped


def to_spice(verilog_text, kit, spef_text=None, source="", ports_expected=None):
    module, ports, instances = parse_verilog(verilog_text)
    # the flow writes ports in its own order, so the subcircuit takes the caller's
    if ports_expected is not None:
        if sorted(ports) != sorted(ports_expected):
            raise NetlistError(f"ports {ports} differ from {ports_expected}")
        ports = list(ports_expected)

    nets = unique_names(sorted({n for _, _, pins in instances for n in pins.values()} | set(ports)), "net")
    for supply in ("vdd", "vss"):
        if supply in nets.values():
            raise NetlistError(f"a signal net maps to the supply name {supply}")
    cells = unique_names([name for _, name, _ in instances], "instance")

    lines = [
        f"* {module}: generated by dilvox/verilog_to_spice.py from {source}, do not edit",
        f".subckt {module} {' '.join(nets[p] for p in ports)} vdd vss",
    ]
    left_out = 0
    for cell, name, pins in instances:
        if cell not in kit:
            raise NetlistError(f"{name}: unknown cell {cell}")
        if not kit[cell]["devices"]:
            left_out += 1
            continue
        order = kit[cell]["pins"]
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"{name}: {cell} has no pin {sorted(extra)}")
        nodes = []
        for pin in order:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in pins:
                nodes.append(nets[pins[pin]])
            elif pin in MAY_FLOAT.get(cell, ()):
                nodes.append(f"{cells[name]}_{pin}_open")
            else:
                raise NetlistError(f"pin {pin} of {name} ({cell}) is unconnected")
        lines.append(f"X{cells[name]} {' '.join(nodes)} {cell}")

    if spef_text is not None:
        caps = parse_spef(spef_text)
        missing = set(caps) - set(nets)
        if missing:
            raise NetlistError(f"extracted nets not in the netlist: {sorted(missing)}")
        lines.append("* extracted wire loads")
        for net in sorted(nets, key=lambda n: nets[n]):
            if net not in caps:
                raise NetlistError(f"net {net} has no extracted capacitance")
            if caps[net] > 0:
                lines.append(f"Cw_{nets[net]} {nets[net]} vss {caps[net] * 1e15:.4g}f")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n", left_out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--spef")
    parser.add_argument("--ports", help="subcircuit port order, blank-separated (default: the Verilog's)")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE))
    args = parser.parse_args(argv)

    spef = Path(args.spef).read_text() if args.spef else None
    source = Path(args.verilog).name + (f" and {Path(args.spef).name}" if args.spef else "")
    try:
        ports = args.ports.split() if args.ports else None
        text, left_out = to_spice(Path(args.verilog).read_text(), kit_cells(args.kit), spef, source, ports)
    except NetlistError as error:
        sys.exit(f"verilog_to_spice: {error}")
    Path(args.output).write_text(text)
    print(f"wrote {args.output}, {left_out} cells without devices left out")


if __name__ == "__main__":
    main()
