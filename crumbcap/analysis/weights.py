import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from crumbcap.analysis import spice
from crumbcap.dac import bridge
from crumbcap.dac.array import SUB_BITS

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
    code t. Every bit was measured at trim code `code`, and the other codes are scaled from it."""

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weights")
    parser.add_argument("--netlist", default="cells/dac.spice")
    parser.add_argument("--cell", default="dac")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--temp", type=_finite, default=27.0)
    parser.add_argument("--vdd", type=_positive, default=3.3)
    parser.add_argument("--code", type=int, default=3, help="trim code at which every bit is measured")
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

    try:
        ports = spice.subckt_ports(netlist, args.cell)
        _, trim_bits = controls(ports, args.cell)
        if not 0 <= args.code < 2**trim_bits:
            print(f"weights: trim code {args.code} is outside 0 to {2**trim_bits - 1}", file=sys.stderr)
            return 2
        if bench:
            header = os.environ["SIGNOFF_HEADER"]
        else:
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(spice.header(args.corner, args.temp, vdd))
        if not Path(header).is_file():
            raise spice.SpiceError(f"header {header} not found")
        weights = measure(header, netlist, args.cell, folder, vdd, args.code)
        lines = report(weights)
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"weights: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
