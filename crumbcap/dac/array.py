from crumbcap.dac.sizing import UNIT_SIDE_UM
from crumbcap.prims.mim import Group, MimArrayParams

MAIN_UNIT_LSB = 16
SUB_UNIT_LSB = 1

# Cb0 about Cb* - 3.5 Ct, with CpY and the x-y coupling of the first extraction, between the extracted and the
# model reading of Cu (doc/unit_array.md). The bridge study sets it; the slot keeps the unit pitch, so nothing
# else moves with it.
BRIDGE_SIDE_UM = 7.4

# One side of the DAC: main array on x, sub array on y, and the bridge from x to y.
SIDE_GROUPS = (
    Group("m16", 16, "x", weight=MAIN_UNIT_LSB),
    Group("m8", 8, "x", weight=MAIN_UNIT_LSB),
    Group("m4", 4, "x", weight=MAIN_UNIT_LSB),
    Group("m2", 2, "x", weight=MAIN_UNIT_LSB),
    Group("m1", 1, "x", weight=MAIN_UNIT_LSB),
    Group("bridge", 1, "x", bottom="y", binary=False, side_um=BRIDGE_SIDE_UM),
    Group("s8", 8, "y", weight=SUB_UNIT_LSB),
    Group("s4", 4, "y", weight=SUB_UNIT_LSB),
    Group("s2", 2, "y", weight=SUB_UNIT_LSB),
    Group("s1", 1, "y", weight=SUB_UNIT_LSB),
)


def side_array(name="unitarray", rows=6, cols=8, dummies=1, centroid=True, unit_um=UNIT_SIDE_UM):
    return MimArrayParams(
        groups=SIDE_GROUPS, unit_um=unit_um, rows=rows, cols=cols, dummies=dummies, centroid=centroid, name=name
    )
