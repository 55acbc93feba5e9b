import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from crumbcap.analysis import spice

MOS_MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1",)
TERMINALS = ("d", "g", "s", "b")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
# Letters may follow a scale factor (1pF), but a value that starts with other letters is a model name to ngspice.
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:(meg|mil|t|g|k|m|u|n|p|f|a)[a-z]*)?$")


class NetworkError(spice.SpiceError):
    pass


def number(text):
    """A SPICE number with its scale suffix (2.3e-15, 0.45f, 10meg); quotes are dropped."""
    match = NUMBER.match(text.strip("'\"{}").lower())
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


@dataclass(frozen=True)
class Device:
    path: str  # ngspice's instance path, xdac.x12 or xdac.xswp_8.xs1.xm0
    model: str
    nodes: tuple
    params: tuple  # (name, text) as written

    @property
    def vector(self):
        return f"@m.{self.path}.m{self.model}"

    @property
    def capacitor(self):
        return f"@c.{self.path}.c1[capacitance]"

    def size(self, name):
        for key, text in self.params:
            if key == name:
                return number(text)
        raise NetworkError(f"device {self.path} has no {name}")


@dataclass
class Flat:
    """The cell flattened to kit devices, wires and capacitors, every node by its ngspice name."""

    ports: list
    capacitors: list = field(default_factory=list)  # (node, node, farad)
    resistors: list = field(default_factory=list)  # (node, node, ohm)
    mims: list = field(default_factory=list)  # Device, nodes (top, bottom) as c0, c1
    mos: list = field(default_factory=list)  # Device, nodes (d, g, s, b)

    def nodes(self):
        found = set(self.ports)
        for a, b, _ in self.capacitors + self.resistors:
            found.update((a, b))
        for device in self.mims + self.mos:
            found.update(device.nodes)
        return found


# READING
def _subckts(text, source):
    found, body = {}, None
    for number_, line in enumerate(spice.joined_lines(text), start=1):
        words = line.split("$")[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetworkError(f"{source}: .subckt without a name")
            body = []
            found[words[1]] = ([word for word in words[2:] if "=" not in word], body)
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append((number_, words))
    return found


def _instance(words, source, line):
    """(nodes, master, params) of an X line."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 3:
        raise NetworkError(f"{source} line {line}: garbled instance: {' '.join(words)[:80]}")
    master = words[plain[-1]]
    nodes = words[1:plain[-1]]
    params = []
    for word in words[plain[-1] + 1:]:
        if "=" not in word:
            raise NetworkError(f"{source} line {line}: garbled instance: {' '.join(words)[:80]}")
        key, _, value = word.partition("=")
        params.append((key, value))
    return nodes, master, tuple(params)


def flatten(netlist, cell="dac", top="xdac"):
    """Every element of CELL down to kit devices, with internal nodes named as ngspice names them when the cell
    is placed as TOP. Resistors, capacitors and X lines are read; anything else fails."""
    path = Path(netlist)
    if not path.is_file():
        raise NetworkError(f"netlist {netlist} not found")
    source = str(netlist)
    cell = cell.lower()
    subckts = _subckts(path.read_text(), source)
    if cell not in subckts:
        raise NetworkError(f"{source} has no .subckt {cell}")
    ports = subckts[cell][0]
    flat = Flat(ports=list(ports))

    def expand(name, prefix, mapping, depth):
        if depth > 20:
            raise NetworkError(f"{source}: subckt {name} nests more than 20 deep")
        for line, words in subckts[name][1]:
            def node(word):
                if word in mapping:
                    return mapping[word]
                return "0" if word in ("0", "gnd") else f"{prefix}.{word}"
            kind = words[0][0]
            if kind in "rc":
                if len(words) < 4:
                    raise NetworkError(f"{source} line {line}: garbled element: {' '.join(words)[:80]}")
                try:
                    value = number(words[3])
                except ValueError:
                    raise NetworkError(f"{source} line {line}: value {words[3]} of {words[0]} is not a "
                                       f"number") from None
                if value < 0 or (kind == "r" and value == 0):
                    raise NetworkError(f"{source} line {line}: {words[0]} has the value {words[3]}")
                target = flat.capacitors if kind == "c" else flat.resistors
                target.append((node(words[1]), node(words[2]), value))
            elif kind == "x":
                nodes, master, params = _instance(words, source, line)
                here = f"{prefix}.{words[0]}"
                if master in subckts:
                    inner = subckts[master][0]
                    if len(inner) != len(nodes):
                        raise NetworkError(f"{source} line {line}: {words[0]} gives {len(nodes)} nodes to "
                                           f"{master}, which has {len(inner)} ports")
                    expand(master, here, dict(zip(inner, (node(word) for word in nodes))), depth + 1)
                elif master in MOS_MODELS:
                    if len(nodes) != 4:
                        raise NetworkError(f"{source} line {line}: {words[0]} has {len(nodes)} nodes, not 4")
                    flat.mos.append(Device(here, master, tuple(node(word) for word in nodes), params))
                elif master in MIM_MODELS:
                    if len(nodes) != 2:
                        raise NetworkError(f"{source} line {line}: {words[0]} has {len(nodes)} nodes, not 2")
                    flat.mims.append(Device(here, master, tuple(node(word) for word in nodes), params))
                else:
                    raise NetworkError(f"{source} line {line}: {words[0]} is an instance of {master}, which is "
                                       f"neither a subckt of the netlist nor a kit device the solve knows")
            elif kind == "." or kind == "*":
                continue
            else:
                raise NetworkError(f"{source} line {line}: element {words[0]} is of a kind the solve does not "
                                   f"read")

    expand(cell, top, {port: port for port in ports}, 0)
    for device in flat.mims:
        for name in ("w", "l"):
            try:
                if not device.size(name) > 0:
                    raise NetworkError(f"MIM {device.path} has {name} = {device.size(name)}")
            except ValueError:
                raise NetworkError(f"MIM {device.path} has a garbled {name}") from None
    return flat


# CONNECTION
class Groups:
    """Union-find over node names."""

    def __init__(self, nodes):
        self.parent = {node: node for node in nodes}

    def find(self, node):
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)

    def copy(self):
        other = Groups(())
        other.parent = dict(self.parent)
        return other


def wired(flat):
    """Groups joined by every resistor of the netlist: each net's pieces."""
    groups = Groups(flat.nodes())
    for a, b, _ in flat.resistors:
        groups.join(a, b)
    return groups


# CAPACITANCE MATRIX
@dataclass
class Solve:
    """The floating components of one state and the transfer from every fixed node onto each of them."""

    floating: list  # component roots
    transfer: np.ndarray  # floating x fixed nodes, dV(floating) / dV(node)
    fixed: list  # fixed node names, columns of transfer
    index: dict  # fixed node -> column

    def from_nodes(self, nodes, target):
        """Summed transfer from fixed nodes onto the floating component whose root is target."""
        row = self.floating.index(target)
        loose = [node for node in nodes if node not in self.index]
        if loose:
            raise NetworkError(f"{loose[0]} floats, so it is no input of the solve")
        return float(self.transfer[row, [self.index[node] for node in nodes]].sum())


def solve(groups, fixed_roots, stamps):
    """Transfers onto the floating components. stamps: (node i, node j, C) entries of the nodal capacitance
    matrix, C[i, j] += value, both ends by node. A node in a fixed component stays its own input."""
    component = {}
    floating, fixed = [], []
    for node in groups.parent:
        root = groups.find(node)
        if root in fixed_roots:
            fixed.append(node)
        else:
            component[node] = root
    floating = sorted(set(component.values()))
    row = {root: index for index, root in enumerate(floating)}
    column = {node: index for index, node in enumerate(sorted(fixed))}
    ff = np.zeros((len(floating), len(floating)))
    fs = np.zeros((len(floating), len(column)))
    for i, j, value in stamps:
        if i not in component:
            continue
        r = row[component[i]]
        if j in component:
            ff[r, row[component[j]]] += value
        else:
            fs[r, column[j]] += value
    # A floating component with no capacitance at all (an isolated piece) is dropped, since nothing couples it.
    alive = np.flatnonzero(np.abs(ff).sum(axis=1) > 0)
    ff, fs = ff[np.ix_(alive, alive)], fs[alive]
    floating = [floating[index] for index in alive]
    try:
        transfer = -np.linalg.solve(ff, fs)
    except np.linalg.LinAlgError as error:
        raise NetworkError(f"the floating nodes' capacitance matrix is singular: {error}") from None
    return Solve(floating, transfer, sorted(fixed), column)


def two_terminal(a, b, value):
    """Stamps of a capacitor between two nodes."""
    return [(a, a, value), (b, b, value), (a, b, -value), (b, a, -value)]
