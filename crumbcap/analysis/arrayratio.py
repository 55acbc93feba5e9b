import math
import os
import sys
from pathlib import Path

from crumbcap.analysis import spice
from crumbcap.dac.array import SIDE_GROUPS

FREQUENCY = 1e6
PREFIX = "RESULT"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def top_nets(groups):
    seen = []
    for group in groups:
        if group.top not in seen:
            seen.append(group.top)
    return seen


def deck(header, netlist, cell, ports, groups):
    """One AC run for each switched group, reading the current into every top net; one run that drives the second
    top net and reads the first; and one for each joined group's MIM alone, so the coupling outside it is known."""
    tops = top_nets(groups)
    switched = [group for group in groups if not group.bottom]
    missing = [name for name in [g.name for g in switched] + tops + ["vss"] if name not in ports]
    if missing:
        raise spice.SpiceError(f"cell {cell} has no port {', '.join(missing)}")
    lines = [
        f"arrayratio: group capacitances of {cell}",
        f".include {header}",
        f".include {netlist}",
        f"xarray {' '.join(ports)} {cell}",
    ]
    for port in ports:
        if port != "vss":
            lines.append(f"v_{port} {port} 0 dc 0 ac 0")
    lines.append("v_vss vss 0 dc 0")

    # the joined groups' MIMs on their own
    for group in groups:
        if group.bottom:
            side = group.side_um
            for index in range(group.units):
                lines.append(f"xref_{group.name}_{index} ref_{group.name}_a ref_{group.name}_b {MIM_MODEL} w={side} l={side}")
            lines.append(f"v_ref_{group.name}_a ref_{group.name}_a 0 dc 0 ac 0")
            lines.append(f"v_ref_{group.name}_b ref_{group.name}_b 0 dc 0")

    lines += [".control", "set noaskquit"]

    def drive(driven, reads):
        lines.append(f"alter @v_{driven}[acmag] = 1")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for source, name in reads:
            lines.append(f"let c = imag(i(v_{source})) / (2 * pi * {FREQUENCY:g}) * 1e15")
            lines.append(f'echo "{PREFIX} {name} = $&c"')
        lines.append(f"alter @v_{driven}[acmag] = 0")

    for group in switched:
        drive(group.name, [(top, f"c_{group.name}_{top}_ff") for top in tops])
    if len(tops) == 2:
        drive(tops[1], [(tops[0], f"c_{tops[0]}_{tops[1]}_ff")])
    for group in groups:
        if group.bottom:
            drive(f"ref_{group.name}_a", [(f"ref_{group.name}_b", f"c_ref_{group.name}_ff")])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(header, netlist, cell, groups, folder):
    """Capacitances in fF: 'c_<group>_<top>' for every switched group and top net, 'c_<top0>_<top1>' between the
    top nets, and 'c_ref_<group>' for each joined group's MIM alone."""
    ports = spice.subckt_ports(netlist, cell)
    output = spice.run(deck(header, netlist, cell, ports, groups), folder, "arrayratio")
    found = spice.values(output, PREFIX)
    tops = top_nets(groups)
    wanted = [f"c_{g.name}_{top}" for g in groups if not g.bottom for top in tops]
    if len(tops) == 2:
        wanted.append(f"c_{tops[0]}_{tops[1]}")
    wanted += [f"c_ref_{g.name}" for g in groups if g.bottom]
    capacitance = {}
    for name in wanted:
        if f"{name}_ff" not in found:
            raise spice.SpiceError(f"ngspice printed no {name}_ff")
        capacitance[name] = found[f"{name}_ff"]
    return capacitance


def own(capacitance, groups):
    """Each switched group's capacitance onto its own top net."""
    return {g.name: capacitance[f"c_{g.name}_{g.top}"] for g in groups if not g.bottom}


def _binary(groups):
    members = {}
    for group in groups:
        if group.binary:
            members.setdefault(group.top, []).append(group)
    return members


def _per_unit(value, group):
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"group {group.name} reads {value} fF")
    return value / group.units


def ratio_errors(capacitance, groups):
    """Per-unit capacitance of each binary group against the mean unit of its top net, in percent."""
    errors = {}
    for top, members in sorted(_binary(groups).items()):
        total = sum(capacitance[g.name] for g in members)
        units = sum(g.units for g in members)
        if total <= 0:
            raise ValueError(f"top net {top} has no capacitance")
        mean = total / units
        for g in members:
            errors[g.name] = (_per_unit(capacitance[g.name], g) / mean - 1) * 100
    return errors


def carry_errors(capacitance, groups):
    """Per-unit capacitance of each binary group against the mean unit of the other binary groups on its top net,
    times the group's weight in LSB (units times the weight of one unit). Where the group itself is off, this is its
    error at the code that carries into it; where the others are off, it counts them as if they held as many units
    as the group does, so it reads the carry into m16 at 16/15 of its size."""
    errors = {}
    for top, members in sorted(_binary(groups).items()):
        if len(members) < 2:
            raise ValueError(f"top net {top} has one binary group; a carry needs two")
        for g in members:
            others = [h for h in members if h is not g]
            mean = sum(_per_unit(capacitance[h.name], h) * h.units for h in others) / sum(h.units for h in others)
            errors[g.name] = (_per_unit(capacitance[g.name], g) / mean - 1) * g.units * g.weight
    return errors


def cross_couplings(capacitance, groups):
    """Capacitance from each switched group's bottom plate onto the top net it does not belong to."""
    tops = top_nets(groups)
    return {
        g.name: capacitance[f"c_{g.name}_{top}"]
        for g in groups
        if not g.bottom
        for top in tops
        if top != g.top
    }


def xy_coupling(capacitance, groups):
    """Capacitance between the two top nets outside the joined groups' MIMs."""
    tops = top_nets(groups)
    if len(tops) != 2:
        raise ValueError("the array has one top net, so there is no coupling between top nets")
    return capacitance[f"c_{tops[0]}_{tops[1]}"] - sum(capacitance[f"c_ref_{g.name}"] for g in groups if g.bottom)


def worst(errors):
    """(name, value) of the greatest magnitude; a tie goes to the later name."""
    name = max(errors, key=lambda key: (abs(errors[key]), key))
    return name, errors[name]


def greatest(values):
    """(name, value) of the greatest value; a tie goes to the later name."""
    name = max(values, key=lambda key: (values[key], key))
    return name, values[name]


def report(capacitance, groups):
    lines = []
    own_net = own(capacitance, groups)
    for name, value in own_net.items():
        lines.append(f"c_{name}_ff = {value:.6g}")
    errors = ratio_errors(own_net, groups)
    for name, value in errors.items():
        lines.append(f"err_{name}_pct = {value:.5f}")
    name, value = worst(errors)
    lines += [f"ratio_err_pct = {abs(value):.5f}", f"worst group {name}"]

    carries = carry_errors(own_net, groups)
    for name, value in carries.items():
        lines.append(f"carry_{name}_lsb = {value:.5f}")
    name, value = worst(carries)
    lines += [f"carry_err_lsb = {abs(value):.5f}", f"worst carry group {name}"]

    tops = top_nets(groups)
    if len(tops) == 2:
        crosses = cross_couplings(capacitance, groups)
        for name, value in crosses.items():
            lines.append(f"cross_{name}_ff = {value:.5f}")
        name, value = greatest(crosses)
        other = next(top for top in tops if top != next(g.top for g in groups if g.name == name))
        lines += [f"cross_coupling_ff = {value:.5f}", f"worst cross group {name} onto {other}"]
        for group in groups:
            if group.bottom:
                lines.append(f"c_ref_{group.name}_ff = {capacitance[f'c_ref_{group.name}']:.6g}")
        lines.append(f"c_{tops[0]}_{tops[1]}_ff = {capacitance[f'c_{tops[0]}_{tops[1]}']:.6g}")
        lines.append(f"xy_coupling_ff = {xy_coupling(capacitance, groups):.5f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    cell = argv[0] if argv else "unitarray"
    unset = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if unset:
        print(f"arrayratio: {' and '.join(unset)} not set", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        capacitance = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cell, SIDE_GROUPS, folder)
        lines = report(capacitance, SIDE_GROUPS)
    except (spice.SpiceError, ValueError) as error:
        print(f"arrayratio: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
