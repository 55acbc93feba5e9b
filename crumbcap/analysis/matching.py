import os
import sys
from pathlib import Path

import numpy as np

from crumbcap.analysis import spice

# The crossing is found by linear interpolation of Ia - Ib, so the sweep step is checked against the local curvature
# and a figure is refused where the interpolation could be off by more than this.
RESOLUTION = 0.01e-6  # V

COLUMNS = {"pair": ("vdiff", "ia", "ib"), "mirror": ("iref", "iout")}
DATA_FILES = {"pair": "pair.data", "mirror": "mirror.data"}
RATIO = 4  # mirror_p output fingers per reference finger


class MatchingError(RuntimeError):
    pass


# DATA FILES
def read(path, names):
    """Columns NAMES of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        header, data = spice.read_wrdata(path)
    except spice.SpiceError as error:
        raise MatchingError(str(error)) from error
    missing = [name for name in names if name not in header]
    if missing:
        raise MatchingError(f"data file {path} has no column {missing[0]}")
    if not len(data):
        raise MatchingError(f"data file {path} holds no data line")
    return {name: data[:, header.index(name)] for name in names}


# PAIR
def offset(vdiff, ia, ib):
    """V(gb) - V(ga) at which Ia = Ib, by linear interpolation of Ia - Ib over the sweep."""
    vdiff, ia, ib = (np.asarray(column, dtype=float) for column in (vdiff, ia, ib))
    if len(vdiff) < 4:
        raise MatchingError(f"the sweep has {len(vdiff)} points, fewer than four")
    if np.any(np.diff(vdiff) <= 0):
        raise MatchingError("vdiff does not increase along the sweep")
    if np.any(ia <= 0) or np.any(ib <= 0):
        raise MatchingError("a drain current is zero or flows out of its drain")

    difference = ia - ib
    signed = np.nonzero(difference)[0]
    flips = signed[:-1][np.sign(difference[signed[:-1]]) != np.sign(difference[signed[1:]])]
    span = f"{vdiff[0] * 1e3:.3f} to {vdiff[-1] * 1e3:.3f} mV"
    if len(flips) == 0:
        raise MatchingError(f"Ia - Ib does not cross zero from {span}")
    if len(flips) > 1:
        raise MatchingError(f"Ia - Ib crosses zero {len(flips)} times from {span}")
    before = flips[0]
    after = signed[np.searchsorted(signed, before) + 1]
    zeros = np.nonzero(difference == 0)[0]
    if np.any((zeros < before) | (zeros > after)):
        raise MatchingError(f"Ia - Ib touches zero away from its crossing from {span}")
    if after - before > 2:
        raise MatchingError(f"Ia - Ib is zero over {after - before - 1} sweep points")
    if after - before == 2:
        return float(vdiff[before + 1])

    step = vdiff[after] - vdiff[before]
    slope = (difference[after] - difference[before]) / step
    bound = step**2 / 8 * curvature(vdiff, difference, before, after) / abs(slope)
    if bound > RESOLUTION:
        raise MatchingError(f"the sweep step of {step * 1e6:.3g} uV leaves the crossing uncertain by up to "
                            f"{bound * 1e6:.3g} uV")
    return float(vdiff[before] - difference[before] / slope)


def curvature(x, y, first, last):
    """Greatest |y''| from the three-point differences centred on points FIRST to LAST."""
    found = []
    for centre in range(max(first, 1), min(last, len(x) - 2) + 1):
        left, right = x[centre] - x[centre - 1], x[centre + 1] - x[centre]
        slopes = (y[centre] - y[centre - 1]) / left, (y[centre + 1] - y[centre]) / right
        found.append(abs(2 * (slopes[1] - slopes[0]) / (left + right)))
    return max(found)


def pair_report(columns):
    value = offset(*columns)
    return f"offset_abs_uv = {abs(value) * 1e6:.4f}\noffset_mv = {value * 1e3:.7f}"


# MIRROR
def ratio_error(iref, iout):
    """Iout / (4 Iref) - 1 of a single operating point."""
    if len(iref) != 1:
        raise MatchingError(f"the data holds {len(iref)} operating points, not one")
    reference, output = float(iref[0]), float(iout[0])
    if reference <= 0:
        raise MatchingError(f"the reference current {reference:.4g} A is zero or of the wrong sign")
    if output <= 0:
        raise MatchingError(f"the output current {output:.4g} A is zero or of the wrong sign")
    return output / (RATIO * reference) - 1


def mirror_report(columns):
    value = ratio_error(*columns) * 100
    return f"ratio_err_abs_pct = {abs(value):.6f}\nratio_err_pct = {value:.6f}"


REPORTS = {"pair": pair_report, "mirror": mirror_report}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in REPORTS or len(argv) > 2:
        print("matching: give pair or mirror, then the data file unless SIGNOFF_DIR is set", file=sys.stderr)
        return 2
    bench = argv[0]
    if len(argv) == 2:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA_FILES[bench]
    else:
        print(f"matching: give the {bench} data file, or run as signoff's post script with SIGNOFF_DIR set",
              file=sys.stderr)
        return 2
    try:
        text = REPORTS[bench](read(path, COLUMNS[bench]).values())
    except MatchingError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
