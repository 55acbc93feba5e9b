import math
import os
import sys
from pathlib import Path

from crumbcap.analysis import spice
from crumbcap.prims.mim import DAC_SIDE_GROUPS

FREQUENCY = 1e6
PREFIX = "RESULT"


def deck(header, netlist, cell, ports, groups):
    missing = [name for name in [g.name for g in groups] + sorted({g.top for g in groups}) + ["vss"] if name not in ports]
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
    lines += [".control", "set noaskquit"]
    for group in groups:
        lines.append(f"alter @v_{group.name}[acmag] = 1")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        lines.append(f"let c = imag(i(v_{group.top})) / (2 * pi * {FREQUENCY:g}) * 1e15")
        lines.append(f'echo "{PREFIX} c_{group.name}_ff = $&c"')
        lines.append(f"alter @v_{group.name}[acmag] = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ratio_errors(capacitance, groups):
    """Per-unit capacitance of each binary group against the mean unit of its top net, in percent."""
    errors = {}
    for top in sorted({g.top for g in groups if g.binary}):
        members = [g for g in groups if g.binary and g.top == top]
        total = sum(capacitance[g.name] for g in members)
        units = sum(g.units for g in members)
        if total <= 0:
            raise ValueError(f"top net {top} has no capacitance")
        mean = total / units
        for g in members:
            value = capacitance[g.name]
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"group {g.name} reads {value} fF")
            errors[g.name] = (value / g.units / mean - 1) * 100
    return errors


def worst(errors):
    name = max(errors, key=lambda key: (abs(errors[key]), key))
    return name, errors[name]


def measure(header, netlist, cell, groups, folder):
    ports = spice.subckt_ports(netlist, cell)
    output = spice.run(deck(header, netlist, cell, ports, groups), folder, "arrayratio")
    found = spice.values(output, PREFIX)
    capacitance = {}
    for group in groups:
        key = f"c_{group.name}_ff"
        if key not in found:
            raise spice.SpiceError(f"ngspice printed no {key}")
        capacitance[group.name] = found[key]
    return capacitance


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    cell = argv[0] if argv else "unitarray"
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        capacitance = measure(header, netlist, cell, DAC_SIDE_GROUPS, folder)
        errors = ratio_errors(capacitance, DAC_SIDE_GROUPS)
    except KeyError as error:
        print(f"arrayratio: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (spice.SpiceError, ValueError) as error:
        print(f"arrayratio: {error}", file=sys.stderr)
        return 1
    for name, value in capacitance.items():
        print(f"c_{name}_ff = {value:.6g}")
    for name, value in errors.items():
        print(f"err_{name}_pct = {value:.5f}")
    name, value = worst(errors)
    print(f"ratio_err_pct = {abs(value):.5f}")
    print(f"worst group {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
