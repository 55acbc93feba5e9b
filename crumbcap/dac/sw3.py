from dataclasses import dataclass

from crumbcap.dac import logic
from crumbcap.dac.logic import LOGIC_N, LOGIC_P, Gates
from crumbcap.dac.rows import RowLayout
from crumbcap.prims.draw import snap

# SWITCH WIDTH PER UNIT CAPACITOR (um)
S0_WIDTH = 1.0  # each device of the VCM transmission gate
S1_WIDTH = 1.0  # PMOS to VREFP
S2_WIDTH = 0.5  # NMOS to VREFN, about three times stronger than the PMOS per um
SWITCH_L = logic.LENGTH

# DRIVER
DELAY_L = 1.0  # the delay inverters are long to set the break-before-make gap
OUTPUT_FANOUT = 4.0  # switch width over the width of the stage that drives its gate

PORTS = ("en", "d", "bot", "vrefp", "vrefn", "vcm", "vdd", "vss", "s0", "ref_dl", "hold")  # s0 and ref_dl out
GATE_NETS = ("s0", "s0_b", "s1_b", "s2")

# LAYOUT
CHANNEL_TRACKS = 10  # every size has this many, so cells of any size abut with rails and buses in line
PIN_LENGTH = 4.0  # least met3 of a port or gate net, so a wire from above finds room on it in the DAC


@dataclass(frozen=True)
class Sw3Params:
    units: int = 1  # unit capacitors on the bottom plate
    pol: str = "p"  # "n": the n array's cell, where d = 1 selects VREFN
    name: str = "sw3"
    s0_width: float = S0_WIDTH  # um per unit capacitor
    s1_width: float = S1_WIDTH
    s2_width: float = S2_WIDTH


class Sw3:
    def __init__(self, params: Sw3Params):
        if params.units < 1:
            raise ValueError(f"sw3 drives {params.units} units; it needs at least 1")
        if params.pol not in ("p", "n"):
            raise ValueError(f"sw3 polarity {params.pol!r} is neither 'p' nor 'n'")
        self.params = params

    # SIZES
    def switch_widths(self):
        p = self.params
        return {"s0n": p.s0_width * p.units, "s0p": p.s0_width * p.units, "s1": p.s1_width * p.units, "s2": p.s2_width * p.units}

    def drive(self):
        """Width multiplier of the stages that drive the switch gates."""
        return max(1.0, self.params.s0_width * self.params.units / (OUTPUT_FANOUT * LOGIC_P))

    def devices(self):
        """Every device as (name, kind, drain, gate, source, bulk, total width, length), in netlist order."""
        widths = self.switch_widths()
        drive = self.drive()
        dsel = "d" if self.params.pol == "p" else "d_b"
        gates = Gates()
        rows = gates.rows
        inverter, nor, nand = gates.inverter, gates.nor, gates.nand

        # inputs
        inverter("ien", "en", "en_b")
        if self.params.pol == "n":
            inverter("id", "d", "d_b")

        # cross-coupled NOR pair, one output a phase; hold keeps the VCM phase off until the DAC releases it
        gates.stack("nv", ("en", "ref_dl", "hold"), "v", series="p")
        nor("nr", "en_b", "vcm_dl", "r")

        # VCM gate drive
        inverter("b0", "v", "s0_b", snap(LOGIC_N * drive), snap(LOGIC_P * drive))
        inverter("b1", "s0_b", "s0", snap(LOGIC_N * drive), snap(LOGIC_P * drive))

        # reference gate drive
        inverter("br", "r", "r_b")
        nand("g1", "r", dsel, "s1_b", snap(2 * LOGIC_N * drive), snap(LOGIC_P * drive))
        nor("g2", "r_b", dsel, "s2", snap(max(LOGIC_N, LOGIC_N * drive / 2)), snap(LOGIC_P * drive))

        # delay stages: s0 to the reference NOR, r_b to the VCM NOR
        inverter("dv1", "s0", "dv1", length=DELAY_L)
        inverter("dv2", "dv1", "vcm_dl", length=DELAY_L)
        inverter("dr1", "r_b", "dr1", length=DELAY_L)
        inverter("dr2", "dr1", "dr2", length=DELAY_L)
        inverter("dr3", "dr2", "ref_dl", length=DELAY_L)

        # switches
        rows.append(("s0n", "n", "bot", "s0", "vcm", "vss", widths["s0n"], SWITCH_L))
        rows.append(("s0p", "p", "bot", "s0_b", "vcm", "vdd", widths["s0p"], SWITCH_L))
        rows.append(("s1", "p", "bot", "s1_b", "vrefp", "vdd", widths["s1"], SWITCH_L))
        rows.append(("s2", "n", "bot", "s2", "vrefn", "vss", widths["s2"], SWITCH_L))
        return rows

    def mos(self, kind, width, length):
        return logic.mos(kind, width, length)

    # VIEWS
    def module(self):
        return logic.module_of(self.params.name, PORTS, self.devices())

    def row_layout(self):
        """The unplaced row layout; draw() places it and gives the cell, pins() the labelled tracks after."""
        return RowLayout(self.params.name, self.devices(), (*PORTS, *GATE_NETS), tracks=CHANNEL_TRACKS,
                         pin_length=PIN_LENGTH)

    def cell(self, layout):
        return self.row_layout().draw(layout)
