import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from crumbcap.analysis import spice
from crumbcap.dac import sizing

MODEL = "sky130_fd_pr__cap_mim_m3_1"
MISMATCH_OFF = ".param MC_MM_SWITCH=0"
MISMATCH_ON = ".param MC_MM_SWITCH=1"
TEMP_C = 27.0
TIE_OHMS = 1e6
# ngspice 45 skips '.option seed' with only a warning outside 1 to 2^31 - 1 and then seeds from the clock.
SPICE_SEEDS = (1, 2**31 - 1)
UNIT_READ = re.compile(r"^@c\.xunit(\d+)\.c1\[capacitance\]\s*=\s*(\S+)\s*$", re.M)


# ----------------------------------------------------------------------------
# KIT


def kit_values(folder=None):
    """sw_mm_cmim and the nominal growth sw_cap_mim_dw (um) of the kit's tt MIM."""
    return sizing.read_matching(folder), sizing.read_mim_corner("nom", folder).growth_um


def relative_sigma(w_um, l_um, k_sigma, growth_um, mismatch_factor=1.0):
    """sigma(dC/C) of each MIM as the kit draws it: k_sigma over the root of the grown area."""
    w, l = _sizes(w_um, l_um)
    for name, value in (("k_sigma", k_sigma), ("growth", growth_um), ("mismatch factor", mismatch_factor)):
        if not isinstance(value, (int, float, np.number)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if k_sigma <= 0 or mismatch_factor < 0:
        raise ValueError(f"k_sigma {k_sigma} must be positive and the mismatch factor {mismatch_factor} not negative")
    if np.any((w + growth_um <= 0) | (l + growth_um <= 0)):
        raise ValueError(f"a growth of {growth_um} um leaves a device with no area")
    return mismatch_factor * k_sigma / np.sqrt((w + growth_um) * (l + growth_um))


# ----------------------------------------------------------------------------
# NUMPY DRAW


def draw(capacitances, w_um, l_um, seed, k_sigma=None, growth_um=None, mismatch_factor=1.0, folder=None):
    """A new array of the capacitances, each scaled by 1 + sigma z, with one standard normal z per device in the
    given order from PCG64(seed)."""
    _check_seed(seed)
    values = _positive("capacitance", capacitances)
    w, l = _sizes(w_um, l_um)
    if len(values) != len(w):
        raise ValueError(f"{len(values)} capacitances for {len(w)} device sizes")
    if k_sigma is None or growth_um is None:
        kit_sigma, kit_growth = kit_values(folder)
        k_sigma = kit_sigma if k_sigma is None else k_sigma
        growth_um = kit_growth if growth_um is None else growth_um
    sigma = relative_sigma(w, l, k_sigma, growth_um, mismatch_factor)
    normals = np.random.Generator(np.random.PCG64(seed)).standard_normal(len(values))
    return values * (1 + sigma * normals)


def spread(values):
    """Sample sigma over mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("a spread needs at least two values")
    return float(np.std(values, ddof=1) / np.mean(values))


def _check_seed(seed, low=0, high=None):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be a non-negative integer, not {seed!r}")
    if seed < low or (high is not None and seed > high):
        limit = f"from {low} to {high}" if high is not None else f"at least {low}"
        raise ValueError(f"seed {seed} is out of range, it must be {limit}")


def _positive(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} values are not numbers: {error}") from None
    if array.ndim != 1 or len(array) == 0:
        raise ValueError(f"{name} values must form a non-empty 1-D array, not shape {array.shape}")
    bad = np.flatnonzero(~np.isfinite(array) | (array <= 0))
    if len(bad):
        raise ValueError(f"{name} {bad[0]} is {array[bad[0]]}, it must be finite and positive")
    return array


def _sizes(w_um, l_um):
    w = _positive("width", w_um)
    l = _positive("length", l_um)
    if len(w) != len(l):
        raise ValueError(f"{len(w)} widths for {len(l)} lengths")
    return w, l


# ----------------------------------------------------------------------------
# NGSPICE DRAW


def mismatch_header(root=None):
    """spice.header at tt with the kit's mismatch switched on."""
    text = spice.header("tt", TEMP_C, sizing.KT_VDD, root)
    if text.count(MISMATCH_OFF) != 1:
        raise spice.SpiceError(f"the tt header does not hold '{MISMATCH_OFF}' exactly once")
    return text.replace(MISMATCH_OFF, MISMATCH_ON)


def units_deck(count, side_um, seed, root=None):
    lines = [f"{count} MIM units of {side_um:g} um with mismatch", mismatch_header(root), f".option seed={seed}"]
    for index in range(count):
        lines += [f"xunit{index} n{index} 0 {MODEL} w={side_um:g} l={side_um:g}", f"r{index} n{index} 0 {TIE_OHMS:g}"]
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"print @c.xunit{index}.c1[capacitance]" for index in range(count)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ngspice_units(count, side_um, folder, seed, root=None):
    """Capacitances (fF) of count square units as ngspice's own AGAUSS draws them in one batch run."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise ValueError(f"count must be an integer of at least 2, not {count!r}")
    _positive("side", [side_um])
    _check_seed(seed, *SPICE_SEEDS)
    output = spice.run(units_deck(count, side_um, seed, root), folder, "mimdraw")
    if re.search(r"cannot convert .*seed", output, re.I):
        raise spice.SpiceError(f"ngspice did not take seed {seed}")
    found = {}
    for match in UNIT_READ.finditer(output):
        index, text = int(match.group(1)), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise spice.SpiceError(f"unit {index} capacitance is not a number: {text}") from None
        if index in found or not math.isfinite(value) or value <= 0:
            raise spice.SpiceError(f"unit {index} reads {text}, twice or not a positive capacitance")
        found[index] = value
    if sorted(found) != list(range(count)):
        raise spice.SpiceError(f"ngspice printed {len(found)} of {count} unit capacitances")
    values = np.array([found[index] for index in range(count)]) * 1e15
    if np.ptp(values) == 0:
        raise spice.SpiceError("every unit has the same capacitance, so no mismatch was drawn")
    return values


def ngspice_sigma(count, side_um, folder, seed, root=None):
    return spread(ngspice_units(count, side_um, folder, seed, root))


# ----------------------------------------------------------------------------
# REPORT


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    folder = Path(arguments[0] if arguments else "build/mimdraw")
    count, side, seed = 200, sizing.UNIT_SIDE_UM, 1
    try:
        k_sigma, growth = kit_values()
        corner = sizing.read_mim_corner("nom")
        kit = float(relative_sigma([side], [side], k_sigma, growth)[0])
        sizes = np.full(count, side)
        numpy_draw = spread(draw(np.full(count, corner.capacitance_ff(side)), sizes, sizes, seed))
        start = time.perf_counter()
        ngspice_draw = ngspice_sigma(count, side, folder, seed)
        seconds = time.perf_counter() - start
    except (sizing.KitError, spice.SpiceError, ValueError) as error:
        print(f"mimdraw: {error}", file=sys.stderr)
        return 2
    print(f"{count} units of {side:g} um, seed {seed}")
    print(f"{'kit':<10}{kit * 100:>9.4f} %")
    print(f"{'numpy':<10}{numpy_draw * 100:>9.4f} %")
    print(f"{'ngspice':<10}{ngspice_draw * 100:>9.4f} %  ({seconds:.2f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
