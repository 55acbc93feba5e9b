import re
from dataclasses import dataclass

from crumbcap.prims.fingers import RING, SUPPLY, Contents, FingerRows, Role, check_device
from crumbcap.prims.guardring import GuardRing, GuardRingParams

PATTERNS = {"ABBA": 1, "ABBA/BAAB": 2}  # rows
ROLES = {"A": Role("da", "ga"), "B": Role("db", "gb")}
PARTNER = {"da": "db", "db": "da", "ga": "gb", "gb": "ga"}
TRACKS = ["ga", "da", "db", "gb"]  # lower channel, nearest the row first


@dataclass(frozen=True)
class PairParams:
    kind: str = "n"
    w: float = 8.0  # finger width, um
    l: float = 0.75  # um
    fingers: int = 16  # a side
    pattern: str = "ABBA/BAAB"
    name: str = ""  # matchedpair_KIND when empty


class MatchedPair:
    """Two equal halves of nfet_g5v0d10v5 or pfet_g5v0d10v5 fingers on a common centroid, in a guard ring.

    Ports da, db (drains), ga, gb (gates), s (common source) and the body, vss for n and vdd for p, which the
    ring joins. Fingers come in two-finger units (source, drain, source), so a half of F fingers has F/2 units.
    ABBA keeps one row of units; ABBA/BAAB puts ABBA... in the lower row and the same turned by 180 degrees,
    which reads BAAB..., in the upper row."""

    def __init__(self, params: PairParams):
        _check(params)
        self.params = params
        self.name = params.name or f"matchedpair_{params.kind}"
        self.supply = SUPPLY[params.kind]
        self.rows = pattern_rows(params.pattern, params.fingers)
        self.core = FingerRows(f"{self.name}_core", params.kind, params.w, params.l, self.rows, ROLES, "s",
                               TRACKS, PARTNER)
        self.ring = GuardRing(GuardRingParams(RING[params.kind], Contents(self), name=self.name))

    def ports(self):
        return ["da", "db", "ga", "gb", "s", self.supply]

    def module(self):
        return self.ring.module()

    def cell(self, layout):
        return self.ring.cell(layout)

    def pattern_lines(self):
        """The unit pattern, top row first, with D for a dummy."""
        return ["D" + row + "D" for row in reversed(self.rows)]


def pattern_rows(pattern, fingers):
    """Rows of unit letters, bottom first. The upper row of ABBA/BAAB is the lower one turned by 180 degrees with
    A and B exchanged, which leaves the letters of ABBA... in the order BAAB... ."""
    units = fingers // 2
    rows = PATTERNS[pattern]
    per_row = units // rows  # units of each half in a row
    block = "ABBA" * (per_row // 2)
    if rows == 1:
        return [block]
    return [block, block.translate(str.maketrans("AB", "BA"))]


def _check(params):
    check_device(params.kind, params.w, params.l)
    if params.pattern not in PATTERNS:
        raise ValueError(f"pattern must be one of {', '.join(PATTERNS)}, not {params.pattern!r}")
    if not isinstance(params.fingers, int) or params.fingers < 1:
        raise ValueError(f"fingers a side must be a positive integer, not {params.fingers}")
    if params.fingers % 2:
        raise ValueError(f"{params.fingers} fingers a side is odd, and a common centroid needs two-finger units")
    step = 4 * PATTERNS[params.pattern]
    if params.fingers % step:
        raise ValueError(f"{params.pattern} needs a multiple of {step} fingers a side, not {params.fingers}")
    if params.name and not re.fullmatch(r"[A-Za-z_]\w*", params.name):
        raise ValueError(f"{params.name} is not a legal cell name")
