import argparse
import os
import re
import sys
from pathlib import Path

SUBCKT = "test_decode"
PORTS = ["test", "tsel", "on1", "on1_b", "on2", "on2_b"]   # testmux wires the subcircuit in this order
LIBRARY = "sky130_fd_sc_hd__"
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
TIE_CELLS = {"sky130_fd_sc_hd__conb_1"}   # one side of a tie cell is often left open

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
PORT_LIST = re.compile(rf"module\s+({IDENTIFIER})\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(rf"(input|output|inout|wire)\s+(\[[^\]]*\]\s*)?({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)\s*;")
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)")


class NetlistError(Exception):
    pass


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_cell_pins(path):
    # .subckt lines may run on over '+' lines
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library: {error}")
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"no .subckt in {path}")
    return pins


def strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def read_netlist(path):
    try:
        text = strip(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read the netlist: {error}")
    modules = PORT_LIST.findall(text)
    if len(modules) != 1:
        raise NetlistError(f"{path} holds {len(modules)} modules, not one flat module")
    _, port_list, body = modules[0]
    ports = [port.strip() for port in port_list.split(",") if port.strip()]

    # DECLARATIONS
    directions = {}
    for match in DECLARATION.finditer(body):
        kind, width, names = match.groups()
        if width:
            raise NetlistError(f"bus {names} is not supported")
        for name in re.split(r"\s*,\s*", names):
            if kind != "wire":
                directions[name] = kind
    if sorted(directions) != sorted(ports):
        raise NetlistError("the port list and the port declarations differ")
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports {', '.join(ports)} are not those of the decode ({', '.join(PORTS)})")
    body = DECLARATION.sub(" ", body)
    if re.search(r"\bassign\b", body):
        raise NetlistError("assign statements are not supported; the flow maps every net to a cell")

    # INSTANCES
    instances = []
    for match in INSTANCE.finditer(body):
        cell, name, pins = match.groups()
        connections = {}
        for pin, net in CONNECTION.findall(pins):
            if pin in connections:
                raise NetlistError(f"{name}: pin {pin} is connected twice")
            connections[pin] = net
        rest = CONNECTION.sub(" ", pins).replace(",", " ").strip()
        if rest:
            raise NetlistError(f"cannot read the connections of {name}: {rest}")
        if any(name == other for _, other, _ in instances):
            raise NetlistError(f"instance {name} appears twice")
        instances.append((cell, name, connections))
    if INSTANCE.sub(" ", body).strip():
        raise NetlistError(f"cannot read: {INSTANCE.sub(' ', body).split(';')[0].strip()}")
    if not instances:
        raise NetlistError(f"{path} has no cell")
    used = {net for _, _, connections in instances for net in connections.values()}
    open_ports = [port for port in ports if port not in used]
    if open_ports:
        raise NetlistError(f"port {', '.join(open_ports)} reaches no cell")
    return instances


def write_subckt(instances, cell_pins, header):
    nets = {port: port.upper() for port in PORTS}
    nets.update({supply: supply for supply in ("VDD", "VSS")})
    taken = {net.upper(): net for net in nets}

    def net_of(name):
        if name not in nets:
            net = spice_name(name)
            if net.upper() in taken:
                raise NetlistError(f"net {name} meets another net as {net}")
            nets[name] = net
            taken[net.upper()] = name
        return nets[name]

    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {SUBCKT} {' '.join(nets[port] for port in PORTS)} VDD VSS")
    for cell, name, connections in instances:
        if not cell.startswith(LIBRARY) or cell not in cell_pins:
            raise NetlistError(f"{name}: {cell} is not a cell of {LIBRARY.rstrip('_')}")
        pins = cell_pins[cell]
        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(unknown)}")
        order = []
        for pin in pins:
            if pin in SUPPLIES:
                order.append(SUPPLIES[pin])
            elif connections.get(pin):
                order.append(net_of(connections[pin]))
            elif cell in TIE_CELLS:
                order.append(net_of(f"{name}_{pin}_open"))
            else:
                raise NetlistError(f"{name}: pin {pin} of {cell} is not connected")
        lines.append(f"X{spice_name(name)} {' '.join(order)} {cell}")
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE subcircuit of the test decode from the flow's gate netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cells", help="the kit's SPICE of sky130_fd_sc_hd (default: from PDK_ROOT)")
    args = parser.parse_args(argv)

    header = [
        f"Generated from the flow's gate netlist {args.netlist} by",
        f"    python3 flow/decode_spice.py {args.netlist} {args.output}",
        "Do not edit: run the flow and the command again.",
    ]
    try:
        cell_pins = read_cell_pins(args.cells or kit_spice())
        instances = read_netlist(args.netlist)
        text = write_subckt(instances, cell_pins, header)
    except NetlistError as error:
        print(f"decode_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
