from dataclasses import dataclass

import hdl21 as h

from crumbcap import tech
from crumbcap.dac import logic, sw3
from crumbcap.dac.array import BRIDGE_SIDE_UM, SUB_BITS, grid_rows, side_array, side_groups
from crumbcap.dac.logic import LOGIC_N, LOGIC_P, Gates
from crumbcap.dac.sizing import MAIN_BITS, TRIM_SIDE_UM, UNIT_SIDE_UM
from crumbcap.prims.mim import MimTrim, MimUnitArray, TrimParams

TRIM_BITS = 3
TRIM_SWITCH_WIDTH = 0.42  # um, each device; the largest trim node holds about 4 Ct
RESET_WIDTH = 2.0  # um, each device of the Y reset gate
FAN_IN = 3  # inputs of each gate of the smp_ok and release trees
HOLD_DRIVE = 4  # the hold net reaches every sw3 cell

SIDES = ("p", "n")
SUPPLY_PORTS = ("vrefp", "vrefn", "vcm", "vdd", "vss")


@dataclass(frozen=True)
class Dac3LevelParams:
    main_bits: int = MAIN_BITS
    sub_bits: int = SUB_BITS
    trim_bits: int = TRIM_BITS
    unit_um: float = UNIT_SIDE_UM
    bridge_um: float = BRIDGE_SIDE_UM  # Cb0
    trim_um: float = TRIM_SIDE_UM  # Ct
    s0_width: float = sw3.S0_WIDTH  # sw3 widths in um per unit capacitor
    s1_width: float = sw3.S1_WIDTH
    s2_width: float = sw3.S2_WIDTH
    trim_switch_width: float = TRIM_SWITCH_WIDTH
    reset_width: float = RESET_WIDTH
    name: str = "dac"


class Dac3Level:
    """Both sides of the split-array DAC: per side a MIM array (main on x, sub on y, the bridge Cb0 from x to y),
    one sw3 cell per bit, the trim capacitors from x to nodes that static switches tie to y or to VCM, and the Y
    reset. smp forces every cell to VCM through its en, and smp_ok rises once every cell's s0 conducts."""

    def __init__(self, params: Dac3LevelParams):
        for field in ("main_bits", "sub_bits", "trim_bits"):
            value = getattr(params, field)
            if not isinstance(value, int) or value < 1:
                raise ValueError(f"{field.replace('_', ' ')} must be a whole number of at least 1, not {value}")
        if params.sub_bits > params.main_bits:
            raise ValueError(f"{params.sub_bits} sub bits over {params.main_bits} main bits: the array seats the bridge "
                             "among the sub units, which must be the smaller band")
        if params.trim_bits > 4:
            raise ValueError(f"{params.trim_bits} trim bits would need {2 ** (params.trim_bits - 1)} Ct copies on one node; 4 at most")
        for field in ("trim_switch_width", "reset_width"):
            if getattr(params, field) < tech.MOS_MIN_WIDTH:
                raise ValueError(f"{field.replace('_', ' ')} {getattr(params, field)} um is below the least device width")
        self.params = params
        self.groups = side_groups(params.main_bits, params.sub_bits, params.bridge_um)
        self.array = MimUnitArray(
            side_array(f"{params.name}_array", rows=grid_rows(self.groups, unit_um=params.unit_um), unit_um=params.unit_um, groups=self.groups)
        )
        self.trim = MimTrim(TrimParams(
            copies=tuple(2**bit for bit in range(params.trim_bits)),
            nodes=tuple(f"t{2**bit}" for bit in range(params.trim_bits)),
            top="x",
            side_um=params.trim_um,
            name=f"{params.name}_trimcaps",
        ))

    # BITS
    @property
    def bit_count(self):
        return self.params.main_bits + self.params.sub_bits

    def bits(self):
        """(bit, group name, units) from the MSB down; bit main_bits + sub_bits - 1 drives the largest main group."""
        sub = self.params.sub_bits
        result = []
        for bit in reversed(range(self.bit_count)):
            units = 2 ** (bit - sub) if bit >= sub else 2**bit
            result.append((bit, f"m{units}" if bit >= sub else f"s{units}", units))
        return result

    def ports(self):
        """Port names in netlist order; a bus bit k of en is en_k."""
        bits = range(self.bit_count - 1, -1, -1)
        trims = range(self.params.trim_bits - 1, -1, -1)
        return ["xp", "xn", *SUPPLY_PORTS, *(f"en_{k}" for k in bits), *(f"d_{k}" for k in bits),
                *(f"trim_{k}" for k in trims), "smp", "smp_ok"]

    # CELLS
    def sw3(self, units, pol):
        p = self.params
        return sw3.Sw3(sw3.Sw3Params(units=units, pol=pol, name=f"{p.name}_sw3{pol}{units}", s0_width=p.s0_width,
                                     s1_width=p.s1_width, s2_width=p.s2_width))

    def engate(self):
        """en of one bit, held low while smp is high."""
        gates = Gates()
        gates.inverter("ien", "en", "en_b")
        gates.nor("ng", "en_b", "smp", "eng", n=2 * LOGIC_N, p=4 * LOGIC_P)
        return f"{self.params.name}_engate", ("en", "smp", "eng", "vdd", "vss"), gates.rows

    def trimswitch(self):
        """A trim node tied to y while t is high and to VCM while it is low."""
        width = self.params.trim_switch_width
        gates = Gates()
        gates.inverter("it", "t", "t_b")
        gates.transmission("on", "node", "y", "t", "t_b", width)
        gates.transmission("off", "node", "vcm", "t_b", "t", width)
        return f"{self.params.name}_trimsw", ("t", "node", "y", "vcm", "vdd", "vss"), gates.rows

    def yreset(self):
        gates = Gates()
        gates.transmission("rst", "y", "vcm", "ok", "ok_b", self.params.reset_width)
        return f"{self.params.name}_yreset", ("y", "vcm", "ok", "ok_b", "vdd", "vss"), gates.rows

    def release(self):
        """hold = smp while any cell's reference path is still on: the NOR and NAND levels reduce the 18 ref_dl
        nets to one net that is high once every reference switch has been off for its cell's delay chain."""
        inputs = [f"ref_dl_{index}" for index in range(2 * self.bit_count)]
        gates = Gates()
        nets, high, level = inputs, False, 0
        while len(nets) > 1 or not high:
            groups = [nets[start:start + FAN_IN] for start in range(0, len(nets), FAN_IN)]
            nets = [f"l{level}_{index}" for index in range(len(groups))]
            for index, (group, output) in enumerate(zip(groups, nets)):
                gates.stack(f"g{level}_{index}", group, output, series="n" if high else "p")
            high, level = not high, level + 1
        gates.inverter("ismp", "smp", "smp_b")
        gates.nor("last", "smp_b", nets[0], "hold", n=HOLD_DRIVE * LOGIC_N, p=2 * HOLD_DRIVE * LOGIC_P)
        return f"{self.params.name}_release", (*inputs, "smp", "hold", "vdd", "vss"), gates.rows

    def ready(self):
        """ok = smp and every cell's s0, as alternating levels of NAND and NOR gates of up to FAN_IN inputs. smp
        joins the last NAND, so it passes one gate and the output inverter."""
        s0_inputs = [f"s0_{index}" for index in range(2 * self.bit_count)]
        gates = Gates()
        nets, high, level = s0_inputs, True, 0
        while not (high and len(nets) < FAN_IN):
            groups = [nets[start:start + FAN_IN] for start in range(0, len(nets), FAN_IN)]
            nets = [f"l{level}_{index}" for index in range(len(groups))]
            for index, (group, output) in enumerate(zip(groups, nets)):
                gates.stack(f"g{level}_{index}", group, output, series="n" if high else "p")
            high, level = not high, level + 1
        gates.stack("last", [*nets, "smp"], "ok_b", series="n")
        gates.inverter("iok", "ok_b", "ok", n=2 * LOGIC_N, p=2 * LOGIC_P)
        return f"{self.params.name}_ready", (*s0_inputs, "smp", "ok", "ok_b", "vdd", "vss"), gates.rows

    # SCHEMATIC
    def module(self):
        p = self.params
        module = h.Module(name=p.name)
        for port in self.ports():
            module.add(h.Inout(name=port))

        def net(name):
            if module.get(name) is None:
                module.add(h.Signal(name=name))
            return module.get(name)

        made = {}

        def cell(key, build):
            if key not in made:
                made[key] = build()
            return made[key]

        def logic_cell(builder):
            name, ports, rows = builder()
            return cell(name, lambda: logic.module_of(name, ports, rows))

        array = cell("array", self.array.module)
        trim = cell("trim", self.trim.module)
        engate = logic_cell(self.engate)
        trimswitch = logic_cell(self.trimswitch)
        yreset = logic_cell(self.yreset)
        ready = logic_cell(self.ready)
        release = logic_cell(self.release)
        supplies = {port: net(port) for port in SUPPLY_PORTS}

        for bit, _, _ in self.bits():
            module.add(engate(en=net(f"en_{bit}"), smp=net("smp"), eng=net(f"eng_{bit}"), vdd=net("vdd"), vss=net("vss")),
                       name=f"gate_{bit}")

        s0_nets, ref_nets = [], []
        for side in SIDES:
            x, y = net(f"x{side}"), net(f"y{side}")
            plates = {group: net(f"bot{side}_{bit}") for bit, group, _ in self.bits()}
            module.add(array(x=x, y=y, vss=net("vss"), **plates), name=f"array_{side}")
            for bit, _, units in self.bits():
                cell_module = cell(("sw3", units, side), self.sw3(units, side).module)
                s0, ref = net(f"s0{side}_{bit}"), net(f"ref{side}_{bit}")
                s0_nets.append(s0)
                ref_nets.append(ref)
                module.add(cell_module(en=net(f"eng_{bit}"), d=net(f"d_{bit}"), bot=net(f"bot{side}_{bit}"), s0=s0,
                                       ref_dl=ref, hold=net("hold"), **supplies), name=f"sw{side}_{bit}")
            nodes = {f"t{2**bit}": net(f"t{side}_{bit}") for bit in range(p.trim_bits)}
            module.add(trim(x=x, **nodes), name=f"trim_{side}")
            for bit in range(p.trim_bits):
                module.add(trimswitch(t=net(f"trim_{bit}"), node=net(f"t{side}_{bit}"), y=y, vcm=net("vcm"),
                                      vdd=net("vdd"), vss=net("vss")), name=f"trimsw{side}_{bit}")
            module.add(yreset(y=y, vcm=net("vcm"), ok=net("smp_ok"), ok_b=net("smp_ok_b"), vdd=net("vdd"),
                              vss=net("vss")), name=f"reset_{side}")

        conns = {f"s0_{index}": s0 for index, s0 in enumerate(s0_nets)}
        module.add(ready(smp=net("smp"), ok=net("smp_ok"), ok_b=net("smp_ok_b"), vdd=net("vdd"), vss=net("vss"),
                         **conns), name="ready")
        conns = {f"ref_dl_{index}": ref for index, ref in enumerate(ref_nets)}
        module.add(release(smp=net("smp"), hold=net("hold"), vdd=net("vdd"), vss=net("vss"), **conns), name="release")
        return module
