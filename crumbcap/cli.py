import argparse
import re
import sys
from pathlib import Path

from crumbcap import files

EXIT_USAGE = 2


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """Bad input gives one line on stderr and exit status 2."""

    def error(self, message):
        raise UsageError(f"{self.prog}: {message}")


# ----------------------------------------------------------------------------
# PRIM MIMARRAY


def mimarray(args):
    import klayout.db as db

    from crumbcap.netlist import spice_text
    from crumbcap.dac.sizing import KitError, read_mim_corner
    from crumbcap.dac.array import side_array
    from crumbcap.prims.mimarray import MimUnitArray

    out = Path(args.out)
    if out.suffix != ".gds":
        raise UsageError(f"--out must name a .gds file, not {args.out}")
    name = out.stem
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise UsageError(f"--out file name {name} is not a legal cell name")
    try:
        array = MimUnitArray(
            side_array(name, rows=args.rows, cols=args.cols, dummies=args.dummies, centroid=args.centroid, unit_um=args.unit)
        )
    except ValueError as error:
        raise UsageError(str(error)) from error

    layout = db.Layout()
    layout.dbu = 0.001
    try:
        cell = array.cell(layout)
    except ValueError as error:
        raise UsageError(str(error)) from error
    netlist = spice_text(array.module(), "python -m crumbcap prim mimarray")

    spice_path = write_views(layout, out, netlist)

    box = cell.bbox()
    width, height = box.width() * layout.dbu, box.height() * layout.dbu
    side = args.unit
    try:
        nominal = f"{read_mim_corner('nom').capacitance_ff(side):.1f} fF nominal"
    except KitError as error:
        nominal = f"capacitance unknown ({error})"
    print(f"unit: cap_mim_m3_1 {side:g} x {side:g} um, {nominal}")
    print("group map (top row first):")
    for line in array.group_map():
        print(f"  {line}")
    symbols = array.symbols()
    legend = [
        f"{symbols[g.name]} {g.name} ({g.side_um or side:g} um from {g.top} to {g.bottom})" if g.bottom else f"{symbols[g.name]} {g.name} ({g.units} on {g.top})"
        for g in array.params.groups
    ]
    print("  " + ", ".join(legend) + ", . spare")
    print(f"dummies: {array.dummy_count()} in {args.dummies} ring(s)")
    print(f"area: {width:.2f} x {height:.2f} um = {width * height:.1f} um2")
    print(f"wrote {out} and {spice_path}")
    return 0


# ----------------------------------------------------------------------------
# PRIM GUARDRING


def guardring(args):
    import klayout.db as db

    from crumbcap.prims.guardring import GdsContents, GuardRing, GuardRingParams

    around = Path(args.around)
    if not around.is_file():
        raise UsageError(f"--around {args.around}: no such file")
    out = Path(args.out) if args.out else around.with_name(f"{around.stem}_{args.kind}.gds")
    if out.suffix != ".gds":
        raise UsageError(f"--out must name a .gds file, not {out}")
    if not re.fullmatch(r"[A-Za-z_]\w*", out.stem):
        raise UsageError(f"--out file name {out.stem} is not a legal cell name")
    if out.resolve() == around.resolve():
        raise UsageError("--out must not name the --around file")
    contents = GdsContents(around, around.with_suffix(".spice"))
    try:
        sizes = {key: value for key, value in (("space", args.space), ("width", args.width)) if value is not None}
        ring = GuardRing(GuardRingParams(args.kind, contents, name=out.stem, **sizes))
        layout = db.Layout()
        layout.dbu = 0.001
        cell = ring.cell(layout)
        netlist = ring.spice("python -m crumbcap prim guardring")
    except ValueError as error:
        raise UsageError(str(error)) from error

    write_views(layout, out, netlist)

    x0, y0, x1, y1 = ring.outline
    box = cell.bbox()
    width, height = box.width() * layout.dbu, box.height() * layout.dbu
    implant = "p+" if args.kind == "psub" else "n+"
    where = "in its own HV n-well " if args.kind == "nwell" else ""
    print(f"ring: {implant} tap {where}on {ring.net}, {ring.params.width:g} um wide, {ring.space:g} um from {contents.top_name()}")
    if ring.join:
        print(f"joined: the contents' {ring.net} on met1, to the {ring.join} side")
    else:
        print(f"new port: {ring.net}")
    print(f"outline: ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um, the tap's outer edge")
    print(f"area: {width:.2f} x {height:.2f} um = {width * height:.1f} um2")
    print(f"wrote {out} and {out.with_suffix('.spice')}")
    return 0


# ----------------------------------------------------------------------------
# PRIM PAIR AND PRIM MIRROR


def pair(args):
    from crumbcap.analysis import pelgrom
    from crumbcap.prims.pair import MatchedPair, PairParams

    generator, box = _prim(lambda name: MatchedPair(PairParams(kind=args.kind, w=args.w, l=args.l,
                                                               fingers=args.fingers, pattern=args.pattern, name=name)),
                           args.out or f"build/gds/matchedpair_{args.kind}.gds", "python -m crumbcap prim pair")
    p = generator.params
    print(f"pair: {pelgrom.MODELS[p.kind]}, {p.fingers} fingers a side of {p.w:g} / {p.l:g} um, "
          f"{p.fingers * p.w * p.l:g} um2 of gate a side, in a {generator.ring.params.kind} ring on {generator.supply}")
    print(f"pattern ({p.pattern}, top row first; A and B two-finger units, D a one-finger dummy):")
    for line in generator.pattern_lines():
        print(f"  {line}")
    try:
        sigma = f"{pelgrom.pair_sigma_mv(p.kind, p.w, p.l, p.fingers):.3f} mV"
    except pelgrom.KitError as error:
        sigma = f"unknown ({error})"
    print(f"offset sigma by Pelgrom: {sigma}")
    print(f"area: {box[0]:.2f} x {box[1]:.2f} um = {box[0] * box[1]:.1f} um2")
    print(f"wrote {box[2]} and {box[2].with_suffix('.spice')}")
    return 0


def mirror(args):
    from crumbcap.analysis import pelgrom
    from crumbcap.prims.mirror import Mirror, MirrorParams

    generator, box = _prim(lambda name: Mirror(MirrorParams(kind=args.kind, w=args.w, l=args.l, ratio=args.ratio,
                                                            fingers=args.fingers, name=name)),
                           args.out or f"build/gds/mirror_{args.kind}.gds", "python -m crumbcap prim mirror")
    p = generator.params
    print(f"mirror: {pelgrom.MODELS[p.kind]} 1:{p.ratio}, {p.fingers} reference and {p.ratio * p.fingers} output "
          f"fingers of {p.w:g} / {p.l:g} um, in a {generator.ring.params.kind} ring on {generator.supply}")
    print("pattern (R reference and O output two-finger units, D a one-finger dummy):")
    for line in generator.pattern_lines():
        print(f"  {line}")
    print(f"area: {box[0]:.2f} x {box[1]:.2f} um = {box[0] * box[1]:.1f} um2")
    print(f"wrote {box[2]} and {box[2].with_suffix('.spice')}")
    return 0


def _out_path(text):
    out = Path(text)
    if out.suffix != ".gds":
        raise UsageError(f"--out must name a .gds file, not {text}")
    if not re.fullmatch(r"[A-Za-z_]\w*", out.stem):
        raise UsageError(f"--out file name {out.stem} is not a legal cell name")
    return out


def _prim(make, out_text, command):
    """The generator that make(name) gives for the cell named by the output file, drawn and written with its
    netlist; returns it with the cell's width and height in um and the GDS path."""
    import klayout.db as db

    from crumbcap.netlist import spice_text

    out = _out_path(out_text)
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        generator = make(out.stem)
        cell = generator.cell(layout)
    except ValueError as error:
        raise UsageError(str(error)) from error
    write_views(layout, out, spice_text(generator.module(), command))
    box = cell.dbbox()
    return generator, (box.width(), box.height(), out)


def write_views(layout, out, netlist):
    """Writes the GDS and the netlist beside it, both or neither, and returns the netlist's path."""
    import klayout.db as db

    spice_path = out.with_suffix(".spice")
    written = []
    try:
        gds_temporary = files.prepare(out)
        written.append(gds_temporary)
        spice_temporary = files.prepare(spice_path)
        written.append(spice_temporary)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(str(gds_temporary), options)
        spice_temporary.write_text(netlist)
        files.commit([(gds_temporary, out), (spice_temporary, spice_path)])
    except (files.OutputError, OSError, RuntimeError) as error:
        files.discard(written)
        raise UsageError(f"cannot write {out}: {error}") from error
    return spice_path


# ----------------------------------------------------------------------------
# DAC

SUPPLY_RANGE = (2.97, 3.63)
TEMP_RANGE = (0.0, 85.0)


def dac(args):
    from crumbcap.analysis import spice, weights
    from crumbcap.dac import bridge, sizing
    from crumbcap.dac.dac import Dac3Level, Dac3LevelParams
    from crumbcap.netlist import spice_text

    check_point(args)
    try:
        dac = Dac3Level(Dac3LevelParams(main_bits=args.main, sub_bits=args.sub, trim_bits=args.trim))
        corner = sizing.read_mim_corner(spice.CORNERS[args.corner][1])
        k_sigma = sizing.read_matching()
    except (ValueError, sizing.KitError) as error:
        raise UsageError(str(error)) from error
    p = dac.params
    bits = p.main_bits + p.sub_bits + 1
    point = f"{args.corner}_{args.temp:g}C_{args.vdd:g}V"
    folder = Path("build/dac") / point

    # SIZING
    unit = corner.capacitance_ff(p.unit_um)
    ct = corner.capacitance_ff(p.trim_um)
    lsb_mv = 2 * args.vdd / 2**bits * 1e3
    print(f"dac: {p.main_bits} main and {p.sub_bits} sub bits ({bits}-bit conversion), {p.trim_bits} trim bits, "
          f"at {args.corner}, {args.temp:g} degC, {args.vdd:g} V (MIM {corner.name})")
    print("sizing:")
    print(f"  unit {p.unit_um:g} um: Cu = {unit:.2f} fF; bridge Cb0 {p.bridge_um:g} um: {corner.capacitance_ff(p.bridge_um):.2f} fF; "
          f"trim Ct {p.trim_um:g} um: {ct:.3f} fF in groups of " + ", ".join(str(2**k) for k in range(p.trim_bits)))
    print(f"  lower bounds on Cu: mismatch {sizing.mismatch_bound_ff(k_sigma, corner.density_ff_um2, bits, p.main_bits):.2f} fF, "
          f"kT/C {sizing.ktc_bound_ff(args.vdd, args.temp):.3f} fF, trim step {sizing.trim_bound_ff(ct):.1f} fF")
    print(f"  half trim step {sizing.half_step_lsb(ct, unit):.4f} LSB (design limit {sizing.HALF_STEP_DESIGN_LIMIT_LSB}); "
          f"LSB {lsb_mv:.3f} mV differential")
    print(f"  sw3 per unit: s0 {p.s0_width:g} um, s1 {p.s1_width:g} um, s2 {p.s2_width:g} um; trim switches "
          f"{p.trim_switch_width:g} um; Y reset {p.reset_width:g} um, Y hold {p.yhold_width:g} um, X hold "
          f"{p.xhold_width:g} um")

    # SCHEMATIC AND LAYOUT
    netlist = folder / f"{p.name}.spice"
    header = folder / "header.spice"
    try:
        texts = {netlist: spice_text(dac.module(), "python -m crumbcap dac"),
                 header: spice.header(args.corner, args.temp, args.vdd)}
    except spice.SpiceError as error:
        raise UsageError(str(error)) from error
    try:
        files.write_texts(texts)
    except (files.OutputError, OSError) as error:
        raise UsageError(f"cannot write {folder}: {error}") from error
    code = extract(dac, netlist)
    if code or args.extract_only:
        return code

    try:
        alone = weights.alone_code(p.trim_bits)
        measured, _, _, _ = weights.network_weights(header, netlist, p.name, folder / "weights", args.vdd, alone,
                                                    p.sub_bits)
        base, nodes = bridge.switch_load(measured, corner, p.unit_um, p.bridge_um, p.trim_um, p.main_bits, p.sub_bits)
    except (OSError, spice.SpiceError, bridge.BridgeError, ValueError) as error:
        print(f"crumbcap dac: the schematic's weight run failed: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1
    try:
        extracted, _, details, _ = weights.network_weights(header, EXTRACTED, p.name, folder / "extracted",
                                                           args.vdd, alone, p.sub_bits)
    except (OSError, spice.SpiceError, ValueError) as error:
        print(f"crumbcap dac: the extracted DAC's weight run failed: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1

    # BRIDGE STUDY
    estimates = bridge.Estimates(cpy_switches=base, trim_ground=nodes)
    try:
        row = bridge.corner_lines(corner.name, corner, k_sigma, p.unit_um, p.bridge_um, p.trim_um, estimates,
                                  p.main_bits, p.sub_bits, p.trim_bits)
    except bridge.BridgeError as error:
        print(f"crumbcap dac: {error}", file=sys.stderr)
        return 1
    print(f"bridge study (node equations; {bridge.describe(estimates)}):")
    print(f"  Cb* = {row['cb_star']:.2f} fF = {row['cb_star_cu']:.4f} Cu; the split-array paper gives "
          f"{bridge.PAPER_WITH_CF:.4f} Cu with a unit Cf and {bridge.PAPER_WITHOUT_CF} Cu without")
    print("  sub-DAC step error by trim code (LSB): " + " ".join(f"{value:+.3f}" for value in row["errors"]))
    print(f"  best code {row['code']}, crossing at {row['crossing']:.2f}, {bridge.SIGMAS:g} sigma of mismatch "
          f"{row['low']:.2f} to {row['high']:.2f}; step {row['step']:.3f} LSB a code, each between "
          f"{row['increments'][0]:.2f} and {row['increments'][1]:.2f} of it")
    print(f"weights at trim code {measured.code}, from the capacitor network of each netlist (a dc walk through "
          f"the states in ngspice, the network solved in numpy):")
    print(f"  schematic {netlist} (MIMs and switches, no wiring); extracted {EXTRACTED} (Magic RC)")
    bit_order = list(reversed(range(measured.bits)))
    print("  bit                 " + "".join(f"{k:>10}" for k in bit_order))
    for name, found in (("schematic", measured), ("extracted", extracted)):
        unit = weights.lsb(found, found.code)
        differential = weights.differential(found, found.code)
        print(f"  {name:<10}p (V/V) " + "".join(f"{found.p[found.code][k]:>10.6f}" for k in bit_order))
        print(f"  {name:<10}n (V/V) " + "".join(f"{found.n[found.code][k]:>10.6f}" for k in bit_order))
        print(f"  {name:<10}LSB     " + "".join(f"{differential[k] / unit:>10.4f}" for k in bit_order))
    for name, found in (("schematic", measured), ("extracted", extracted)):
        errors = weights.step_errors(found)
        best = weights.best_code(errors)
        print(f"  {name} sub-DAC step error by trim code (LSB): "
              + " ".join(f"{errors[code]:+.3f}" for code in sorted(errors)))
        print(f"  {name} best code {best} ({errors[best]:+.3f} LSB), step {weights.trim_step(errors):.3f} LSB a code")
    coupling = [details["x_y"][code, "p"] * 1e15 for code in range(extracted.codes) if (code, "p") in details["x_y"]]
    print("  extracted X-Y MIM coupling by trim code, p side (fF): " + " ".join(f"{value:.2f}" for value in coupling))
    print("not built yet: the transient benches of the extracted DAC")
    return 0


EXTRACTED = Path("build/extract/dac_tt.spice")
EXTRACT_FOLDER = Path("build/extract")


def extract(dac, netlist):
    """Draws the layout, runs signoff extract on it with the schematic beside it, and copies the extracted netlist
    to EXTRACTED. RC extraction does not depend on the corner, so one file serves every point."""
    import shutil
    import subprocess

    import klayout.db as db

    from crumbcap.dac.layout import LayoutError

    name = dac.params.name
    gds = EXTRACT_FOLDER / f"{name}.gds"
    config = EXTRACT_FOLDER / f"{name}.toml"
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        cell = dac.cell(layout)
    except LayoutError as error:
        print(f"crumbcap dac: the layout cannot be drawn: {error}", file=sys.stderr)
        return 1
    box = cell.dbbox()
    schematic = write_views(layout, gds, Path(netlist).read_text())
    limits = Path(__file__).resolve().parents[1] / "signoff" / "dac.limits.toml"
    try:
        temporary = files.prepare(config)
        temporary.write_text(EXTRACT_CONFIG.format(name=name, gds=gds.as_posix(), schematic=schematic.as_posix(),
                                                   limits=limits.as_posix()))
        files.commit([(temporary, config)])
    except (files.OutputError, OSError) as error:
        raise UsageError(f"cannot write {config}: {error}") from error
    print(f"layout: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2, {gds}")

    try:
        run = subprocess.run(["signoff", "extract", str(config), name], capture_output=True, text=True,
                             timeout=EXTRACT_TIMEOUT)
    except FileNotFoundError:
        print("crumbcap dac: signoff is not on PATH, so the layout cannot be extracted", file=sys.stderr)
        return 1
    except subprocess.TimeoutExpired:
        print(f"crumbcap dac: signoff extract took over {EXTRACT_TIMEOUT} s", file=sys.stderr)
        return 1
    result = Path("build/extracted") / f"{name}.spice"
    if run.returncode != 0 or not result.is_file():
        lines = (run.stdout + run.stderr).strip().splitlines() or ["no output"]
        print(f"crumbcap dac: signoff extract failed: {lines[-1]}", file=sys.stderr)
        return 1
    try:
        temporary = files.prepare(EXTRACTED)
        shutil.copyfile(result, temporary)
        files.commit([(temporary, EXTRACTED)])
    except (files.OutputError, OSError) as error:
        raise UsageError(f"cannot write {EXTRACTED}: {error}") from error
    print(f"extracted: {EXTRACTED} (signoff extract, Magic RC), next: python -m crumbcap trim {EXTRACTED}")
    return 0


EXTRACT_TIMEOUT = 900  # s, about 16 times the full DAC's extraction (48 to 55 s on one core)
EXTRACT_CONFIG = """\
# Written by python -m crumbcap dac for signoff extract; the DAC as the command built it.
include = "{limits}"

[[cell]]
name = "{name}"
layout = "{gds}"
schematic = "{schematic}"
parasitics = "rc"
"""


# ----------------------------------------------------------------------------
# TRIM


def check_point(args):
    if not SUPPLY_RANGE[0] - 1e-9 <= args.vdd <= SUPPLY_RANGE[1] + 1e-9:
        raise UsageError(f"--vdd {args.vdd:g} is outside the table's {SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V")
    if not TEMP_RANGE[0] <= args.temp <= TEMP_RANGE[1]:
        raise UsageError(f"--temp {args.temp:g} is outside the table's {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} degC")


def trim(args):
    import time

    from crumbcap.analysis import linearity, network, sar, spice, weights
    from crumbcap.dac.sizing import KitError

    path = Path(args.netlist)
    if not path.is_file():
        raise UsageError(f"trim: {path} not found; python -m crumbcap dac builds the layout and extracts it "
                         f"to {EXTRACTED}")
    check_point(args)
    try:
        flat = network.flatten(path, args.cell)
        bits, trim_bits = weights.controls(flat.ports, args.cell)
        header = spice.header(args.corner, args.temp, args.vdd)
    except (spice.SpiceError, KitError, OSError, UnicodeDecodeError) as error:
        raise UsageError(f"trim: {str(error).splitlines()[0]}") from error
    point = f"{args.corner}_{args.temp:g}C_{args.vdd:g}V"
    folder = Path("build/trim") / f"{path.stem}_{point}"
    alone = weights.alone_code(trim_bits)

    started = time.monotonic()
    try:
        net = weights.cached_network(header, path, args.cell, folder, args.vdd, alone)
        measured, _, details = weights.solve_network(net, alone)
        sub_bits = details["sub_bits"]
        result = linearity.measure(measured, sub_bits)
    except (spice.SpiceError, KitError, sar.SarError, linearity.LinearityError, OSError, ValueError) as error:
        print(f"trim: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started

    print(f"trim: {path}, cell {args.cell}, {bits + 1}-bit conversion ({sub_bits} of its bits on Y), {trim_bits} trim bits, "
          f"at {args.corner}, {args.temp:g} degC, {args.vdd:g} V")
    print(f"  weights from the capacitor network in {seconds:.1f} s (a dc walk and a device run in ngspice, kept in "
          f"{weights.CACHE} once read, and a solve in numpy)")
    print(f"  SAR loop by code density, {sar.POINTS} ramp points a code, ideal comparator")
    print("  trim code          " + "".join(f"{code:>8}" for code in sorted(result.table)))
    for label, name, sign in (("step error (LSB)", "subfs_err_lsb", "+"), ("worst |DNL| (LSB)", "dnl_lsb", ""),
                              ("worst |INL| (LSB)", "inl_lsb", "")):
        print(f"  {label:<19}" + "".join(f"{getattr(result.table[code], name):>{sign}8.3f}" for code in sorted(result.table)))
    print(f"chosen trim code {result.trim_code} (least worst |DNL| among the codes that meet |DNL| <= "
          f"{result.dnl_limit:g} and |step error| <= {result.step_limit:g} LSB, else among all)")
    for code, name in ((0, "untrimmed"), (result.trim_code, "trimmed")):
        found = result.table[code]
        print(f"  {name:<10} code {code}: DNL {found.dnl_lsb:.4f} LSB, INL {found.inl_lsb:.4f} LSB, "
              f"step error {found.subfs_err_lsb:+.4f} LSB")
    print("\n".join(linearity.figure_lines(result)))
    if args.plot:
        title = f"{path} at {args.corner}, {args.temp:g} degC, {args.vdd:g} V: DNL and INL by code"
        try:
            written = linearity.plot(result, Path("build/trim") / f"{path.stem}_{point}.png", title)
        except (files.OutputError, OSError) as error:
            print(f"trim: cannot write the plot: {error}", file=sys.stderr)
            return 1
        print(f"plot: {written}")
    return 0


# ----------------------------------------------------------------------------
# CELLS


def cells(args):
    from crumbcap.cells import write_all

    try:
        for path in write_all(Path(args.out), Path(args.gds) if args.gds else None):
            print(f"wrote {path}")
    except (files.OutputError, OSError, ValueError) as error:
        raise UsageError(str(error)) from error
    return 0


# ----------------------------------------------------------------------------
# ENTRY


def positive(text):
    value = int(text)
    if value < 1:
        raise ValueError
    return value


positive.__name__ = "positive integer"


def parser():
    from crumbcap.prims.mirror import MirrorParams
    from crumbcap.prims.pair import PairParams

    top = Parser(prog="crumbcap")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    prim = commands.add_parser("prim", help="layout primitives")
    kinds = prim.add_subparsers(dest="kind", required=True, parser_class=Parser)
    array = kinds.add_parser("mimarray", help="common-centroid array of MIM units")
    array.add_argument("--rows", type=positive, default=6)
    array.add_argument("--cols", type=positive, default=8)
    array.add_argument("--dummies", type=int, default=1)
    array.add_argument("--centroid", action="store_true")
    array.add_argument("--unit", type=float, default=None, help="unit side in um")
    array.add_argument("--out", default="build/gds/unitarray.gds")
    array.set_defaults(run=mimarray)
    ring = kinds.add_parser("guardring", help="a closed tap ring around the top cell of a GDS")
    ring.add_argument("--around", required=True, help="GDS with its netlist beside it")
    ring.add_argument("--kind", required=True, choices=["psub", "nwell"])
    ring.add_argument("--space", type=float, default=None, help="um from the contents to the tap")
    ring.add_argument("--width", type=float, default=None, help="tap width in um")
    ring.add_argument("--out", default=None, help="default: AROUND_KIND.gds beside the input")
    ring.set_defaults(run=guardring)

    matched = kinds.add_parser("pair", help="a common-centroid matched pair in a guard ring")
    matched.add_argument("--kind", required=True, choices=["n", "p"])
    matched.add_argument("--w", type=float, default=PairParams.w, help="finger width in um")
    matched.add_argument("--l", type=float, default=PairParams.l, help="length in um")
    matched.add_argument("--fingers", type=int, default=PairParams.fingers, help="fingers a side")
    matched.add_argument("--pattern", default=PairParams.pattern, help="ABBA (one row) or ABBA/BAAB (two rows)")
    matched.add_argument("--out", default=None, help="default: build/gds/matchedpair_KIND.gds")
    matched.set_defaults(run=pair)
    mirrored = kinds.add_parser("mirror", help="a current mirror with its reference at the centre, in a guard ring")
    mirrored.add_argument("--kind", required=True, choices=["n", "p"])
    mirrored.add_argument("--ratio", type=int, default=MirrorParams.ratio, help="output to reference")
    mirrored.add_argument("--w", type=float, default=MirrorParams.w, help="finger width in um")
    mirrored.add_argument("--l", type=float, default=MirrorParams.l, help="length in um")
    mirrored.add_argument("--fingers", type=int, default=MirrorParams.fingers, help="reference fingers")
    mirrored.add_argument("--out", default=None, help="default: build/gds/mirror_KIND.gds")
    mirrored.set_defaults(run=mirror)

    block = commands.add_parser("dac", help="the split-capacitor DAC: sizing, bridge study and weights at one point")
    block.add_argument("--main", type=positive, default=5, help="main array bits")
    block.add_argument("--sub", type=positive, default=4, help="sub array bits")
    block.add_argument("--trim", type=positive, default=3, help="bridge trim bits")
    block.add_argument("--corner", choices=["tt", "ss", "ff"], default="tt")
    block.add_argument("--temp", type=float, default=27.0, help="degC")
    block.add_argument("--vdd", type=float, default=3.3, help="V, with VREFP = VDD")
    block.add_argument("--extract-only", action="store_true",
                       help="build the layout and extract it to build/extract/dac_tt.spice, and stop there")
    block.set_defaults(run=dac)

    search = commands.add_parser("trim", help="weights, trim search and linearity of a DAC netlist")
    search.add_argument("netlist", help=f"a DAC netlist, such as {EXTRACTED} or cells/dac.spice")
    search.add_argument("--corner", choices=["tt", "ss", "ff"], default="tt")
    search.add_argument("--temp", type=float, default=27.0, help="degC")
    search.add_argument("--vdd", type=float, default=3.3, help="V, with VREFP = VDD")
    search.add_argument("--cell", default="dac")
    search.add_argument("--plot", action="store_true", help="DNL and INL by code at the chosen and the untrimmed "
                                                          "code, as a PNG under build/trim")
    search.set_defaults(run=trim)

    schematic = commands.add_parser("cells", help="write the schematics and layouts that sign-off reads")
    schematic.add_argument("--out", default="build/cells")
    schematic.add_argument("--gds", default=None, help="folder for the layouts")
    schematic.set_defaults(run=cells)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        args = parser().parse_args(argv)
        if getattr(args, "unit", 0) is None:
            from crumbcap.dac.sizing import UNIT_SIDE_UM

            args.unit = UNIT_SIDE_UM
        return args.run(args)
    except UsageError as error:
        print(str(error).splitlines()[0], file=sys.stderr)
        return EXIT_USAGE
