import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crumbcap.analysis import network, spice
from crumbcap.dac import bridge
from crumbcap.dac.array import SUB_BITS
from crumbcap.dac.sizing import KitError

FREQUENCY = 1e6
PREFIX = "WEIGHT"
# Each plate's RC through its switch shows as quadrature, 1.1 % at most at ss, 2.97 V, 85 degC (bit 2, VREFN), which
# lowers the real part by its square. More than this means a plate that its switch does not hold.
QUADRATURE_LIMIT = 0.03  # of the real part
TIE_OHMS = 1e12  # X to VCM, for a DC level only
REFERENCES = ("vrefp", "vrefn")
TOPS = ("xp", "xn")
FIXED_PORTS = ("xp", "xn", "vrefp", "vrefn", "vcm", "vdd", "vss", "smp", "smp_ok")


@dataclass(frozen=True)
class Weights:
    """Transfer onto X of each bit's own reference, in V/V, on each side: p[t][k] is bit k on the p side at trim
    code t. Each bit was switched alone at trim code `code`; the AC run scales the other codes from it, and the
    network solves every code."""

    p: tuple
    n: tuple
    code: int
    sub_bits: int

    @property
    def bits(self):
        return len(self.p[0])

    @property
    def codes(self):
        return len(self.p)


# PORTS
def controls(ports, cell, sub_bits=SUB_BITS):
    """(bits, trim bits) of a DAC cell, counted from its en_* and trim_* ports."""
    def width(stem):
        found = [int(match.group(1)) for port in ports if (match := re.fullmatch(rf"{stem}_(\d+)", port))]
        return max(found) + 1 if found else 0

    bits, trim_bits = width("en"), width("trim")
    missing = [port for port in FIXED_PORTS if port not in ports]
    for stem, count in (("en", bits), ("d", bits), ("trim", trim_bits)):
        missing += [f"{stem}_{k}" for k in range(count) if f"{stem}_{k}" not in ports]
    missing += [f"{stem}_*" for stem, count in (("en", bits), ("trim", trim_bits)) if count == 0]
    if missing:
        raise spice.SpiceError(f"cell {cell} has no port {', '.join(missing)}")
    if bits <= sub_bits:
        raise spice.SpiceError(f"cell {cell} has {bits} bits, too few for a sub array of {sub_bits}")
    return bits, trim_bits


def alone_code(trim_bits):
    """The trim code at which each bit is switched alone: 3, or the last code of a shorter trim. The network solves
    every code whichever it is."""
    return min(3, 2**trim_bits - 1)


# DECK
def states(bits, trim_bits, code, sub_bits=SUB_BITS):
    """(label, trim code, {bit: d}) of every state of the run. Bits not named are held at VCM. The sub array and
    the main 1 Cu go to opposite references, so one pair of runs reads both at that code."""
    result = [(f"bit{k}", code, {k: 1}) for k in reversed(range(bits))]
    swap = {k: 1 for k in range(sub_bits)} | {sub_bits: 0}
    result += [(f"code{t}", t, swap) for t in range(2**trim_bits) if t != code]
    return result


def deck(header, netlist, cell, ports, vdd, code, sub_bits=SUB_BITS):
    bits, trim_bits = controls(ports, cell, sub_bits)
    lines = [
        f"weights: bit weights of {cell}",
        f".include {Path(header).resolve()}",
        spice.SOLVER,
        f".include {Path(netlist).resolve()}",
        f"xdac {' '.join(ports)} {cell}",
        f"v_vdd vdd 0 dc {vdd:g}",
        f"v_vrefp vrefp 0 dc {vdd:g} ac 0",
        "v_vrefn vrefn 0 dc 0 ac 0",
        f"v_vcm vcm 0 dc {vdd / 2:g}",
        "v_vss vss 0 dc 0",
        "v_smp smp 0 dc 0",
        f"r_xp xp vcm {TIE_OHMS:g}",
        f"r_xn xn vcm {TIE_OHMS:g}",
    ]
    controlled = [f"{stem}_{k}" for stem in ("en", "d") for k in reversed(range(bits))]
    controlled += [f"trim_{k}" for k in reversed(range(trim_bits))]
    lines += [f"v_{name} {name} 0 dc 0" for name in controlled]
    lines += [".control", "set noaskquit"]

    for label, trim, plates in states(bits, trim_bits, code, sub_bits):
        levels = {f"trim_{k}": (trim >> k) & 1 for k in range(trim_bits)}
        for k in range(bits):
            levels[f"en_{k}"] = int(k in plates)
            levels[f"d_{k}"] = plates.get(k, 0)
        lines += [f"alter @v_{name}[dc] = {levels[name] * vdd:g}" for name in controlled]
        for reference in REFERENCES:
            lines += [f"alter @v_{reference}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
            for top in TOPS:
                name = f"{label}_{reference}_{top}"
                lines += [
                    f"let in_phase = real(v({top}))",
                    f"let quadrature = imag(v({top}))",
                    f'echo "{PREFIX} {name}_re = $&in_phase"',
                    f'echo "{PREFIX} {name}_im = $&quadrature"',
                ]
            lines.append(f"alter @v_{reference}[acmag] = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# READING
def transfer(found, label, reference, top):
    name = f"{label}_{reference}_{top}"
    for part in ("re", "im"):
        if f"{name}_{part}" not in found:
            raise spice.SpiceError(f"ngspice printed no {name}_{part}")
    real, imaginary = found[f"{name}_re"], found[f"{name}_im"]
    if not math.isfinite(real) or real <= 0:
        raise spice.SpiceError(f"transfer from {reference} onto {top} in state {label} reads {real}")
    if abs(imaginary) > QUADRATURE_LIMIT * real:
        raise spice.SpiceError(
            f"transfer from {reference} onto {top} in state {label} has an imaginary part of {imaginary:.3g} "
            f"against {real:.6g}, over {QUADRATURE_LIMIT:.0%}"
        )
    return real


def scaled(measured, sub_totals, main_ones, sub_bits=SUB_BITS):
    """One side's weights at every trim code from its weights at the measured code (bit 0 first), the sub array's
    total and the main 1 Cu at each code. The trim only moves capacitance between X-to-VCM and X-to-Y, so the sub
    weights keep their ratios to each other and so do the main weights."""
    sub = sum(measured[:sub_bits])
    one = measured[sub_bits]
    return tuple(
        tuple(weight * total / sub if k < sub_bits else weight * main / one for k, weight in enumerate(measured))
        for total, main in zip(sub_totals, main_ones)
    )


def ac_transfers(output, bits, trim_bits, code, sub_bits=SUB_BITS):
    """{(state, reference, top): real part} of every transfer that deck() prints, each checked by transfer()."""
    found = spice.values(output, PREFIX)
    result = {}
    for label, _, _ in states(bits, trim_bits, code, sub_bits):
        for reference in REFERENCES:
            for top in TOPS:
                own = (reference, top) in (("vrefp", "xp"), ("vrefn", "xn")) or label.startswith("code")
                name = f"{label}_{reference}_{top}"
                if own:
                    result[label, reference, top] = transfer(found, label, reference, top)
                elif f"{name}_re" in found:
                    result[label, reference, top] = found[f"{name}_re"]
                else:
                    raise spice.SpiceError(f"ngspice printed no {name}_re")
    return result


def parse(output, bits, trim_bits, code, sub_bits=SUB_BITS):
    """Weights from the ngspice output of deck()."""
    found = spice.values(output, PREFIX)
    measured = {side: [0.0] * bits for side in ("p", "n")}
    sub_totals = {side: [0.0] * 2**trim_bits for side in ("p", "n")}
    main_ones = {side: [0.0] * 2**trim_bits for side in ("p", "n")}

    for label, trim, plates in states(bits, trim_bits, code, sub_bits):
        if label.startswith("bit"):
            (k,) = plates
            measured["p"][k] = transfer(found, label, "vrefp", "xp")
            measured["n"][k] = transfer(found, label, "vrefn", "xn")
            continue
        # the p side holds the sub array on VREFP and the main 1 Cu on VREFN, the n side the reverse
        sub_totals["p"][trim] = transfer(found, label, "vrefp", "xp")
        main_ones["p"][trim] = transfer(found, label, "vrefn", "xp")
        sub_totals["n"][trim] = transfer(found, label, "vrefn", "xn")
        main_ones["n"][trim] = transfer(found, label, "vrefp", "xn")

    sides = {}
    for side in ("p", "n"):
        sub_totals[side][code] = sum(measured[side][:sub_bits])
        main_ones[side][code] = measured[side][sub_bits]
        sides[side] = scaled(measured[side], sub_totals[side], main_ones[side], sub_bits)
    return Weights(p=sides["p"], n=sides["n"], code=code, sub_bits=sub_bits)


def measure(header, netlist, cell, folder, vdd, code=3, sub_bits=SUB_BITS):
    """Both sides' weights at every trim code, from one ngspice run of the cell at the given header."""
    ports = spice.subckt_ports(netlist, cell)
    bits, trim_bits = controls(ports, cell, sub_bits)
    if not 0 <= code < 2**trim_bits:
        raise ValueError(f"trim code {code} is outside 0 to {2**trim_bits - 1}")
    output = spice.run(deck(header, netlist, cell, ports, vdd, code, sub_bits), folder, "weights")
    return parse(output, bits, trim_bits, code, sub_bits)


# NETWORK SOLVE
# A switch whose channel conductance in a state is above G_ON joins its two nodes, one below G_OFF leaves them
# apart, and one between the bounds that would join a floating net fails the run. On the extracted DAC the least
# conducting device read 5.7e-6 S (ss 2.97 V 0 degC) and the most open one 2.2e-9 S (ff 3.63 V 85 degC).
SOLVERS = {"klu": spice.SOLVER, "default": "* ngspice's default solver"}
G_ON = 1e-6  # S
G_OFF = 1e-7  # S
DEVICE_FREQUENCY = 1e6  # Hz, for each device's capacitance matrix
SOURCES = ("vdd", "vss", "vrefp", "vrefn", "vcm", "smp")
WALK_TIE_OHMS = 1e9
WALK_ITERATIONS = 400
WALK_GMIN = 1e-10  # S
BIAS_DIGITS = 4  # V, devices of equal bias to this many digits share one capacitance matrix


@dataclass(frozen=True)
class State:
    label: str
    trim: int
    plates: dict  # bit -> d for every bit switched to a reference


def walk_states(bits, trim_bits, code, sub_bits=SUB_BITS):
    """The rest state of every trim code, each bit alone at the measured code, and the states of the AC run."""
    result = [State(f"rest{t}", t, {}) for t in range(2**trim_bits)]
    result += [State(label, trim, plates) for label, trim, plates in states(bits, trim_bits, code, sub_bits)]
    return result


def _levels(state, bits, trim_bits, vdd):
    levels = {f"trim_{k}": (state.trim >> k & 1) * vdd for k in range(trim_bits)}
    for k in range(bits):
        levels[f"en_{k}"] = vdd * (k in state.plates)
        levels[f"d_{k}"] = vdd * state.plates.get(k, 0)
    return levels


def dc_nets(flat, base):
    """{group root: deck node} of the walk's netlist: a port keeps its name, every other net is numbered."""
    names = {}
    for port in flat.ports:
        root = base.find(port)
        if root in names:
            raise spice.SpiceError(f"ports {names[root]} and {port} are one net")
        names[root] = port
    for node in sorted(base.parent):
        root = base.find(node)
        if root not in names:
            names[root] = "0" if root == "0" else f"n{len(names)}"
    return names


def walk_deck(header, flat, base, vdd, walk, bits, trim_bits, solver=spice.SOLVER):
    """One dc sweep of a state index through every state of the walk, each control a pwl of that index, so
    every state starts from the solution of the one before. The deck holds the devices alone, each net one node:
    at DC the wiring carries no current and the capacitors none either, and on the RC netlist, whole or with its
    supplies merged, the operating point with the controls as functions of the index did not converge."""
    names = dc_nets(flat, base)
    # Newton gets 400 iterations a state before ngspice falls back to gmin stepping, and the junctions' gmin is
    # 100 pS, which a device's channel conductance does not include (see the ties below).
    lines = [f"weights: dc walk through {len(walk)} states", f".include {Path(header).resolve()}", solver,
             f".options itl2={WALK_ITERATIONS} gmin={WALK_GMIN:g}"]
    for index, device in enumerate(flat.mos):
        nodes = " ".join(names[base.find(node)] for node in device.nodes)
        lines.append(f"x{index} {nodes} {device.model} " + " ".join(f"{key}={value}" for key, value in device.params))
    lines += [f"v_vdd vdd 0 dc {vdd:g}", f"v_vrefp vrefp 0 dc {vdd:g}", "v_vrefn vrefn 0 dc 0",
              f"v_vcm vcm 0 dc {vdd / 2:g}", "v_vss vss 0 dc 0", "v_smp smp 0 dc 0", "v_state state 0 dc 0"]
    table = [_levels(state, bits, trim_bits, vdd) for state in walk]

    # Every net that no source drives gets 1 Gohm to VCM. A net that floats (X, Y, the middle of an open stack)
    # then sits at VCM instead of wherever gmin puts it, and Newton no longer wanders on it. Without the ties the
    # walk took 4,229 iterations at tt and 32,826 at ff 3.63 V 85 degC, where seven states fell back to gmin
    # stepping; with them and 400 iterations a state it took 544 and 2,210, and none fell back. At ss 2.97 V 85 degC
    # it still took 7,205, and 1,116 with the larger gmin. A conducting device (5.7e-6 S at least) moves a driven
    # net by under 0.2 mV through its tie.
    driven = {"0", *SOURCES, *table[0]}
    lines += [f"r_tie{index} {name} vcm {WALK_TIE_OHMS:g}"
              for index, name in enumerate(sorted(set(names.values()) - driven))]
    for name in table[0]:
        points = []
        for index, levels in enumerate(table):
            points += [f"{index - 0.3:g}", f"{levels[name]:g}", f"{index + 0.3:g}", f"{levels[name]:g}"]
        lines.append(f"b_{name} {name} 0 v = pwl(v(state), {', '.join(points)})")
    vectors = [f"@m.x{index}.m{device.model}[gds]" for index, device in enumerate(flat.mos)]
    lines += [".control", "save all"]
    lines += ["save " + " ".join(vectors[start:start + 20]) for start in range(0, len(vectors), 20)]
    lines += [f"dc v_state 0 {len(walk) - 1} 1", "set filetype=ascii", "write walk.raw", "rusage everything",
              ".endc", ".end", ""]
    return "\n".join(lines), names


def device_deck(header, cases, mim_sizes):
    """Every distinct device and bias, four times over: each copy has one terminal driven by 1 V of AC, so one
    AC point gives the whole capacitance matrix of every case. Each MIM size is driven alone."""
    lines = ["weights: capacitance matrices of the MIMs and of the devices on floating nodes",
             f".include {Path(header).resolve()}"]
    for index, (model, params, bias) in enumerate(cases):
        for driven in range(len(network.TERMINALS)):
            nodes = [f"n{index}_{driven}_{terminal}" for terminal in network.TERMINALS]
            lines.append(f"xc{index}_{driven} {' '.join(nodes)} {model} "
                         + " ".join(f"{key}={value}" for key, value in params))
            for terminal, (node, level) in enumerate(zip(nodes, bias)):
                lines.append(f"v{index}_{driven}_{network.TERMINALS[terminal]} {node} 0 dc {level:g} "
                             f"ac {1 if terminal == driven else 0}")
    for index, (model, params) in enumerate(mim_sizes):
        lines += [f"xm{index} m{index} 0 {model} " + " ".join(f"{key}={value}" for key, value in params),
                  f"vm{index} m{index} 0 dc 0 ac 1"]
    lines += [".control", f"ac lin 1 {DEVICE_FREQUENCY:g} {DEVICE_FREQUENCY:g}", "set filetype=ascii",
              "write devices.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def device_matrices(waves, cases):
    """C[i][j] of each case: the charge into terminal i per volt on terminal j, from the AC currents."""
    omega = 2 * math.pi * DEVICE_FREQUENCY
    result = []
    for index in range(len(cases)):
        matrix = np.zeros((4, 4))
        for driven in range(4):
            for terminal, name in enumerate(network.TERMINALS):
                vector = f"i(v{index}_{driven}_{name})"
                if vector not in waves:
                    raise spice.SpiceError(f"the device run saved no {vector}")
                matrix[terminal, driven] = -waves[vector][0].imag / omega
        result.append(matrix)
    return result


def mim_values(waves, mim_sizes):
    omega = 2 * math.pi * DEVICE_FREQUENCY
    values = []
    for index, (model, params) in enumerate(mim_sizes):
        vector = f"i(vm{index})"
        if vector not in waves:
            raise spice.SpiceError(f"the device run saved no {vector}")
        value = -waves[vector][0].imag / omega
        if not value > 0:
            raise spice.SpiceError(f"the model gives the MIM {' '.join('='.join(pair) for pair in params)} a "
                                   f"capacitance of {value:g} F")
        values.append(value)
    return values


@dataclass
class Network:
    """Everything the solve needs from one run: the flat netlist, the walk's states and what each state joined,
    the MIM capacitances and each device's capacitance matrix by trim code."""

    flat: network.Flat
    walk: list
    groups: list  # network.Groups of each state
    fixed: list  # fixed roots of each state
    mims: np.ndarray  # F, in the order of flat.mims
    devices: dict  # trim code -> [(device, 4x4 matrix)]
    voltages: dict  # state label -> {node: V}
    seconds: dict


def _state_groups(flat, base, conductances, state):
    groups = base.copy()
    undecided = []
    for device, conductance in zip(flat.mos, conductances):
        if conductance >= G_ON:
            groups.join(device.nodes[0], device.nodes[2])
        elif conductance > G_OFF:
            undecided.append((device, conductance))
    sources = {"0", *SOURCES} | {port for port in flat.ports if re.fullmatch(r"(en|d|trim)_\d+", port)}
    fixed = {groups.find(node) for node in sources if node in groups.parent}
    for device, conductance in undecided:
        ends = {groups.find(device.nodes[0]), groups.find(device.nodes[2])}
        if len(ends) > 1 and not ends <= fixed:
            raise spice.SpiceError(f"state {state.label}: {device.path} conducts {conductance:.3g} S, neither on "
                                   f"nor off")
    return groups, fixed


def read_network(header, netlist, cell, folder, vdd, code=3, sub_bits=SUB_BITS, solver=spice.SOLVER):
    """The walk and the device run of one point."""
    import time

    folder = Path(folder)
    started = time.monotonic()
    flat = network.flatten(netlist, cell)
    bits, trim_bits = controls(flat.ports, cell, sub_bits)
    walk = walk_states(bits, trim_bits, code, sub_bits)
    base = network.wired(flat)
    text, names = walk_deck(header, flat, base, vdd, walk, bits, trim_bits, solver)
    spice.run(text, folder, "walk")
    walked = time.monotonic()
    waves = spice.read_raw(folder / "walk.raw", "walk")
    if "v(v-sweep)" not in waves or len(waves["v(v-sweep)"]) != len(walk):
        raise spice.SpiceError(f"the walk holds no sweep of {len(walk)} states")
    conductances = []
    for index, device in enumerate(flat.mos):
        vector = f"@m.x{index}.m{device.model}[gds]"
        if vector not in waves:
            raise spice.SpiceError(f"the walk saved no conductance of {device.path}")
        conductances.append(waves[vector])
    level = {}
    for root, name in names.items():
        if name == "0":
            level[root] = np.zeros(len(walk))
        elif f"v({name})" in waves:
            level[root] = waves[f"v({name})"]
        else:
            raise spice.SpiceError(f"the walk saved no v({name})")
    voltages = {state.label: {node: float(level[base.find(node)][point]) for node in base.parent}
                for point, state in enumerate(walk)}
    groups, fixed = [], []
    for point, state in enumerate(walk):
        joined, roots = _state_groups(flat, base, [values[point] for values in conductances], state)
        groups.append(joined)
        fixed.append(roots)

    # Devices on floating nets at each trim code's rest state. They see VCM on a floating net, where the reset
    # leaves X, Y and every net joined to them, since the walk's level there is only what its tie and the leakage
    # give, and the walk's levels on every other net.
    cases, index, placed = [], {}, {}
    for point, state in enumerate(walk):
        if not state.label.startswith("rest"):
            continue
        joined, roots = groups[point], fixed[point]
        placed[state.trim] = []
        for device in flat.mos:
            if all(joined.find(node) in roots for node in device.nodes):
                continue
            bias = tuple(round(vdd / 2 if joined.find(node) not in roots else voltages[state.label][node],
                               BIAS_DIGITS) for node in device.nodes)
            key = (device.model, device.params, bias)
            if key not in index:
                index[key] = len(cases)
                cases.append(key)
            placed[state.trim].append((device, index[key]))
    sizes = sorted({(device.model, tuple((key, value) for key, value in device.params if key in ("w", "l")))
                    for device in flat.mims})
    spice.run(device_deck(header, cases, sizes), folder, "devices")
    waves = spice.read_raw(folder / "devices.raw", "device run")
    matrices = device_matrices(waves, cases)
    by_size = dict(zip(sizes, mim_values(waves, sizes)))
    mims = [by_size[device.model, tuple((key, value) for key, value in device.params if key in ("w", "l"))]
            for device in flat.mims]
    devices = {trim: [(device, matrices[case]) for device, case in entries] for trim, entries in placed.items()}
    seconds = {"walk": walked - started, "devices": time.monotonic() - walked}
    return Network(flat, walk, groups, fixed, np.array(mims), devices, voltages, seconds)


def stamps(net, trim, mims=None):
    """Entries of the nodal capacitance matrix at a trim code: wiring, MIMs (the run's, or those given) and the
    devices on floating nodes."""
    values = net.mims if mims is None else mims
    entries = []
    for a, b, value in net.flat.capacitors:
        entries += network.two_terminal(a, b, value)
    for device, value in zip(net.flat.mims, values):
        entries += network.two_terminal(*device.nodes, value)
    for device, matrix in net.devices[trim]:
        for i, a in enumerate(device.nodes):
            for j, b in enumerate(device.nodes):
                if matrix[i, j]:
                    entries.append((a, b, matrix[i, j]))
    return entries


def _members(groups, root):
    return {node for node in groups.parent if groups.find(node) == root}


def solve_network(net, code=3, sub_bits=SUB_BITS, mims=None):
    """(Weights at every trim code, the AC run's transfers by (state, reference, top), details)."""
    bits = len([port for port in net.flat.ports if re.fullmatch(r"en_\d+", port)])
    by_label = {state.label: point for point, state in enumerate(net.walk)}
    solves = {}
    for state in net.walk:
        if state.label.startswith("rest"):
            point = by_label[state.label]
            solves[state.trim] = network.solve(net.groups[point], net.fixed[point], stamps(net, state.trim, mims))
    details = {"x_y": {}}
    tops = {}
    for trim, result in solves.items():
        point = by_label[f"rest{trim}"]
        groups = net.groups[point]
        for top in TOPS:
            root = groups.find(top)
            if root not in result.floating:
                raise spice.SpiceError(f"trim code {trim}: {top} is tied to a source")
            tops[trim, top] = root

    def onto(trim, nodes, top):
        return solves[trim].from_nodes(nodes, tops[trim, top])

    # A bit or code state must leave the floating nets of the MIMs as its trim code's rest state has them, since
    # the devices on them were read there.
    terminals = sorted({node for device in net.flat.mims for node in device.nodes})

    def floating_mims(point):
        groups, fixed = net.groups[point], net.fixed[point]
        found = {}
        for node in terminals:
            root = groups.find(node)
            if root not in fixed:
                found.setdefault(root, set()).add(node)
        return sorted(sorted(nodes) for nodes in found.values())

    for state in net.walk:
        rest = f"rest{state.trim}"
        if state.label != rest and floating_mims(by_label[state.label]) != floating_mims(by_label[rest]):
            raise spice.SpiceError(f"state {state.label} joins the MIMs' floating nets otherwise than {rest}")

    # each bit's plates: the nodes that join VREFP or VREFN when the bit alone is switched at the measured code
    rest = by_label[f"rest{code}"]
    plates = {}
    for k in range(bits):
        point = by_label[f"bit{k}"]
        for reference, side in (("vrefp", "p"), ("vrefn", "n")):
            before = _members(net.groups[rest], net.groups[rest].find(reference))
            after = _members(net.groups[point], net.groups[point].find(reference))
            plates[side, k] = after - before
            if not plates[side, k]:
                raise spice.SpiceError(f"bit {k} puts no node on {reference}")
    codes = len(solves)
    p, n = [], []
    for trim in range(codes):
        p.append(tuple(onto(trim, plates["p", k], "xp") - onto(trim, plates["n", k], "xp") for k in range(bits)))
        n.append(tuple(onto(trim, plates["n", k], "xn") - onto(trim, plates["p", k], "xn") for k in range(bits)))

    # what the AC run reads: each reference's whole component onto each top
    transfers = {}
    for label, trim, _ in states(bits, int(math.log2(codes)), code, sub_bits):
        point = by_label[label]
        groups = net.groups[point]
        for reference in REFERENCES:
            members = _members(groups, groups.find(reference))
            for top in TOPS:
                transfers[label, reference, top] = onto(trim, members, top)

    # the MIM coupling from X to Y at each trim code
    y_roots = {}
    for trim in range(codes):
        groups = net.groups[by_label[f"rest{trim}"]]
        for top, side in (("xp", "p"), ("xn", "n")):
            x_root = groups.find(top)
            shared = {}
            for device, value in zip(net.flat.mims, net.mims if mims is None else mims):
                roots = {groups.find(node) for node in device.nodes}
                if x_root in roots and len(roots) == 2:
                    (root,) = roots - {x_root}
                    shared[root] = shared.get(root, 0.0) + value
            floating = [root for root in shared if root in solves[trim].floating]
            if floating:
                y_root = max(floating, key=lambda root: shared[root])
                details["x_y"][trim, side] = shared[y_root]
                if trim == code:
                    y_roots[side] = y_root
    details["sub_bits"] = _sub_split(net.flat.mims, net.groups[rest], plates, y_roots, bits)
    weights = Weights(p=tuple(p), n=tuple(n), code=code, sub_bits=sub_bits)
    return weights, transfers, details


def _sub_split(mims, groups, plates, y_roots, bits):
    """The number of sub bits as the netlist draws them: the bits whose plates share a MIM with Y, which must be
    the lowest bits and the same on both sides."""
    found = {}
    for side in ("p", "n"):
        if side not in y_roots:
            raise spice.SpiceError(f"no floating net shares a MIM with x{side}, so the DAC has no Y")
        found[side] = [k for k in range(bits)
                       if any(groups.find(node) == y_roots[side] for device in mims if set(device.nodes) & plates[side, k]
                              for node in device.nodes)]
    if found["p"] != found["n"] or found["p"] != list(range(len(found["p"]))) or not 0 < len(found["p"]) < bits:
        raise spice.SpiceError(f"the bits on Y are {found['p']} on the p side and {found['n']} on the n side, "
                               f"not the lowest bits of both")
    return len(found["p"])


def network_weights(header, netlist, cell, folder, vdd, code=3, sub_bits=SUB_BITS, solver=spice.SOLVER):
    net = read_network(header, netlist, cell, folder, vdd, code, sub_bits, solver)
    weights, transfers, details = solve_network(net, code, sub_bits)
    write_transfers(transfers, Path(folder) / TRANSFERS)
    return weights, transfers, details, net


TRANSFERS = "transfers.txt"
CACHE = Path("build/weights/cache")


def cached_network(header_text, netlist, cell, folder, vdd, code=3, cache=None, sub_bits=SUB_BITS):
    """The network of one netlist at one header, read once and kept under the cache folder (CACHE, relative to
    the working folder, unless given), keyed by the netlist's and the header's hash. Runs side by side wait for
    the first on a lock, so mismatch samples read it once."""
    import fcntl
    import hashlib
    import pickle

    key = hashlib.sha256()
    # the solve's own source is in the key, so a changed reader never takes an old network
    code_files = (Path(__file__), Path(network.__file__))
    for part in (Path(netlist).read_bytes(), header_text.encode(), f"{cell} {vdd!r} {code} {sub_bits}".encode(),
                 *(path.read_bytes() for path in code_files)):
        key.update(part)
    digest = key.hexdigest()[:24]
    cache = Path(CACHE if cache is None else cache)
    cache.mkdir(parents=True, exist_ok=True)
    path = cache / f"{digest}.pickle"
    with open(cache / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            try:
                return pickle.loads(path.read_bytes())
            except (pickle.UnpicklingError, EOFError, AttributeError, ImportError, ValueError) as error:
                raise spice.SpiceError(f"the cached network {path} cannot be read: {error}") from None
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(header_text)
        net = read_network(header, netlist, cell, folder, vdd, code, sub_bits)
        temporary = path.with_suffix(".part")
        temporary.write_bytes(pickle.dumps(net))
        temporary.replace(path)
    return net


def drawn_weights(net, seed, code=3, sub_bits=SUB_BITS):
    """Weights of one mismatch sample: every MIM of the network redrawn in numpy with the seed."""
    from crumbcap.analysis import mimdraw

    sizes = [(device.size("w"), device.size("l")) for device in net.flat.mims]
    mims = mimdraw.draw(net.mims, [w for w, _ in sizes], [l for _, l in sizes], seed)
    return solve_network(net, code, sub_bits, mims=mims)


def write_transfers(transfers, path):
    lines = [f"{PREFIX} {label}_{reference}_{top} = {value:.12e}"
             for (label, reference, top), value in sorted(transfers.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_transfers(path):
    """{(state, reference, top): transfer} as write_transfers wrote them."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"transfer file {path} not found")
    result = {}
    for name, value in spice.values(path.read_text(), PREFIX).items():
        match = re.fullmatch(r"(\w+?)_(vrefp|vrefn)_(xp|xn)", name)
        if not match:
            raise spice.SpiceError(f"{path}: {name} names no state, reference and top")
        result[match.groups()] = value
    if not result:
        raise spice.SpiceError(f"transfer file {path} holds no transfer")
    return result


# AGREEMENT WITH THE AC RUN
AGREEMENT_LIMIT = 2e-5  # of the total


def agreement(network_transfers, ac_transfers, total):
    """(largest |difference| over the total, its key) of two transfer tables with the same keys."""
    missing = set(network_transfers) ^ set(ac_transfers)
    if missing:
        raise spice.SpiceError(f"the tables differ in {sorted(missing)[0]}")
    if not total > 0:
        raise spice.SpiceError(f"the total {total} is not positive")
    worst = (-1.0, None)
    for key in sorted(network_transfers):
        difference = abs(network_transfers[key] - ac_transfers[key]) / total
        if not math.isfinite(difference):
            raise spice.SpiceError(f"transfer {key} is not finite")
        if difference > worst[0]:
            worst = (difference, key)
    return worst


def agrees(network_transfers, ac_transfers, total):
    """(True when every transfer agrees within AGREEMENT_LIMIT of the total, the largest difference, its key)."""
    difference, key = agreement(network_transfers, ac_transfers, total)
    return difference <= AGREEMENT_LIMIT, difference, key


# FIGURES
def differential(weights, code):
    """W_k at a trim code, bit 0 first."""
    return [(p + n) / 2 for p, n in zip(weights.p[code], weights.n[code])]


def lsb(weights, code):
    return sum(differential(weights, code)) / (2**weights.bits - 1)


def step_errors(weights):
    """Sub-DAC step error at every trim code in LSB (bridge.step_error). A heavier bridge makes it more negative."""
    return {code: bridge.step_error(differential(weights, code)[::-1], weights.sub_bits) for code in range(weights.codes)}


best_code = bridge.best_code


def trim_step(errors):
    """Mean move of the step error per trim code, in LSB."""
    last = max(errors)
    return (errors[0] - errors[last]) / last


def report(weights):
    lines = []
    for k in reversed(range(weights.bits)):
        lines += [f"w_p_{k} = {weights.p[weights.code][k]:.6g}", f"w_n_{k} = {weights.n[weights.code][k]:.6g}"]
    unit = lsb(weights, weights.code)
    for k, weight in reversed(list(enumerate(differential(weights, weights.code)))):
        lines.append(f"weight_{k}_lsb = {weight / unit:.4f}")
    errors = step_errors(weights)
    lines += [f"subfs_err_c{code}_lsb = {error:.4f}" for code, error in errors.items()]
    best = best_code(errors)
    lines += [
        f"trim_code = {best}",
        f"subfs_err_lsb = {errors[best]:.4f}",
        f"trim_step_lsb = {trim_step(errors):.4f}",
        f"gain = {lsb(weights, best) * (2**weights.bits - 1):.6f}",
    ]
    return lines


# COMMAND LINE
def _positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def network_report(weights, details):
    lines = report(weights)
    for (trim, side), value in sorted(details["x_y"].items()):
        lines.append(f"x_y_{side}_c{trim}_ff = {value * 1e15:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weights")
    parser.add_argument("--netlist", default="cells/dac.spice")
    parser.add_argument("--cell", default="dac")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--temp", type=_finite, default=27.0)
    parser.add_argument("--vdd", type=_positive, default=3.3)
    parser.add_argument("--code", type=int, default=3, help="trim code at which every bit is switched alone")
    parser.add_argument("--method", choices=("network", "ac", "both"), default="network",
                        help="network: the capacitor network solved for every state (default); ac: the AC "
                             "transfer of 16 states, its cross-check; both: the two and their agreement")
    parser.add_argument("--seed", type=int, help="a mismatch sample: the MIMs of the tt network drawn in numpy "
                                                 "with this seed (under signoff, $SIGNOFF_SEED)")
    parser.add_argument("--solver", choices=sorted(SOLVERS), default="klu",
                        help="the walk's sparse solver; default is ngspice's own, for comparison runs")
    parser.add_argument("--folder", help="run folder (default build/weights/CORNER_TEMPC_VDDV)")
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return stop.code

    # One of the two alone is refused, because the run would otherwise measure the schematic in place of the
    # bench's netlist.
    bench = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name in os.environ]
    if len(bench) == 1:
        print(f"weights: {bench[0]} is set without its partner", file=sys.stderr)
        return 2
    vdd, netlist = args.vdd, args.netlist
    if bench:
        netlist = os.environ["SIGNOFF_NETLIST"]
        try:
            vdd = _positive(os.environ.get("SIGNOFF_VDD", str(args.vdd)))
        except (ValueError, argparse.ArgumentTypeError):
            print(f"weights: SIGNOFF_VDD {os.environ['SIGNOFF_VDD']} is not a positive number", file=sys.stderr)
            return 2
        folder = Path(os.environ.get("SIGNOFF_DIR", args.folder or "."))
    else:
        folder = Path(args.folder or f"build/weights/{args.corner}_{args.temp:g}C_{vdd:g}V")

    seed = args.seed
    if bench and os.environ.get("SIGNOFF_SEED"):
        try:
            seed = int(os.environ["SIGNOFF_SEED"])
        except ValueError:
            print(f"weights: SIGNOFF_SEED {os.environ['SIGNOFF_SEED']} is not an integer", file=sys.stderr)
            return 2
    if seed is not None and (seed < 0 or args.method != "network"):
        print("weights: a sample takes a seed of 0 or more and the network method", file=sys.stderr)
        return 2
    if seed is not None and not bench and args.corner != "tt":
        print(f"weights: a sample is drawn on the tt network, not at {args.corner}", file=sys.stderr)
        return 2

    try:
        ports = spice.subckt_ports(netlist, args.cell)
        _, trim_bits = controls(ports, args.cell)
        if not 0 <= args.code < 2**trim_bits:
            print(f"weights: trim code {args.code} is outside 0 to {2**trim_bits - 1}", file=sys.stderr)
            return 2
        if seed is not None:
            # A sample is the tt network without the switches' mismatch, its MIMs drawn here, so every sample of
            # one netlist shares one walk.
            temp = float(os.environ.get("SIGNOFF_TEMP", args.temp)) if bench else args.temp
            net = cached_network(spice.header("tt", temp, vdd), netlist, args.cell, folder, vdd, args.code)
            weights, _, details = drawn_weights(net, seed, args.code)
            print("\n".join([f"seed = {seed}", *network_report(weights, details)]))
            return 0
        if bench:
            header = os.environ["SIGNOFF_HEADER"]
        else:
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(spice.header(args.corner, args.temp, vdd))
        if not Path(header).is_file():
            raise spice.SpiceError(f"header {header} not found")
        lines = []
        if args.method in ("network", "both"):
            weights, transfers, details, net = network_weights(header, netlist, args.cell, folder, vdd, args.code,
                                                               solver=SOLVERS[args.solver])
            lines += network_report(weights, details)
            lines += [f"seconds_{name} = {value:.1f}" for name, value in net.seconds.items()]
        if args.method in ("ac", "both"):
            measured = measure(header, netlist, args.cell, folder, vdd, args.code)
            if args.method == "ac":
                lines += report(measured)
            else:
                bits = len(measured.p[0])
                ac = ac_transfers((folder / "weights.out").read_text(), bits, trim_bits, args.code)
                ok, difference, key = agrees(transfers, ac, sum(weights.p[args.code]))
                lines += [f"agreement = {difference:.3e}", f"agreement_worst = {'_'.join(key)}",
                          f"agreement_ok = {int(ok)}"]
    except (spice.SpiceError, KitError, ValueError, OSError) as error:
        print(f"weights: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    # Run through the imported module, so that the network cache pickles crumbcap.analysis.weights's classes,
    # which every other reader can load, and not __main__'s.
    from crumbcap.analysis import weights

    sys.exit(weights.main())
