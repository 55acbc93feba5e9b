import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from crumbcap import kit, tech

# DAC
BITS = 10
MAIN_BITS = 5
SUB_UNITS = 15  # 8 + 4 + 2 + 1 Cu on Y

# CHOSEN UNIT
UNIT_SIDE_UM = 7.6
TRIM_SIDE_UM = tech.CAPM_MIN_WIDTH  # the smallest legal MIM
TRIM_COUPLING_FF = 0.5  # estimate of the coupling onto a trim node, until the bridge study extracts it

# LIMITS
SUBFS_LIMIT_LSB = 0.25  # subdac_step row
HALF_STEP_DESIGN_LIMIT_LSB = 0.22  # margin under the row for the extracted coupling (review R4)

# KT/C POINT
KT_VDD = 2.97
KT_TEMP_C = 85.0
BOLTZMANN = 1.380649e-23

CAP_SETS = ("nom", "high", "low")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(RuntimeError):
    pass


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class MimCorner:
    name: str
    density_ff_um2: float  # sw_cap_mim_ca
    growth_um: float  # sw_cap_mim_dw, added to w and to l

    def capacitance_ff(self, side_um):
        return self.density_ff_um2 * (side_um + self.growth_um) ** 2


# ----------------------------------------------------------------------------
# KIT


def kit_folder():
    return kit.kit_root() / "continuous"


def _corner_parameter(text, name, path):
    """A '.param NAME = {NOMINAL+corner_factor*DELTA}' line of a kit parameter file, with corner_factor 1."""
    pattern = re.compile(rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}", re.M)
    match = pattern.search(text)
    if not match:
        raise KitError(f"{path} has no parsable {name}")
    return float(match.group(1)) + float(match.group(2))


def read_mim_corner(name, folder=None):
    path = Path(folder or kit_folder()) / f"parameters_cap_{name}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror or error}") from error
    density = _corner_parameter(text, "sw_cap_mim_ca", path) * 1e15
    growth = _corner_parameter(text, "sw_cap_mim_dw", path) * 1e6
    if not (0.5 < density < 5.0 and -0.5 < growth < 1.0):
        raise KitError(f"{path} gives an implausible MIM: {density} fF/um2, growth {growth} um")
    return MimCorner(name, density, growth)


def read_matching(folder=None):
    """sw_mm_cmim, the kit's sigma(dC/C) times sqrt(area in um2)."""
    path = Path(folder or kit_folder()) / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror or error}") from error
    match = re.search(rf"^\+\s*sw_mm_cmim\s*=\s*({NUMBER})", text, re.M)
    if not match:
        raise KitError(f"{path} has no parsable sw_mm_cmim")
    value = float(match.group(1))
    if not 0 < value < 0.1:
        raise KitError(f"{path} gives an implausible sw_mm_cmim of {value}")
    return value


# ----------------------------------------------------------------------------
# BOUNDS


def mismatch_bound_ff(k_sigma_um, density_ff_um2, bits=BITS, main_bits=MAIN_BITS):
    """Eq. (1) of the split-array paper: Cu >= 9 (2^M - 1) 2^(2(N-M)) Ksigma^2 KC."""
    return 9 * (2**main_bits - 1) * 2 ** (2 * (bits - main_bits)) * k_sigma_um**2 * density_ff_um2


def sampled_units():
    """Capacitance on X while sampling, in Cu: the main array and the sub array through the bridge (Cb = Cu)."""
    main = 2**MAIN_BITS - 1
    return main + SUB_UNITS / (SUB_UNITS + 1)


def lsb_v(vdd):
    return 2 * vdd / 2**BITS


def ktc_bound_ff(vdd=KT_VDD, temp_c=KT_TEMP_C):
    """2kT/C_X at most LSB^2/12, differential."""
    kelvin = temp_c + 273.15
    total = 2 * BOLTZMANN * kelvin / (lsb_v(vdd) ** 2 / 12)
    return total / sampled_units() * 1e15


def step_gain():
    """Sub-DAC full-scale step error per relative bridge change, in LSB."""
    return SUB_UNITS * SUB_UNITS / (SUB_UNITS + 1)


def trim_bound_ff(trim_ff, coupling_ff=TRIM_COUPLING_FF, limit_lsb=SUBFS_LIMIT_LSB):
    """Half a trim step moves the sub-DAC step by at most limit_lsb, with Cb taken as Cu."""
    return step_gain() * (trim_ff + coupling_ff) / (2 * limit_lsb)


def half_step_lsb(trim_ff, bridge_ff, coupling_ff=TRIM_COUPLING_FF):
    return step_gain() * (trim_ff + coupling_ff) / (2 * bridge_ff)


def worst(figures):
    """(name, value) of the greatest figure; ties go to the first name in order."""
    if not figures:
        raise SizingError("no figure to compare")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def half_steps(corners, unit_um=UNIT_SIDE_UM, trim_um=TRIM_SIDE_UM, coupling_ff=TRIM_COUPLING_FF):
    return {
        corner.name: half_step_lsb(corner.capacitance_ff(trim_um), corner.capacitance_ff(unit_um), coupling_ff)
        for corner in corners
    }


def check_half_step(figures, limit=HALF_STEP_DESIGN_LIMIT_LSB):
    name, value = worst(figures)
    if value > limit:
        raise SizingError(f"half trim step of {value:.4f} LSB at cap {name} exceeds {limit} LSB")
    return name, value


def smallest_increment(trim_ff, coupling_ff=TRIM_COUPLING_FF):
    """Code 3 to 4 switches the 1 and 2 Ct nodes off and the 4 Ct node on. Each node adds its own coupling to X
    while it is on, and that coupling does not scale 1:2:4, so this increment is about Ct - c against a designed step
    of Ct + c (review R17). Returns both in fF."""
    return trim_ff - coupling_ff, trim_ff + coupling_ff


def check_increment(trim_ff, coupling_ff=TRIM_COUPLING_FF, corner="low"):
    """The smallest increment must reach half the designed step, or trim_monotonic fails there first."""
    increment, step = smallest_increment(trim_ff, coupling_ff)
    if increment < step / 2:
        raise SizingError(
            f"trim code 3 to 4 moves the bridge by {increment:.4f} fF at cap {corner}, under half the designed step "
            f"of {step:.4f} fF with {coupling_ff:g} fF of coupling on each trim node"
        )
    return increment, step


# ----------------------------------------------------------------------------
# REPORT


def report(folder=None, unit_um=UNIT_SIDE_UM):
    corners = [read_mim_corner(name, folder) for name in CAP_SETS]
    k_sigma = read_matching(folder)
    lines = [
        f"matching: sw_mm_cmim = {k_sigma:.3e}, so sigma(dC/C) = {k_sigma * 100:.2f} %um / sqrt(area)",
        f"unit side {unit_um:g} um, trim capacitor {TRIM_SIDE_UM:g} um, trim coupling estimate {TRIM_COUPLING_FF:g} fF",
        "",
        f"{'cap':<6}{'KC fF/um2':>10}{'dw um':>8}{'mismatch':>10}{'kT/C':>8}{'trim':>8}{'Cu':>8}{'Ct':>7}{'half step':>11}",
    ]
    steps = half_steps(corners, unit_um)
    for corner in corners:
        cu = corner.capacitance_ff(unit_um)
        ct = corner.capacitance_ff(TRIM_SIDE_UM)
        bounds = {
            "mismatch": mismatch_bound_ff(k_sigma, corner.density_ff_um2),
            "kT/C": ktc_bound_ff(),
            "trim": trim_bound_ff(ct),
        }
        lines.append(
            f"{corner.name:<6}{corner.density_ff_um2:>10.3f}{corner.growth_um:>8.3f}{bounds['mismatch']:>10.2f}"
            f"{bounds['kT/C']:>8.3f}{bounds['trim']:>8.1f}{cu:>8.1f}{ct:>7.2f}{steps[corner.name]:>11.4f}"
        )
        governing, value = worst(bounds)
        if cu < value:
            raise SizingError(f"Cu of {cu:.1f} fF at cap {corner.name} is below the {governing} bound of {value:.1f} fF")
    name, value = check_half_step(steps)
    low = next(corner for corner in corners if corner.name == "low")
    increment, step = check_increment(low.capacitance_ff(TRIM_SIDE_UM))
    lines += [
        "",
        f"bounds and Cu in fF; worst half step {value:.4f} LSB at cap {name}, limit {HALF_STEP_DESIGN_LIMIT_LSB} LSB",
        f"trim code 3 to 4 at cap low: {increment:.3f} fF against half the designed step, {step / 2:.3f} fF",
    ]
    return lines


def main(argv=None):
    try:
        lines = report()
    except KitError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
