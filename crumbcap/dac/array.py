import math

from crumbcap.dac.sizing import MAIN_BITS, UNIT_SIDE_UM
from crumbcap.prims.mimarray import Group, MimArrayParams, place

SUB_BITS = 4
COLUMNS = 8

# Cb0, from the bridge study (doc/bridge_study.md): about Cb* - 3.5 Ct with CpY and the x-y coupling counted, so
# the best trim code lies near the middle of 0 to 7 at nominal. The slot keeps the unit pitch, so nothing else
# moves with it.
BRIDGE_SIDE_UM = 7.35


def side_groups(main_bits=MAIN_BITS, sub_bits=SUB_BITS, bridge_um=BRIDGE_SIDE_UM):
    """One side of the DAC: the main array on x, the sub array on y, and the bridge from x to y. Group m<n> and
    s<n> hold n units; a main unit weighs 2^sub_bits sub units."""
    main = [Group(f"m{2**bit}", 2**bit, "x", weight=2**sub_bits) for bit in reversed(range(main_bits))]
    sub = [Group(f"s{2**bit}", 2**bit, "y", weight=1) for bit in reversed(range(sub_bits))]
    bridge = Group("bridge", 1, "x", bottom="y", binary=False, side_um=bridge_um)
    return (*main, bridge, *sub)


SIDE_GROUPS = side_groups()


def grid_rows(groups, cols=COLUMNS, unit_um=UNIT_SIDE_UM):
    """The fewest rows of cols columns on which the array places every group on a common centroid. Each top
    net's band takes whole rows and the outer band splits into two halves, so the count is found by trying."""
    least = math.ceil((sum(group.units for group in groups) + 1) / cols)
    for rows in range(least, least + 4):
        try:
            place(side_array(rows=rows, cols=cols, unit_um=unit_um, groups=groups))
        except ValueError:
            continue
        return rows
    raise ValueError(f"no grid of {cols} columns and up to {least + 3} rows holds the groups")


def side_array(name="unitarray", rows=6, cols=COLUMNS, dummies=1, centroid=True, unit_um=UNIT_SIDE_UM, groups=SIDE_GROUPS):
    return MimArrayParams(groups=groups, unit_um=unit_um, rows=rows, cols=cols, dummies=dummies, centroid=centroid, name=name)
