import re
from dataclasses import dataclass

from crumbcap.prims.fingers import RING, SUPPLY, Contents, FingerRows, Role, check_device
from crumbcap.prims.guardring import GuardRing, GuardRingParams

ROLES = {"R": Role("ref", "ref"), "O": Role("out", "ref")}
TRACKS = ["ref", "out"]  # nearest the row first


@dataclass(frozen=True)
class MirrorParams:
    kind: str = "p"
    w: float = 5.0  # finger width, um
    l: float = 5.0  # um
    ratio: int = 4  # output to reference
    fingers: int = 2  # of the reference
    name: str = ""  # mirror_KIND when empty


class Mirror:
    """A current mirror of nfet_g5v0d10v5 or pfet_g5v0d10v5 fingers in one row, in a guard ring. Ports ref (the
    diode-connected reference's gate and drain), out (the output's drain) and the supply, vss for n and vdd for
    p, which takes every source, the body and the ring. Fingers come in two-finger units; the reference units
    stand at the centre with half the output units on each side."""

    def __init__(self, params: MirrorParams):
        _check(params)
        self.params = params
        self.name = params.name or f"mirror_{params.kind}"
        self.supply = SUPPLY[params.kind]
        self.rows = [row_pattern(params.ratio, params.fingers)]
        self.core = FingerRows(f"{self.name}_core", params.kind, params.w, params.l, self.rows, ROLES,
                               self.supply, TRACKS)
        self.ring = GuardRing(GuardRingParams(RING[params.kind], Contents(self), name=self.name))

    def ports(self):
        return ["ref", "out", self.supply]

    def module(self):
        return self.ring.module()

    def cell(self, layout):
        return self.ring.cell(layout)

    def pattern_lines(self):
        """The unit pattern, with D for a dummy."""
        return ["D" + row + "D" for row in self.rows]


def row_pattern(ratio, fingers):
    reference = fingers // 2
    side = "O" * (ratio * reference // 2)
    return side + "R" * reference + side


def _check(params):
    check_device(params.kind, params.w, params.l)
    if not isinstance(params.ratio, int) or params.ratio < 1:
        raise ValueError(f"ratio must be a whole number of at least 1, not {params.ratio}")
    if not isinstance(params.fingers, int) or params.fingers < 2 or params.fingers % 2:
        raise ValueError(f"reference fingers must be an even number of at least 2, not {params.fingers}")
    if (params.ratio * params.fingers // 2) % 2:
        raise ValueError(f"ratio {params.ratio} with {params.fingers} reference fingers gives an odd number of "
                         f"output units, which cannot stand evenly on both sides of the reference")
    if params.name and not re.fullmatch(r"[A-Za-z_]\w*", params.name):
        raise ValueError(f"{params.name} is not a legal cell name")
