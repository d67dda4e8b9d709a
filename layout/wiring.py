import math

import numpy as np

# TYPICAL SHEET AND VIA RESISTANCE
# The kit's typical values (parasitic technology file of SG13G2, typical corner).
SHEET_OHMS = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018}
VIA_OHMS = {"m1": 9.0, "m2": 9.0, "m3": 9.0, "m4": 9.0, "m5": 2.2}   # the via above the named metal

# rppd at typical: sheet, and the end resistance of each head times the width
RPPD_SHEET = 260.0
RPPD_END = 35.0         # ohm um
RPPD_WIDTH_GROWTH = 0.006


def rppd_ohms(width, length):
    """Nominal rppd bar of one segment, width and length in um, as the kit's model gives it."""
    if not (width > 0 and length > 0):
        raise ValueError(f"rppd needs a positive width and length, not {width} and {length}")
    return RPPD_SHEET * length / (width + RPPD_WIDTH_GROWTH) + 2 * RPPD_END / width


class Network:
    """Resistors between named nodes. Wires carry the drawn sheet and via values, devices their nominal value."""

    def __init__(self):
        self.branches = []

    def resistor(self, a, b, ohms, what, device=False):
        if a == b:
            raise ValueError(f"{what}: both ends on node {a}")
        if not (math.isfinite(ohms) and ohms > 0):
            raise ValueError(f"{what}: resistance {ohms} ohm")
        self.branches.append((a, b, float(ohms), what, device))

    def device(self, a, b, ohms, what):
        self.resistor(a, b, ohms, what, device=True)

    def metal(self, a, b, layer, length, width, what):
        if layer not in SHEET_OHMS:
            raise ValueError(f"{what}: no sheet resistance for {layer}")
        if not (length > 0 and width > 0):
            raise ValueError(f"{what}: {layer} of {length} um by {width} um")
        self.resistor(a, b, SHEET_OHMS[layer] * length / width, what)

    def vias(self, a, b, lower, count, what):
        if lower not in VIA_OHMS:
            raise ValueError(f"{what}: no via above {lower}")
        if count != int(count) or count < 1:
            raise ValueError(f"{what}: {count} vias above {lower}")
        self.resistor(a, b, VIA_OHMS[lower] / count, what)

    def nodes(self):
        return sorted({node for a, b, *_ in self.branches for node in (a, b)})

    def solve(self, currents, reference):
        """Node voltages against reference, with currents (A) driven into the named nodes."""
        return _solve(self.branches, currents, reference)

    def solve_ideal(self, currents, reference):
        """The same, with every wire shorted, so that only the devices are left."""
        parent = {}

        def find(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for a, b, _, _, device in self.branches:
            find(a), find(b)
            if not device:
                parent[find(a)] = find(b)
        devices = [(find(a), find(b), ohms, what, True) for a, b, ohms, what, device in self.branches
                   if device and find(a) != find(b)]
        for node in list(currents) + [reference]:
            if node not in parent:
                raise ValueError(f"node {node} is not in the network")
        merged = {}
        for node, amps in currents.items():
            merged[find(node)] = merged.get(find(node), 0.0) + amps
        volts = _solve(devices, merged, find(reference))
        return {node: volts[find(node)] for node in parent}


def _solve(branches, currents, reference):
    names = sorted({node for a, b, *_ in branches for node in (a, b)})
    if reference not in names:
        raise ValueError(f"reference {reference} is not in the network")
    for node in currents:
        if node not in names:
            raise ValueError(f"current into {node}, which is not in the network")

    # every node must reach the reference, or the matrix is singular
    neighbours = {node: set() for node in names}
    for a, b, *_ in branches:
        neighbours[a].add(b)
        neighbours[b].add(a)
    reached, frontier = {reference}, [reference]
    while frontier:
        for other in neighbours[frontier.pop()] - reached:
            reached.add(other)
            frontier.append(other)
    floating = sorted(set(names) - reached)
    if floating:
        raise ValueError(f"nodes with no path to {reference}: {', '.join(floating[:5])}")

    index = {node: i for i, node in enumerate(n for n in names if n != reference)}
    conductance = np.zeros((len(index), len(index)))
    for a, b, ohms, *_ in branches:
        g = 1.0 / ohms
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += g
                if other in index:
                    conductance[index[node], index[other]] -= g
    drive = np.zeros(len(index))
    for node, amps in currents.items():
        if node in index:
            drive[index[node]] += amps
    solution = np.linalg.solve(conductance, drive)
    volts = {node: float(solution[i]) for node, i in index.items()}
    volts[reference] = 0.0
    return volts


def error_pct(seen, ideal):
    """Wiring error: 100 (seen - ideal) / ideal, where ideal is the current times the devices' own resistance."""
    if not (math.isfinite(seen) and math.isfinite(ideal)) or ideal <= 0:
        raise ValueError(f"no wiring error from {seen} V against {ideal} V")
    return 100.0 * (seen - ideal) / ideal


def ladder(network, name, layers, xs, height, via_counts, what):
    """A strip of stacked metals along x, as a chain on each layer with nodes at xs.

    Node NAME:LAYER:K sits at xs[K]. via_counts[J][K] vias join layers J and J+1 at node K.
    """
    if any(b - a < 0.005 for a, b in zip(xs, xs[1:])):
        raise ValueError(f"{what}: node positions must rise by a grid step or more")
    if len(via_counts) != len(layers) - 1 or any(len(row) != len(xs) for row in via_counts):
        raise ValueError(f"{what}: via counts do not match {len(layers)} layers and {len(xs)} nodes")
    for layer in layers:
        for k in range(len(xs) - 1):
            network.metal(f"{name}:{layer}:{k}", f"{name}:{layer}:{k + 1}", layer,
                          xs[k + 1] - xs[k], height, f"{what}, {layer}")
    for j, (lower, upper) in enumerate(zip(layers, layers[1:])):
        for k, count in enumerate(via_counts[j]):
            if count:
                network.vias(f"{name}:{lower}:{k}", f"{name}:{upper}:{k}", lower, count, f"{what}, vias")


def node(name, layer, k):
    return f"{name}:{layer}:{k}"


def share(centres, xs, reach):
    """Vias of an array counted to the nearest node along x, where that node is within reach."""
    counts = [0] * len(xs)
    for x, _ in centres:
        k = min(range(len(xs)), key=lambda i: abs(xs[i] - x))
        if abs(xs[k] - x) <= reach:
            counts[k] += 1
    return counts
