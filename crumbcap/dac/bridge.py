import math
import random
import sys
from dataclasses import dataclass, replace

from crumbcap.dac import sizing
from crumbcap.dac.array import BRIDGE_SIDE_UM, SUB_BITS
from crumbcap.dac.sizing import KitError, read_matching, read_mim_corner

# REFERENCE VALUES (split-array paper, section 2.1), printed beside ours and never a pass mark
PAPER_WITH_CF = 16 / 15  # Cu, with a unit Cf from Y to VCM
PAPER_WITHOUT_CF = 1.0669  # Cu, without Cf, as the paper gives it

# DESIGN TARGET
TARGET_CODE = 3.5  # Cb0 puts the best code here at nominal
CODE_LIMITS = (1, 6)  # the best code must stay inside these at every point of the study
SIGMAS = 4.0

# ESTIMATES (fF), until the DAC is extracted
# The arrayratio bench on the extracted unit array at tt, with Cb0 of 7.35 um (doc/bridge_study.md): cp_y_ff, and
# xy_coupling_ff less the met4 band over the bridge (c_ov_bridge_ff), which Magic counts and silicon does not.
CPY_ARRAY = 22.497
CXY_ARRAY = 2.476 - 2.142
CPX_ARRAY = 25.57
# Magic's reading of x to t1, t2 and t4 in the cell trimcaps (doc/unit_array.md), taken whole as coupling.
TRIM_COUPLING = (0.114, 0.241, 0.490)
# The trim and reset switches' load on Y, fitted by switch_load to the schematic's weights at tt, 27 degC, 3.3 V:
# a base with every trim node off, and each node's own load while it is on (doc/bridge_study.md).
CPY_SWITCHES = 29.19
TRIM_GROUND = (2.14, 2.14, 2.14)
# Y on its way to the trim and reset switches, an allowance until the layout exists; the study sweeps it.
CPY_ROUTE = 10.0
CPY_ROUTE_RANGE = (0.0, 30.0)
# Series bridge: the two top plates and a reset switch's junction on the middle node, and a unit between the
# mismatch bound and today's.
SERIES_MIDDLE_FF = 1.0
SERIES_UNIT_FF = 30.0
CROSS_COUPLING = 0.142  # fF, s8 onto x, the cross_coupling row of the unit array at tt

BISECTION_STEPS = 200


class BridgeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Network:
    """One side in fF. Groups are listed MSB first. A trim node that is on joins Y, and one that is off sits at
    VCM, which is AC ground here, as are the references and every bottom plate that is not driven."""

    main: tuple  # capacitance of each main group on X
    sub: tuple  # each sub group on Y
    bridge: float  # Cb0 from X to Y
    trim: tuple = ()  # trim groups from X to their nodes, least first (1, 2, 4 Ct)
    trim_coupling: tuple = ()  # each trim node's own coupling to X
    trim_ground: tuple = ()  # each trim node's capacitance to ground, which joins Y while it is on
    cpx: float = 0.0  # X to ground
    cpy: float = 0.0  # Y to ground, besides the sub groups, the bridge and the trim nodes
    cxy: float = 0.0  # X to Y outside the bridge

    @property
    def codes(self):
        return 2 ** len(self.trim)

    @property
    def bits(self):
        return len(self.main) + len(self.sub)

    def on(self, code):
        return [bool(code >> index & 1) for index in range(len(self.trim))]

    def padded(self, values):
        return tuple(values) + (0.0,) * (len(self.trim) - len(values))


def _check(network, code):
    if not network.main or not network.sub:
        raise BridgeError("the network needs a main and a sub array")
    if not 0 <= code < network.codes:
        raise BridgeError(f"trim code {code} is outside 0 to {network.codes - 1}")
    values = [*network.main, *network.sub, network.bridge, *network.trim, *network.trim_coupling, *network.trim_ground,
              network.cpx, network.cpy, network.cxy]
    if any(not math.isfinite(value) or value < 0 for value in values):
        raise BridgeError("every capacitance must be finite and not negative")
    if len(network.trim_coupling) > len(network.trim) or len(network.trim_ground) > len(network.trim):
        raise BridgeError("more trim couplings than trim groups")


# ----------------------------------------------------------------------------
# NODE EQUATIONS


def branches(network, code):
    """Every capacitor as (node, node, fF). Nodes: x, y, ground, and bit<k> for the bottom plate of bit k."""
    _check(network, code)
    result = []
    bit = network.bits - 1
    for value in network.main:
        result.append(("x", f"bit{bit}", value))
        bit -= 1
    for value in network.sub:
        result.append(("y", f"bit{bit}", value))
        bit -= 1
    result.append(("x", "y", network.bridge))
    result.append(("x", "y", network.cxy))
    result.append(("x", "ground", network.cpx))
    result.append(("y", "ground", network.cpy))
    couplings = network.padded(network.trim_coupling)
    grounds = network.padded(network.trim_ground)
    for value, coupling, ground, on in zip(network.trim, couplings, grounds, network.on(code)):
        node = "y" if on else "ground"
        result.append(("x", node, value + coupling))
        result.append((node, "ground", ground))
    return result


def node_voltages(network, code, driven):
    """X and Y when the bottom plate of bit `driven` steps by 1 V and X and Y float. Charge is conserved on each:
    the sum over its capacitors of C (v_node - v_other) is zero."""
    matrix = {("x", "x"): 0.0, ("x", "y"): 0.0, ("y", "x"): 0.0, ("y", "y"): 0.0}
    drive = {"x": 0.0, "y": 0.0}
    source = f"bit{driven}"
    for first, second, value in branches(network, code):
        for node, other in ((first, second), (second, first)):
            if node not in drive or node == other:
                continue
            matrix[(node, node)] += value
            if other in drive:
                matrix[(node, other)] -= value
            elif other == source:
                drive[node] += value
    determinant = matrix[("x", "x")] * matrix[("y", "y")] - matrix[("x", "y")] * matrix[("y", "x")]
    if determinant <= 0:
        raise BridgeError("X and Y have no capacitance to solve for")
    x = (drive["x"] * matrix[("y", "y")] - matrix[("x", "y")] * drive["y"]) / determinant
    y = (matrix[("x", "x")] * drive["y"] - matrix[("y", "x")] * drive["x"]) / determinant
    return x, y


def weights(network, code):
    """Transfer onto X of each bit's bottom plate, MSB first."""
    return [node_voltages(network, code, bit)[0] for bit in reversed(range(network.bits))]


def unit_ratio(network, code=0):
    """Weight per fF of the least sub group against that of the least main group."""
    transfer = weights(network, code)
    main = transfer[len(network.main) - 1] / network.main[-1]
    sub = transfer[-1] / network.sub[-1]
    return sub / main


def ideal_bridge(network, code=0):
    """Cb0 for which every sub unit weighs exactly 1 / 2^S of a main unit at this code, found by bisection on the
    node equations. The ratio rises with Cb0."""
    target = 2.0 ** -len(network.sub)
    low, high = 0.0, 4 * sum(network.sub) + network.cpy + 1.0
    if unit_ratio(replace(network, bridge=high), code) < target:
        raise BridgeError("no bridge up to the whole sub array makes the sub weights binary")
    if unit_ratio(replace(network, bridge=low), code) > target:
        raise BridgeError("the coupling and trim alone make the sub weights too heavy, so Cb0 would be negative")
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if unit_ratio(replace(network, bridge=middle), code) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def total_bridge(network, code):
    """All that joins X to Y at this code: Cb0, the coupling and the trim groups that are on."""
    couplings = network.padded(network.trim_coupling)
    on = sum(value + coupling for value, coupling, state in zip(network.trim, couplings, network.on(code)) if state)
    return network.bridge + network.cxy + on


def ideal_total(network):
    """Cb*, the whole X-Y capacitance that makes the sub weights binary, with every trim group off."""
    return ideal_bridge(network, 0) + network.cxy


# ----------------------------------------------------------------------------
# SUB-DAC STEP


def step_error(transfer, sub_bits):
    """The width, less one LSB, of the code at which the least main group switches in and the whole sub array
    switches out, in LSB. transfer is MSB first; one LSB is the sum over 2^bits - 1."""
    lsb = sum(transfer) / (2 ** len(transfer) - 1)
    if not lsb > 0:
        raise BridgeError("the weights sum to zero")
    main_least = transfer[len(transfer) - sub_bits - 1]
    return (main_least - sum(transfer[-sub_bits:])) / lsb - 1


def step_errors(network):
    return [step_error(weights(network, code), len(network.sub)) for code in range(network.codes)]


def best_code(errors):
    """The code of least |error|, from a list by code or a mapping of code to error; a tie goes to the lower
    code."""
    table = errors if isinstance(errors, dict) else dict(enumerate(errors))
    return min(table, key=lambda code: (abs(table[code]), code))


def increments(errors):
    """Each code's move of the step error over the mean move, least and greatest; trim_monotonic wants every one
    between a half and two."""
    step = (errors[0] - errors[-1]) / (len(errors) - 1)
    if not step > 0:
        raise BridgeError("the step error does not fall with the trim code")
    moves = [(errors[code] - errors[code + 1]) / step for code in range(len(errors) - 1)]
    return min(moves), max(moves)


def crossing(errors):
    """The trim code, as a real number, at which the error crosses zero, by linear interpolation between the codes
    on either side (or beyond the ends). The error falls with the code."""
    for code in range(len(errors) - 1):
        if errors[code] >= 0 >= errors[code + 1]:
            span = errors[code] - errors[code + 1]
            return code + (errors[code] / span if span else 0.5)
    first, last = (0, 1) if errors[0] < 0 else (len(errors) - 2, len(errors) - 1)
    slope = errors[last] - errors[first]
    if slope >= 0:
        raise BridgeError("the step error does not fall with the trim code")
    return first - errors[first] / slope


# ----------------------------------------------------------------------------
# DAC AT A MIM CORNER


@dataclass(frozen=True)
class Estimates:
    cpy_array: float = CPY_ARRAY
    cpy_route: float = CPY_ROUTE
    cpy_switches: float = CPY_SWITCHES
    cxy: float = CXY_ARRAY
    cpx: float = CPX_ARRAY
    trim_coupling: tuple = TRIM_COUPLING
    trim_ground: tuple = TRIM_GROUND


def network(corner, unit_um, bridge_um, trim_um, main_bits=sizing.MAIN_BITS, sub_bits=SUB_BITS, trim_bits=3,
            estimates=Estimates()):
    """One side of the DAC at a MIM corner (a sizing.MimCorner), from the drawn sides and the estimates."""
    unit = corner.capacitance_ff(unit_um)
    ct = corner.capacitance_ff(trim_um)
    return Network(
        main=tuple(unit * 2**bit for bit in reversed(range(main_bits))),
        sub=tuple(unit * 2**bit for bit in reversed(range(sub_bits))),
        bridge=corner.capacitance_ff(bridge_um),
        trim=tuple(ct * 2**bit for bit in range(trim_bits)),
        trim_coupling=tuple(estimates.trim_coupling[:trim_bits]),
        trim_ground=tuple(estimates.trim_ground[:trim_bits]),
        cpx=estimates.cpx,
        cpy=estimates.cpy_array + estimates.cpy_route + estimates.cpy_switches,
        cxy=estimates.cxy,
    )


def sigmas(corner, k_sigma, unit_um, bridge_um, trim_um, main_bits=sizing.MAIN_BITS, sub_bits=SUB_BITS, trim_bits=3):
    """Relative sigma of every MIM group, in the order main, sub, bridge, trim. The kit's model takes
    sigma(dC/C) = sw_mm_cmim / sqrt(area) on the grown area, for each device; a group of n units is n devices."""

    def relative(side, count):
        return k_sigma / (side + corner.growth_um) / math.sqrt(count)

    return {
        "main": [relative(unit_um, 2**bit) for bit in reversed(range(main_bits))],
        "sub": [relative(unit_um, 2**bit) for bit in reversed(range(sub_bits))],
        "bridge": relative(bridge_um, 1),
        "trim": [relative(trim_um, 2**bit) for bit in range(trim_bits)],
    }


def _moved(network, part, index, factor):
    if part == "bridge":
        return replace(network, bridge=network.bridge * factor)
    values = list(getattr(network, part))
    values[index] *= factor
    return replace(network, **{part: tuple(values)})


def code_sigma(network, relative):
    """Sigma of the crossing code from every group's mismatch, to first order: each group moved by its own sigma,
    the shifts added in quadrature. Mismatch on the two sides adds too, each side carrying half the differential
    weight, so the side's sigma is divided by sqrt(2)."""
    base = crossing(step_errors(network))
    total = 0.0
    for part in ("main", "sub", "trim"):
        for index, sigma in enumerate(relative[part]):
            total += (crossing(step_errors(_moved(network, part, index, 1 + sigma))) - base) ** 2
    total += (crossing(step_errors(_moved(network, "bridge", 0, 1 + relative["bridge"]))) - base) ** 2
    return math.sqrt(total / 2)


def sampled_sigma(network, relative, samples, seed=1):
    """The same sigma from random draws of both sides, for comparison with code_sigma."""
    draw = random.Random(seed)
    codes = []

    def side():
        moved = network
        for part in ("main", "sub", "trim"):
            for index, sigma in enumerate(relative[part]):
                moved = _moved(moved, part, index, 1 + draw.gauss(0, sigma))
        return _moved(moved, "bridge", 0, 1 + draw.gauss(0, relative["bridge"]))

    for _ in range(samples):
        p, n = side(), side()
        errors = []
        for code in range(network.codes):
            transfer = [(a + b) / 2 for a, b in zip(weights(p, code), weights(n, code))]
            errors.append(step_error(transfer, len(network.sub)))
        codes.append(crossing(errors))
    mean = sum(codes) / len(codes)
    return math.sqrt(sum((code - mean) ** 2 for code in codes) / (len(codes) - 1))


# ----------------------------------------------------------------------------
# SERIES BRIDGE


def series_bridge(unit_ff, bridge_ff, ratio, middle_ff):
    """A small capacitor Cs from X in series with a larger Cl = ratio Cs to Y, with middle_ff from their common
    node to ground, sized so that the pair gives bridge_ff. Returns Cs, Cl, the factor by which a trim capacitor
    on Cl is scaled down into the bridge, and the change of the bridge per fF on the middle node."""
    if ratio <= 0 or bridge_ff <= 0:
        raise BridgeError("the series bridge needs a positive ratio and bridge")
    # Cb = Cs Cl / (Cs + Cl + Cm) with Cl = r Cs: r Cs^2 = Cb ((1 + r) Cs + Cm)
    a, b, c = ratio, -bridge_ff * (1 + ratio), -bridge_ff * middle_ff
    small = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    large = ratio * small
    total = small + large + middle_ff
    scale = (small / total) ** 2  # dCb / dCl
    middle_gain = -small * large / total**2  # dCb / dCm
    return {"cs": small, "cl": large, "trim_scale": scale, "middle_gain": middle_gain, "units": (small + large) / unit_ff}


def series_case(unit_ff, trim_ff, coupling_ff, middle_ff, limit_lsb=sizing.HALF_STEP_DESIGN_LIMIT_LSB):
    """The series bridge for a unit of unit_ff: the least Cl / Cs ratio whose trim step, Ct + c on Cl scaled into
    the bridge, keeps half a step under limit_lsb, with Cb = Cu. Also the step error per fF on the middle node."""
    gain = sizing.step_gain()
    allowed = 2 * limit_lsb * unit_ff / gain  # the largest step in fF
    ratio = 0.05
    while True:
        case = series_bridge(unit_ff, unit_ff, ratio, middle_ff)
        if case["trim_scale"] * (trim_ff + coupling_ff) <= allowed:
            break
        ratio = round(ratio + 0.05, 2)
        if ratio > 50:
            raise BridgeError(f"no series ratio up to 50 brings the trim step of a {unit_ff:.1f} fF unit under the limit")
    case.update(ratio=ratio, step_ff=case["trim_scale"] * (trim_ff + coupling_ff),
                middle_lsb_per_ff=-gain * case["middle_gain"] / unit_ff)
    return case


def cross_error(unit_ff, coupling_ff=CROSS_COUPLING):
    """Error in LSB of a fixed coupling from the s8 plate onto X: the plate reaches X directly with C_YY / det
    instead of through the bridge with 8 Cu Cb / det, about 2 c / Cu of its 8 LSB."""
    return 16 * coupling_ff / unit_ff


def fit_cpy(network, ratio, code=0):
    """The CpY for which the node equations give this sub-to-main weight ratio per fF at this code."""
    low, high = 0.0, 2 * sum(network.sub)
    if not unit_ratio(replace(network, cpy=high), code) < ratio < unit_ratio(replace(network, cpy=low), code):
        raise BridgeError(f"no CpY from 0 to {high:g} fF gives a unit ratio of {ratio}")
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if unit_ratio(replace(network, cpy=middle), code) > ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def switch_load(measured, corner, unit_um, bridge_um, trim_um, main_bits=sizing.MAIN_BITS, sub_bits=SUB_BITS):
    """CpY of the trim and reset switches from a schematic's weights (weights.Weights), whose only capacitors are
    the MIMs: the base at code 0 and each trim node's own load on Y while it is on. The ratio of the least sub
    bit to the least main bit, both one unit, is fitted at codes 0 and 2^k."""
    trim_bits = round(math.log2(len(measured.p)))
    bare = network(corner, unit_um, bridge_um, trim_um, main_bits, sub_bits, trim_bits,
                   Estimates(cpy_array=0.0, cpy_route=0.0, cpy_switches=0.0, cxy=0.0, cpx=0.0, trim_coupling=(),
                             trim_ground=()))

    def fitted(code):
        ratio = sum(side[code][0] / side[code][sub_bits] for side in (measured.p, measured.n)) / 2
        return fit_cpy(bare, ratio, code)

    base = fitted(0)
    return base, tuple(fitted(2**bit) - base for bit in range(trim_bits))


# ----------------------------------------------------------------------------
# REPORT


def corner_lines(name, corner, k_sigma, unit_um, bridge_um, trim_um, estimates, main_bits=sizing.MAIN_BITS,
                 sub_bits=SUB_BITS, trim_bits=3):
    widths = dict(main_bits=main_bits, sub_bits=sub_bits, trim_bits=trim_bits)
    net = network(corner, unit_um, bridge_um, trim_um, estimates=estimates, **widths)
    errors = step_errors(net)
    real = crossing(errors)
    sigma = code_sigma(net, sigmas(corner, k_sigma, unit_um, bridge_um, trim_um, **widths))
    star = ideal_total(net)
    per_code = (net.trim[0] * (net.codes - 1) + sum(net.trim_coupling)) / (net.codes - 1)
    return {
        "corner": name,
        "unit": net.main[-1],
        "ct": net.trim[0],
        "cb_star": star,
        "cb_star_cu": star / net.main[-1],
        "cb0": net.bridge,
        "cb0_target": star - net.cxy - TARGET_CODE * per_code,
        "step": (errors[0] - errors[-1]) / (net.codes - 1),
        "increments": increments(errors),
        "errors": errors,
        "code": best_code(errors),
        "crossing": real,
        "sigma": sigma,
        "low": real - SIGMAS * sigma,
        "high": real + SIGMAS * sigma,
    }


def study(unit_um=sizing.UNIT_SIDE_UM, bridge_um=BRIDGE_SIDE_UM, trim_um=sizing.TRIM_SIDE_UM, estimates=None,
          folder=None):
    estimates = estimates or Estimates()
    k_sigma = read_matching(folder)
    return [corner_lines(name, read_mim_corner(name, folder), k_sigma, unit_um, bridge_um, trim_um, estimates)
            for name in sizing.CAP_SETS]


def inside(row, limits=CODE_LIMITS):
    """The best code stays inside the limits over the 4 sigma span of the crossing."""
    if not row["low"] <= row["high"]:
        raise BridgeError(f"the span of the crossing runs from {row['low']} down to {row['high']}")
    low, high = limits
    return low - 0.5 <= row["low"] and row["high"] < high + 0.5


def table(rows):
    lines = [
        f"{'cap':<6}{'Cu':>8}{'Ct':>7}{'Cb*':>9}{'Cb*/Cu':>8}{'Cb0':>9}{'step':>7}{'incr':>10}{'t*':>4}{'cross':>7}"
        f"{'sigma':>7}{'-4s':>6}{'+4s':>6}",
    ]
    for row in rows:
        lines.append(
            f"{row['corner']:<6}{row['unit']:>8.2f}{row['ct']:>7.3f}{row['cb_star']:>9.2f}{row['cb_star_cu']:>8.4f}"
            f"{row['cb0']:>9.2f}{row['step']:>7.3f}{row['increments'][0]:>5.2f}{row['increments'][1]:>5.2f}"
            f"{row['code']:>4}{row['crossing']:>7.2f}{row['sigma']:>7.3f}"
            f"{row['low']:>6.2f}{row['high']:>6.2f}"
        )
    lines += ["sub-DAC step error (LSB) by trim code 0 to 7:"]
    for row in rows:
        lines.append(f"  {row['corner']:<5}" + " ".join(f"{value:+.3f}" for value in row["errors"]))
    return lines


def describe(estimates):
    return (f"CpY = {estimates.cpy_array:g} (array) + {estimates.cpy_route:g} (route) + {estimates.cpy_switches:.3g} "
            f"(switches) fF, Cxy = {estimates.cxy:.3f} fF, CpX = {estimates.cpx:g} fF, trim nodes to X "
            + ", ".join(f"{value:g}" for value in estimates.trim_coupling) + " fF and to Y while on "
            + ", ".join(f"{value:.3g}" for value in estimates.trim_ground) + " fF")


def report(estimates=None, folder=None):
    """The whole study: the drawn bridge at the three MIM corners, the same with the Y route at the ends of its
    allowance, and the series bridge. Returns the lines and the rows that leave the code limits."""
    estimates = estimates or Estimates()
    rows = study(estimates=estimates, folder=folder)
    nominal = rows[0]
    lines = [f"estimates: {describe(estimates)}", "", *table(rows), "",
             f"Cb* = {nominal['cb_star_cu']:.4f} Cu at nominal; the split-array paper gives {PAPER_WITH_CF:.4f} Cu "
             f"with a unit Cf on Y and {PAPER_WITHOUT_CF} Cu without it",
             f"Cb0 for a crossing at code {TARGET_CODE:g} at nominal: {nominal['cb0_target']:.2f} fF"]
    checked = list(rows)
    for route in CPY_ROUTE_RANGE:
        swept = replace(estimates, cpy_route=route)
        swept_rows = study(estimates=swept, folder=folder)
        checked += swept_rows
        lines += ["", f"Y route of {route:g} fF:", *table(swept_rows)]

    corners = {name: read_mim_corner(name, folder) for name in sizing.CAP_SETS}
    high = corners["high"]
    bound = sizing.mismatch_bound_ff(read_matching(folder), high.density_ff_um2)
    coupling = max(estimates.trim_coupling) if estimates.trim_coupling else 0.0
    lines += ["", f"series bridge at cap high, Ct = {high.capacitance_ff(sizing.TRIM_SIDE_UM):.3f} fF with "
                  f"{coupling:g} fF of coupling, {SERIES_MIDDLE_FF:g} fF on the middle node:",
              f"{'Cu':>8}{'Cl/Cs':>7}{'Cs':>8}{'Cl':>8}{'units':>7}{'scale':>7}{'step fF':>8}{'LSB/fF mid':>11}"
              f"{'s8 to X':>9}"]
    for unit in (bound, SERIES_UNIT_FF):
        case = series_case(unit, high.capacitance_ff(sizing.TRIM_SIDE_UM), coupling, SERIES_MIDDLE_FF)
        lines.append(f"{unit:>8.2f}{case['ratio']:>7.2f}{case['cs']:>8.2f}{case['cl']:>8.2f}{case['units']:>7.2f}"
                     f"{case['trim_scale']:>7.3f}{case['step_ff']:>8.3f}{case['middle_lsb_per_ff']:>11.4f}"
                     f"{cross_error(unit):>9.3f}")
    today = high.capacitance_ff(sizing.UNIT_SIDE_UM)
    lines.append(f"parallel trim today: Cu {today:.2f} fF, fixed 0.142 fF from s8 onto X costs {cross_error(today):.3f} LSB")
    failing = [row for row in checked if not inside(row)]
    return lines, failing


def main(argv=None):
    try:
        lines, failing = report()
    except (KitError, BridgeError) as error:
        print(f"bridge: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if failing:
        names = ", ".join(sorted({row["corner"] for row in failing}))
        print(f"bridge: the best code leaves {CODE_LIMITS[0]} to {CODE_LIMITS[1]} at cap {names}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
