import argparse
import sys
from pathlib import Path

import numpy as np

from .report import MeasurementError, run

MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_01v8"
POLY = "sky130_fd_pr__res_generic_po"
SUBSTRATE = "untied_substrate"
STAGE1_SLICE_RESISTOR_W = "12"
STAGE2_SLICE_RESISTOR_W = "4"


class Netlist:
    """Wire resistors and devices of one extracted subcircuit."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise MeasurementError(f"{self.path}: missing")
        self.wires = []
        self.devices = []
        self.sizes = []
        for number, line in enumerate(self.path.read_text(errors="replace").splitlines(), start=1):
            fields = line.split()
            if not fields or fields[0].startswith(("*", ".", "+")):
                continue
            name = fields[0]
            if name[0] in "Rr" and SUBSTRATE not in fields[1:3]:
                if len(fields) < 4:
                    raise MeasurementError(f"{self.path}:{number}: resistor without a value")
                try:
                    value = float(fields[3])
                except ValueError:
                    raise MeasurementError(f"{self.path}:{number}: resistor value {fields[3]}") from None
                if not value > 0:
                    raise MeasurementError(f"{self.path}:{number}: resistor value {value}")
                self.wires.append((fields[1], fields[2], value))
            elif name[0] in "Xx":
                nodes = [field for field in fields[1:] if "=" not in field]
                sizes = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                self.devices.append((nodes[-1], nodes[:-1]))
                self.sizes.append(sizes)
        if not self.wires:
            raise MeasurementError(f"{self.path}: no wire resistors (was it extracted with resistance?)")

    def terminals(self, model, index, net):
        """Nodes of terminal index of every model device whose node lies on net."""
        found = [nodes[index] for kind, nodes in self.devices if kind == model and net_of(nodes[index]) == net]
        if not found:
            raise MeasurementError(f"{self.path}: no {model} terminal {index} on {net}")
        return found


def net_of(node):
    # Magic names the pieces of a net NET__suffix.
    return node.split("__")[0]


def resistors_to_vss(netlist, width):
    """Nodes of every res_generic_po of that width with one end on VSS and the other off it."""
    return [
        nodes
        for (kind, nodes), sizes in zip(netlist.devices, netlist.sizes)
        if kind == POLY and sizes.get("w") == width
        and net_of(nodes[1]) == "VSS" and net_of(nodes[0]) != "VSS"
    ]


def spread_resistance(wires, feeds, loads):
    """Mean voltage of the loads when one ampere leaves them in equal shares
    and enters at the feeds, which are joined. For a gate or source network
    this is the resistance that the wiring adds in series."""
    feeds, loads = set(feeds), list(loads)
    if not feeds or not loads:
        raise MeasurementError("no feed or no load nodes")

    # WIRING THAT REACHES A FEED
    neighbours = {}
    for a, b, value in wires:
        neighbours.setdefault(a, []).append((b, value))
        neighbours.setdefault(b, []).append((a, value))
    reached = set()
    frontier = [node for node in feeds if node in neighbours]
    while frontier:
        node = frontier.pop()
        for other, _ in neighbours[node]:
            if other not in feeds and other not in reached:
                reached.add(other)
                frontier.append(other)
    for node in loads:
        if node not in feeds and node not in reached:
            raise MeasurementError(f"{node} has no wire path to the feeds")

    # NODAL SOLUTION WITH THE FEEDS AT 0 V
    index = {node: i for i, node in enumerate(sorted(reached))}
    conductance = np.zeros((len(index), len(index)))
    for node, i in index.items():
        for other, value in neighbours[node]:
            conductance[i, i] += 1.0 / value
            if other in index:
                conductance[i, index[other]] -= 1.0 / value
    current = np.zeros(len(index))
    for node in loads:
        if node in index:
            current[index[node]] -= 1.0 / len(loads)
    voltage = np.linalg.solve(conductance, current) if index else current
    drops = [-voltage[index[node]] if node in index else 0.0 for node in loads]
    return float(np.mean(drops))


def core_figures(netlist):
    wires = netlist.wires
    figures = {}

    # GATE NETWORKS, FROM THE COUPLING CAPACITORS TO THE GATES
    for stage, net in (("stage1", "xstage1_g1"), ("stage2", "xstage2_g2")):
        figures[f"{stage}_gate_network_ohm"] = spread_resistance(
            wires, netlist.terminals(MIM, 0, net), netlist.terminals(NFET, 1, net)
        )

    # RF1 END AT THE INPUT PIN
    ends = netlist.terminals(POLY, 1, "RFIN") if any(
        kind == POLY and net_of(nodes[1]) == "RFIN" for kind, nodes in netlist.devices
    ) else netlist.terminals(POLY, 0, "RFIN")
    figures["rf1_input_end_ohm"] = spread_resistance(wires, ["RFIN"], ends[:1])

    # STAGE 1 RETURN TO THE VSS PIN
    # The VSS ends of the stage 1 slice resistors (the 12 um wide ones with an
    # end on VSS), each slice's current in an equal share.
    returns = [nodes[1] for nodes in resistors_to_vss(netlist, STAGE1_SLICE_RESISTOR_W)]
    if not returns:
        raise MeasurementError(f"{netlist.path}: no stage 1 slice resistor ends on VSS")
    figures["stage1_return_ohm"] = spread_resistance(wires, ["VSS"], returns)

    stage2_figures(netlist, figures)
    return figures


def stage2_figures(netlist, figures):
    # The stage 2 slice resistors are the 4 um wide ones between S2 and VSS.
    # The feed runs from the S2 end of RF1's body, so it includes that end's
    # contacts and poly, about 10 ohm, which the schematic counts in RF1.
    wires = netlist.wires
    slices = [nodes for nodes in resistors_to_vss(netlist, STAGE2_SLICE_RESISTOR_W) if net_of(nodes[0]) == "s2"]
    if not slices:
        raise MeasurementError(f"{netlist.path}: no stage 2 slice resistors between S2 and VSS")
    figures["stage2_return_ohm"] = spread_resistance(wires, ["VSS"], [nodes[1] for nodes in slices])
    # RF1 is the resistor between S2 and RFIN, its ends in either order.
    feed = [
        end
        for kind, nodes in netlist.devices
        if kind == POLY and {net_of(node) for node in nodes[:2]} == {"s2", "RFIN"}
        for end in nodes[:2]
        if net_of(end) == "s2"
    ]
    if not feed:
        raise MeasurementError(f"{netlist.path}: RF1 does not run from S2 to RFIN")
    figures["s2_feed_ohm"] = spread_resistance(wires, feed[:1], [nodes[0] for nodes in slices])


def measure(argv):
    parser = argparse.ArgumentParser(prog="analysis.wiring")
    parser.add_argument("netlist")
    options = parser.parse_args(argv)
    return core_figures(Netlist(options.netlist))


def main(argv=None):
    return run(measure, sys.argv[1:] if argv is None else argv, "analysis.wiring")


if __name__ == "__main__":
    raise SystemExit(main())
