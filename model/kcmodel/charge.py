"""Charge conservation in a network of linear capacitors and ideal switches.

A phase names the nodes that are driven and the groups of nodes that closed
switches join. Going from one phase to the next, every group that no source
drives keeps the charge that its nodes held on their capacitor plates:

    sum over n in G, sum over C at n:  C * (V_G - V_other) = sum over n in G of q_n

with q_n = sum over C at n of C * (V_n - V_other) at the end of the previous
phase. Driven groups take the driver's voltage.
"""

from dataclasses import dataclass, field

import numpy as np

GROUND = "0"


@dataclass
class Network:
    capacitors: list = field(default_factory=list)

    def add(self, first, second, farads):
        if farads < 0:
            raise ValueError(f"negative capacitance {farads} between {first} and {second}")
        self.capacitors.append((first, second, farads))

    @property
    def nodes(self):
        found = {GROUND}
        for first, second, _ in self.capacitors:
            found |= {first, second}
        return sorted(found)

    def charges(self, volts):
        """Charge on the capacitor plates at each node."""
        held = dict.fromkeys(self.nodes, 0.0)
        for first, second, farads in self.capacitors:
            held[first] += farads * (volts[first] - volts[second])
            held[second] += farads * (volts[second] - volts[first])
        return held


@dataclass
class Phase:
    driven: dict = field(default_factory=dict)
    joined: list = field(default_factory=list)


def groups(nodes, joined):
    """Nodes merged by closed switches, as {node: representative}."""
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for group in joined:
        group = list(group)
        for node in group:
            if node not in parent:
                raise KeyError(f"switch on unknown node {node}")
        for node in group[1:]:
            parent[root(node)] = root(group[0])
    return {node: root(node) for node in nodes}


def step(network, volts, phase, before=None):
    """Node voltages once the network has settled in the new phase.

    before is the network of the previous phase where it differs (a switch's channel that
    closes or opens): the charges come from it, so a channel that vanishes leaves its charge
    on its terminal and one that forms starts empty.
    """
    nodes = network.nodes
    driven = {GROUND: 0.0} | dict(phase.driven)
    for node in driven:
        if node not in nodes:
            raise KeyError(f"source on unknown node {node}")
    representative = groups(nodes, phase.joined)

    fixed = {}
    for node, level in driven.items():
        head = representative[node]
        if head in fixed and abs(fixed[head] - level) > 1e-12:
            raise ValueError(f"a closed switch shorts two sources at {node}")
        fixed[head] = level

    held = (before or network).charges(volts)
    floating = sorted({head for head in representative.values() if head not in fixed})
    index = {head: position for position, head in enumerate(floating)}
    matrix = np.zeros((len(floating), len(floating)))
    vector = np.zeros(len(floating))
    for node in nodes:
        head = representative[node]
        if head in index:
            vector[index[head]] += held.get(node, 0.0)
    for first, second, farads in network.capacitors:
        for this, other in ((first, second), (second, first)):
            mine, theirs = representative[this], representative[other]
            if mine not in index or mine == theirs:
                continue
            matrix[index[mine], index[mine]] += farads
            if theirs in index:
                matrix[index[mine], index[theirs]] -= farads
            else:
                vector[index[mine]] += farads * fixed[theirs]

    if floating and np.linalg.matrix_rank(matrix) < len(floating):
        raise ValueError("a floating group has no capacitance to the rest of the network")
    solved = np.linalg.solve(matrix, vector) if floating else []
    level = fixed | {head: solved[index[head]] for head in floating}
    return {node: float(level[representative[node]]) for node in nodes}


def run(network, phases, start=None):
    """Voltages after each phase, starting from start (default: every node at 0)."""
    volts = dict.fromkeys(network.nodes, 0.0) | (start or {})
    history = []
    for phase in phases:
        volts = step(network, volts, phase)
        history.append(volts)
    return history
