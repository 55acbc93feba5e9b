import re
from dataclasses import dataclass

from crumbcap import tech
from crumbcap.prims.fingers import SUPPLY, FingerRows, Role
from crumbcap.prims.guardring import GuardRing, GuardRingParams
from crumbcap.prims.mos import MODELS
from crumbcap.prims.draw import snap

PATTERNS = {"ABBA": 1, "ABBA/BAAB": 2}  # rows
RING = {"n": "psub", "p": "nwell"}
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
        self.ring = GuardRing(GuardRingParams(RING[params.kind], _Core(self), name=self.name))

    def ports(self):
        return ["da", "db", "ga", "gb", "s", self.supply]

    def module(self):
        return self.ring.module()

    def cell(self, layout):
        return self.ring.cell(layout)

    def pattern_lines(self):
        """The unit pattern, top row first, with D for a dummy."""
        return ["D" + row + "D" for row in reversed(self.rows)]


class _Core:
    """The fingers without their ring, as GuardRing takes its contents."""

    def __init__(self, pair):
        self.pair = pair
        self.name = pair.core.name

    def module(self):
        return self.pair.core.module(self.pair.ports())

    def cell(self, layout):
        return self.pair.core.cell(layout, self.pair.ports())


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
    if params.kind not in MODELS:
        raise ValueError(f"kind must be 'n' or 'p', not {params.kind!r}")
    model = MODELS[params.kind]
    if params.w < tech.MOS_MIN_WIDTH:
        raise ValueError(f"finger width {params.w:g} um is below the least {model} width of {tech.MOS_MIN_WIDTH} um")
    if params.l < tech.MOS_MIN_LENGTH:
        raise ValueError(f"length {params.l:g} um is below the least {model} length of {tech.MOS_MIN_LENGTH} um")
    for label, value in (("finger width", params.w), ("length", params.l)):
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"{label} {value:g} um is off the {tech.GRID} um grid")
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
