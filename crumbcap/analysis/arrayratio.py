import argparse
import math
import os
import sys
from pathlib import Path

from crumbcap.analysis import overlap, spice, trimshift
from crumbcap.dac.array import SIDE_GROUPS
from crumbcap.dac.sizing import TRIM_SIDE_UM, UNIT_SIDE_UM

FREQUENCY = 1e6
PREFIX = "RESULT"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def top_nets(groups):
    seen = []
    for group in groups:
        if group.top not in seen:
            seen.append(group.top)
    return seen


def references(groups, extra=None):
    """MIMs simulated alone from the kit's model, by name: each joined group's, and those of extra (name: side)."""
    table = {group.name: group.side_um for group in groups if group.bottom}
    table.update(extra or {})
    return table


def deck(header, netlist, cell, ports, groups, alone=None):
    """One AC run for each switched group, reading the current into every top net; one run that drives the second
    top net and reads the first and itself; and one for each MIM of alone (name: side) on its own, so the coupling
    outside a joined group's MIM is known and every kind has its model value at this corner."""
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

    alone = references(groups) if alone is None else alone
    for name, side in alone.items():
        lines.append(f"xref_{name} ref_{name}_a ref_{name}_b {MIM_MODEL} w={side} l={side}")
        lines.append(f"v_ref_{name}_a ref_{name}_a 0 dc 0 ac 0")
        lines.append(f"v_ref_{name}_b ref_{name}_b 0 dc 0")

    lines += [".control", "set noaskquit"]

    def current(source):
        return f"imag(i(v_{source}))"

    def drive(driven, reads):
        """reads: (name, expression of the currents); the driven source carries what it delivers negated."""
        lines.append(f"alter @v_{driven}[acmag] = 1")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for name, expression in reads:
            lines.append(f"let c = ({expression}) / (2 * pi * {FREQUENCY:g}) * 1e15")
            lines.append(f'echo "{PREFIX} {name} = $&c"')
        lines.append(f"alter @v_{driven}[acmag] = 0")

    for group in switched:
        drive(group.name, [(f"c_{group.name}_{top}_ff", current(top)) for top in tops])
    if len(tops) == 2:
        # echo keeps six digits, so the parasitic is taken apart in ngspice and not from the printed totals
        besides = [tops[0]] + [g.name for g in switched if g.top == tops[1]]
        drive(tops[1], [
            (f"c_{tops[0]}_{tops[1]}_ff", current(tops[0])),
            (f"c_{tops[1]}_{tops[1]}_ff", f"-{current(tops[1])}"),
            (f"cp_{tops[1]}_ff", " - ".join([f"-{current(tops[1])}"] + [current(name) for name in besides])),
        ])
    for name in alone:
        drive(f"ref_{name}_a", [(f"c_ref_{name}_ff", current(f"ref_{name}_b"))])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(header, netlist, cell, groups, folder, alone=None):
    """Capacitances in fF: 'c_<group>_<top>' for every switched group and top net, 'c_<top0>_<top1>' between the
    top nets, 'c_<top1>_<top1>' for all that the second top net sees and 'cp_<top1>' for the part of it outside its
    own groups and the first top net, and 'c_ref_<name>' for each MIM alone."""
    alone = references(groups) if alone is None else alone
    ports = spice.subckt_ports(netlist, cell)
    output = spice.run(deck(header, netlist, cell, ports, groups, alone), folder, "arrayratio")
    found = spice.values(output, PREFIX)
    tops = top_nets(groups)
    wanted = [f"c_{g.name}_{top}" for g in groups if not g.bottom for top in tops]
    if len(tops) == 2:
        wanted += [f"c_{tops[0]}_{tops[1]}", f"c_{tops[1]}_{tops[1]}", f"cp_{tops[1]}"]
    wanted += [f"c_ref_{name}" for name in alone]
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


def parasitic(capacitance, groups):
    """All that the second top net sees besides its own groups and the first top net (CpY in the DAC)."""
    tops = top_nets(groups)
    if len(tops) != 2:
        raise ValueError("the array has one top net, so there is no second one to read")
    return capacitance[f"cp_{tops[1]}"]


def unit_excess(capacitance, groups, model_ff):
    """The mean extracted unit of the switched groups against the model's unit, in percent."""
    own_net = own(capacitance, groups)
    units = sum(g.units for g in groups if not g.bottom)
    return (sum(own_net.values()) / units / model_ff - 1) * 100


def layout_overlaps(array_gds, trim_gds, groups, coefficients=None):
    """What Magic counts inside the capm outline of the units (their mean), the joined group and the trim capacitor."""
    coefficients = coefficients or overlap.read_coefficients()
    switched = {g.name for g in groups if not g.bottom}
    joined = [g for g in groups if g.bottom]
    if len(joined) != 1:
        raise overlap.OverlapError("the groups hold no bridge, a group from one top net to the other")
    bridge = joined[0]
    found = overlap.mims(array_gds, coefficients)
    units = overlap.of_kind(found, lambda mim: mim.bottom in switched, "unit on a switched group")
    bridges = overlap.of_kind(
        found, lambda mim: (mim.top, mim.bottom) == (bridge.top, bridge.bottom), f"bridge from {bridge.top} to {bridge.bottom}"
    )
    trims = overlap.mims(trim_gds, coefficients)
    if len(trims) != 1:
        raise overlap.OverlapError(f"{trim_gds} holds {len(trims)} MIMs, not the one trim capacitor")
    return {
        "unit": overlap.mean(mim.inside_ff for mim in units),
        "bridge": overlap.mean(mim.inside_ff for mim in bridges),
        "trim": trims[0].inside_ff,
    }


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
        lines.append(f"c_{tops[1]}_{tops[1]}_ff = {capacitance[f'c_{tops[1]}_{tops[1]}']:.6g}")
        lines.append(f"cp_{tops[1]}_ff = {parasitic(capacitance, groups):.5f}")
    return lines


def shift_report(capacitance, groups, overlaps):
    """The unit's excess and the trim-code shift at this corner, from the MIMs simulated alone."""
    joined = next(g for g in groups if g.bottom)
    models = {"unit": capacitance["c_ref_unit"], "bridge": capacitance[f"c_ref_{joined.name}"], "trim": capacitance["c_ref_trim"]}
    lines = [f"c_ref_{kind}_ff = {value:.6g}" for kind, value in models.items() if kind != "bridge"]
    lines.append(f"unit_excess_pct = {unit_excess(capacitance, groups, models['unit']):.4f}")
    lines += trimshift.report(overlaps, models, parasitic(capacitance, groups), xy_coupling(capacitance, groups))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arrayratio")
    parser.add_argument("cell", nargs="?", default="unitarray")
    parser.add_argument("--gds", help="layout of the cell (default build/gds/CELL.gds)")
    parser.add_argument("--trim", default="build/gds/mim_trim.gds", help="layout of one trim capacitor")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    unset = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if unset:
        print(f"arrayratio: {' and '.join(unset)} not set", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    alone = references(SIDE_GROUPS, {"unit": UNIT_SIDE_UM, "trim": TRIM_SIDE_UM})
    try:
        overlaps = layout_overlaps(args.gds or f"build/gds/{args.cell}.gds", args.trim, SIDE_GROUPS)
        capacitance = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], args.cell, SIDE_GROUPS, folder, alone)
        lines = report(capacitance, SIDE_GROUPS) + shift_report(capacitance, SIDE_GROUPS, overlaps)
    except (spice.SpiceError, overlap.OverlapError, ValueError) as error:
        print(f"arrayratio: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
