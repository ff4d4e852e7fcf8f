#!/usr/bin/env python3
"""Resistance budgets of the drawn core, read from Magic's RC extraction: RF tap to tail gates, vss IR drop."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def net_of(node):
    """Magic names the nodes of a net NET__labelNxtK; the net is the part before the double underscore."""
    return node.split("__")[0]


class Netlist:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        self.ports = None
        self.resistors = []
        self.devices = []
        lines = []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if line.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            else:
                lines.append((number, line))
        for number, line in lines:
            try:
                self._read(line)
            except NetlistError as error:
                raise NetlistError(f"{path}:{number}: {error}") from None
        if self.ports is None:
            raise NetlistError(f"{path}: no .subckt line")

    def _read(self, line):
        words = line.split()
        if not words or words[0].startswith("*"):
            return
        kind = words[0][0].upper()
        if words[0].lower() == ".subckt":
            if self.ports is not None:
                raise NetlistError("a second .subckt; one flat cell is expected")
            if len(words) < 3:
                raise NetlistError("a .subckt with no ports")
            self.ports = words[2:]
        elif words[0].lower() in (".ends", ".end"):
            pass
        elif kind == "R":
            if len(words) < 4:
                raise NetlistError(f"unparsed resistor: {line.strip()}")
            ohms = value(words[3])
            if ohms < 0:
                raise NetlistError(f"{words[0]} has a negative value")
            self.resistors.append((words[1], words[2], ohms))
        elif kind == "C":
            if len(words) < 4:
                raise NetlistError(f"unparsed capacitor: {line.strip()}")
            value(words[3])
        elif kind in ("X", "M"):
            plain = [index for index, word in enumerate(words) if "=" not in word]
            if plain != list(range(len(plain))) or len(plain) < 3:
                raise NetlistError(f"unparsed device: {line.strip()}")
            self.devices.append({"name": words[0], "nodes": words[1:len(plain) - 1], "model": words[len(plain) - 1]})
        else:
            raise NetlistError(f"unparsed line: {line.strip()}")

    def mos(self):
        return [device for device in self.devices if device["model"].lower().endswith("mos") and len(device["nodes"]) == 4]


class Network:
    """The resistor network of one net, with its pin as the reference node."""

    def __init__(self, netlist, pin):
        if pin not in netlist.ports:
            raise NetlistError(f"pin {pin} is not a port of the cell")
        self.pin = pin

        # zero-ohm resistors join their nodes
        parent = {}

        def root(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for first, second, ohms in netlist.resistors:
            if ohms == 0:
                parent[root(first)] = root(second)
        self.root = root

        # nodes reached from the pin
        neighbours = {}
        for first, second, ohms in netlist.resistors:
            if ohms > 0:
                a, b = root(first), root(second)
                neighbours.setdefault(a, []).append(b)
                neighbours.setdefault(b, []).append(a)
        start = root(pin)
        reached = {start}
        stack = [start]
        while stack:
            for other in neighbours.get(stack.pop(), ()):
                if other not in reached:
                    reached.add(other)
                    stack.append(other)
        self.reached = reached

        # conductance matrix with the pin removed
        self.index = {node: number for number, node in enumerate(sorted(reached - {start}))}
        size = len(self.index)
        matrix = np.zeros((size, size))
        for first, second, ohms in netlist.resistors:
            a, b = root(first), root(second)
            if ohms == 0 or a not in reached or a == b:
                continue
            conductance = 1.0 / ohms
            for node, other in ((a, b), (b, a)):
                if node != start:
                    matrix[self.index[node], self.index[node]] += conductance
                    if other != start:
                        matrix[self.index[node], self.index[other]] -= conductance
        self.matrix = matrix

    def position(self, node):
        """Row of a node in the matrix, None for the pin itself; fails for a node with no path to the pin."""
        merged = self.root(node)
        if merged not in self.reached:
            raise NetlistError(f"{node} has no resistive path to pin {self.pin}")
        if merged == self.root(self.pin):
            return None
        return self.index[merged]

    def voltages(self, currents):
        """Node voltages above the pin for currents (A) driven into nodes and returned through the pin."""
        vector = np.zeros((len(self.index), 1))
        rows = {}
        for node, current in currents.items():
            row = self.position(node)
            rows[node] = row
            if row is not None:
                vector[row, 0] += current
        solved = np.linalg.solve(self.matrix, vector)[:, 0] if len(self.index) else np.zeros(0)
        return {node: (0.0 if row is None else float(solved[row])) for node, row in rows.items()}

    def resistance(self, node):
        return self.voltages({node: 1.0})[node]


def source_node(device, supply):
    drain, gate, source, body = device["nodes"]
    on_supply = [node for node in (drain, source) if net_of(node) == supply]
    if len(on_supply) == 2:
        return None
    if not on_supply:
        raise NetlistError(f"{device['name']} (gate {gate}) has neither drain nor source on {supply}")
    return on_supply[0]


def gate_figures(netlist, tap):
    """(fingers, nodes, effective ohm, worst ohm, worst node) from a tap pin to the MOS gates on its net."""
    fingers = [device["nodes"][1] for device in netlist.mos() if net_of(device["nodes"][1]) == tap]
    network = Network(netlist, tap)
    if not fingers:
        raise NetlistError(f"no MOS gate on net {tap}")
    share = {}
    for node in fingers:
        share[node] = share.get(node, 0.0) + 1.0 / len(fingers)

    # each finger draws the same share of the tap current, as its gate capacitance does
    drops = network.voltages(share)
    effective = sum(share[node] * drops[node] for node in share)

    worst_node = max(share, key=network.resistance)
    return len(fingers), len(share), effective, network.resistance(worst_node), worst_node


def ir_drops(netlist, supply, groups):
    """Drop (V) from the supply pin to every source node, grouped as in groups: {gate net: current (A)}."""
    network = Network(netlist, supply)
    currents = {}
    members = {}
    for gate_net, total in groups.items():
        devices = [device for device in netlist.mos() if net_of(device["nodes"][1]) == gate_net]
        sources = [source_node(device, supply) for device in devices]
        sources = [node for node in sources if node is not None]
        if not sources:
            raise NetlistError(f"no MOS with its gate on {gate_net} and its source on {supply}")
        for node in sources:
            currents[node] = currents.get(node, 0.0) + total / len(sources)
        members[gate_net] = (len(sources), sorted(set(sources)))
    drops = network.voltages(currents)
    return {gate_net: (count, {node: drops[node] for node in nodes}) for gate_net, (count, nodes) in members.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--tap", action="append", help="RF tap pin (default rf_1 and rf_2)")
    parser.add_argument("--supply", default="vss")
    parser.add_argument("--tail-ma", type=float, default=10.0, help="current of each tail")
    parser.add_argument("--replica", action="append", help="replica gate net (default xreplica_gate_a and _b)")
    parser.add_argument("--no-replica", action="store_true", help="tails only")
    parser.add_argument("--replica-ma", type=float, default=1.25, help="current of each replica side")
    parser.add_argument("--max-ohm", type=float, default=2.0)
    parser.add_argument("--max-mv", type=float, default=5.0)
    parser.add_argument("--nodes", action="store_true", help="print the drop at every source node")
    args = parser.parse_args(argv)
    taps = args.tap or ["rf_1", "rf_2"]
    replicas = [] if args.no_replica else args.replica or ["xreplica_gate_a", "xreplica_gate_b"]

    try:
        netlist = Netlist(args.netlist)
        gates = {tap: gate_figures(netlist, tap) for tap in taps}
        groups = {tap: args.tail_ma * 1e-3 for tap in taps}
        groups.update({net: args.replica_ma * 1e-3 for net in replicas})
        drops = ir_drops(netlist, args.supply, groups)
    except NetlistError as error:
        print(f"rc_budgets: {error}", file=sys.stderr)
        return 2

    over = []
    print(f"RF tap to tail gates (budget {args.max_ohm:g} ohm, fingers sharing the tap current)")
    for tap, (fingers, nodes, effective, worst, worst_node) in gates.items():
        print(f"  {tap}: {fingers} fingers on {nodes} nodes, effective {effective:.3f} ohm, "
              f"largest {worst:.3f} ohm ({worst_node})")
        if effective > args.max_ohm:
            over.append(f"{tap} effective {effective:.3f} ohm")

    print(f"IR drop from {args.supply} (budget {args.max_mv:g} mV; tails {args.tail_ma:g} mA, "
          f"replica sides {args.replica_ma:g} mA)")
    for gate_net, (count, by_node) in drops.items():
        node, drop = max(by_node.items(), key=lambda item: item[1])
        print(f"  gate {gate_net}: {count} sources on {len(by_node)} nodes, "
              f"{1e3 * min(by_node.values()):.3f} to {1e3 * drop:.3f} mV (largest at {node})")
        if args.nodes:
            for name, each in sorted(by_node.items(), key=lambda item: -item[1]):
                print(f"    {name} {1e3 * each:.3f} mV")
        if 1e3 * drop > args.max_mv:
            over.append(f"{gate_net} source {1e3 * drop:.3f} mV")

    if over:
        print("over budget: " + ", ".join(over))
        return 1
    print("within budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
