"""Noise-equivalent series resistance of a gate net, from a netlist extracted with resistance.

The N gates on the net are alike and draw their capacitive current together, so
each takes 1/N of a unit current out of the port. With R_jk the voltage at gate
j for a unit current out at gate k, the resistance that the gates' total
capacitance sees in series, and whose thermal noise adds to theirs, is

    R_eff = (1/N^2) * sum over j and k of R_jk,

the mean voltage at the gates for a unit current shared among them. One gate
behind R gives R; a line of equal segments fed from one end gives about a third
of its end-to-end resistance.

Usage: python3 -m kahu.gate_resistance NETLIST NET [NET ...]
"""

import sys
from pathlib import Path

import numpy as np


class GateResistanceError(Exception):
    pass


def _cards(path):
    """The netlist's lines with '+' continuations joined, comments dropped."""
    cards = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise GateResistanceError(f"{path}: a continuation line comes first")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def read(path):
    """Resistors as (node, node, ohms) and MOS gates as nodes, from an extracted netlist."""
    resistors, gates = [], []
    for card in _cards(path):
        fields = card.split()
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) < 4:
                raise GateResistanceError(f"{path}: a resistor without a value: {card}")
            try:
                ohms = float(fields[3])
            except ValueError:
                raise GateResistanceError(f"{path}: a resistor value that is not a number: {card}") from None
            if not ohms > 0:
                raise GateResistanceError(f"{path}: a resistor of {fields[3]} ohm: {card}")
            resistors.append((fields[1], fields[2], ohms))
        elif kind == "X" and len(fields) >= 6 and "fet" in fields[5]:
            gates.append(fields[2])
    return resistors, gates


def on_net(node, net):
    """Magic names the pieces of a net NET__something and the port NET itself."""
    return node == net or node.startswith(net + "__")


def effective(resistors, gates, net):
    """R_eff of the gates on net, seen from the node named net; returns (ohms, gate count)."""
    mine = [gate for gate in gates if on_net(gate, net)]
    if not mine:
        raise GateResistanceError(f"no gate on {net}")
    wires = [(a, b, ohms) for a, b, ohms in resistors if on_net(a, net) and on_net(b, net)]
    nodes = sorted({node for a, b, _ in wires for node in (a, b)} | set(mine))
    if net not in nodes:
        raise GateResistanceError(f"the port {net} is not in the net's resistors")
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in wires:
        i, j = index[a], index[b]
        if i == j:
            continue
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms
    current = np.zeros(len(nodes))
    for gate in mine:
        current[index[gate]] += 1 / len(mine)
    # the port is the reference; every other node must reach it through the wires
    keep = [number for number, node in enumerate(nodes) if node != net]
    reduced = conductance[np.ix_(keep, keep)]
    if keep and np.linalg.matrix_rank(reduced) < len(keep):
        raise GateResistanceError(f"part of {net} does not reach its port through the extracted wires")
    voltage = np.zeros(len(nodes))
    if keep:
        voltage[keep] = np.linalg.solve(reduced, current[keep])
    ohms = float(sum(voltage[index[gate]] for gate in mine) / len(mine))
    return ohms, len(mine)


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        resistors, gates = read(argv[1])
        if not resistors:
            raise GateResistanceError(f"{argv[1]} has no resistors; was it extracted with resistance?")
        for net in argv[2:]:
            ohms, count = effective(resistors, gates, net)
            print(f"gate resistance {net}: {ohms:.4g} ohm, noise-equivalent, over {count} gates")
    except (GateResistanceError, OSError) as error:
        print(f"gate_resistance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
