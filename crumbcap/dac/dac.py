from dataclasses import dataclass

import hdl21 as h

from crumbcap import tech
from crumbcap.dac import logic, sw3
from crumbcap.dac.array import BRIDGE_SIDE_UM, SUB_BITS, grid_rows, side_array, side_groups
from crumbcap.dac.logic import LOGIC_N, LOGIC_P, SUPPLY, Gates
from crumbcap.dac.sizing import MAIN_BITS, TRIM_SIDE_UM, UNIT_SIDE_UM
from crumbcap.prims.mim import MimTrim, TrimParams
from crumbcap.prims.mimarray import MimUnitArray

TRIM_BITS = 3
TRIM_SWITCH_WIDTH = 0.42  # um, each device; the largest trim node holds about 4 Ct
RESET_WIDTH = 2.0  # um, each device of the Y reset's first gate, which moves Y while the plates sit on their references
YHOLD_WIDTH = 32.0  # um, each device of the Y reset's second gate, which holds Y while the plates return to VCM
XHOLD_WIDTH = 32.0  # um, each device of the gate that ties X to VCM through the reset until ok_b falls
TIMER_LENGTH = 9.0  # um, the slow device of each timer stage
TIMER_STAGES = 4  # even, so the last stage follows smp
FAN_IN = 3  # inputs of each gate of the smp_ok and release trees
HOLD_DRIVE = 4  # the hold net reaches every sw3 cell
LATE_DRIVE = 4  # late reaches every engate and both trees
OUTPUT_FANOUT = sw3.OUTPUT_FANOUT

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
    yhold_width: float = YHOLD_WIDTH
    xhold_width: float = XHOLD_WIDTH
    timer_length: float = TIMER_LENGTH
    timer_stages: int = TIMER_STAGES
    name: str = "dac"


class Dac3Level:
    """Both sides of the split-array DAC: per side a MIM array (main on x, sub on y, the bridge Cb0 from x to y),
    one sw3 cell per bit, the trim capacitors from x to nodes that static switches tie to y or to VCM, the two-step
    Y reset and the X hold. The reset is timed by smp and the late signal of the timer (doc/dac.md)."""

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
        for field in ("trim_switch_width", "reset_width", "yhold_width", "xhold_width"):
            if getattr(params, field) < tech.MOS_MIN_WIDTH:
                raise ValueError(f"{field.replace('_', ' ')} {getattr(params, field)} um is below the least device width")
        if params.timer_length < tech.MOS_MIN_LENGTH:
            raise ValueError(f"timer length {params.timer_length} um is below the least device length")
        if not isinstance(params.timer_stages, int) or params.timer_stages < 2 or params.timer_stages % 2:
            raise ValueError(f"timer stages must be an even whole number of at least 2, not {params.timer_stages}")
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
        """en of one bit, held low while late is high."""
        gates = Gates()
        gates.inverter("ien", "en", "en_b")
        gates.nor("ng", "en_b", "late", "eng", n=2 * LOGIC_N, p=4 * LOGIC_P)
        return f"{self.params.name}_engate", ("en", "late", "eng", "vdd", "vss"), gates.rows

    def timer(self):
        """late = smp once smp has been high for the timer's delay, and low as soon as smp falls. Each inverter
        has one long device on the edge that follows the rise of smp and a short one on the edge that follows its
        fall, so the chain is clear again within a few gate delays of a conversion's start."""
        p = self.params
        gates = Gates()
        previous = "smp"
        for stage in range(1, p.timer_stages + 1):
            slow, fast = ("n", "p") if stage % 2 else ("p", "n")
            width = {"n": LOGIC_N, "p": LOGIC_P}
            gates.device(f"t{stage}_{slow}", slow, f"t{stage}", previous, SUPPLY[slow], width[slow], p.timer_length)
            gates.device(f"t{stage}_{fast}", fast, f"t{stage}", previous, SUPPLY[fast], width[fast])
            previous = f"t{stage}"
        gates.nand("nl", "smp", previous, "late_b")
        gates.inverter("il", "late_b", "late", n=LATE_DRIVE * LOGIC_N, p=LATE_DRIVE * LOGIC_P)
        return f"{p.name}_timer", ("smp", "late", "vdd", "vss"), gates.rows

    def trimswitch(self):
        """A trim node tied to y while t is high and to VCM while it is low."""
        width = self.params.trim_switch_width
        gates = Gates()
        gates.inverter("it", "t", "t_b")
        gates.transmission("on", "node", "y", "t", "t_b", width)
        gates.transmission("off", "node", "vcm", "t_b", "t", width)
        return f"{self.params.name}_trimsw", ("t", "node", "y", "vcm", "vdd", "vss"), gates.rows

    def yreset(self):
        """Y to VCM in two steps: a weak gate from the rise of smp, while every plate still sits on its reference,
        and a strong one from late, once Y has come to VCM, which holds it while the plates return."""
        p = self.params
        drive = _drive(p.yhold_width)
        gates = Gates()
        gates.inverter("is", "smp", "smp_b")
        gates.transmission("weak", "y", "vcm", "smp", "smp_b", p.reset_width)
        gates.inverter("il1", "late", "late_b", n=drive * LOGIC_N, p=drive * LOGIC_P)
        gates.inverter("il2", "late_b", "late_on", n=drive * LOGIC_N, p=drive * LOGIC_P)
        gates.transmission("strong", "y", "vcm", "late_on", "late_b", p.yhold_width)
        return f"{p.name}_yreset", ("y", "vcm", "smp", "late", "vdd", "vss"), gates.rows

    def xhold(self):
        """X tied to VCM from the rise of smp until every s0 conducts (ok_b falls)."""
        p = self.params
        drive = _drive(p.xhold_width)
        gates = Gates()
        gates.nand("nh", "smp", "ok_b", "on_b", n=2 * drive * LOGIC_N, p=drive * LOGIC_P)
        gates.inverter("ih", "on_b", "on", n=drive * LOGIC_N, p=drive * LOGIC_P)
        gates.transmission("hold", "x", "vcm", "on", "on_b", p.xhold_width)
        return f"{p.name}_xhold", ("x", "vcm", "smp", "ok_b", "vdd", "vss"), gates.rows

    def release(self):
        """hold = late while any cell's reference path is still on: the NOR and NAND levels reduce the 18 ref_dl
        nets to one net that is high once every reference switch has been off for its cell's delay chain."""
        inputs = [f"ref_dl_{index}" for index in range(2 * self.bit_count)]
        gates = Gates()
        nets, high, level = inputs, False, 0
        while len(nets) > 1 or not high:
            nets = _level(gates, nets, level, high)
            high, level = not high, level + 1
        gates.inverter("ilate", "late", "late_b")
        gates.nor("last", "late_b", nets[0], "hold", n=HOLD_DRIVE * LOGIC_N, p=2 * HOLD_DRIVE * LOGIC_P)
        return f"{self.params.name}_release", (*inputs, "late", "hold", "vdd", "vss"), gates.rows

    def ready(self):
        """ok = late and every cell's s0, as alternating levels of NAND and NOR gates of up to FAN_IN inputs. late
        joins the last NAND. ok comes three inverters after ok_b, so the X holds open before it rises."""
        s0_inputs = [f"s0_{index}" for index in range(2 * self.bit_count)]
        gates = Gates()
        nets, high, level = s0_inputs, True, 0
        while not (high and len(nets) < FAN_IN):
            nets = _level(gates, nets, level, high)
            high, level = not high, level + 1
        gates.stack("last", [*nets, "late"], "ok_b", series="n")
        gates.inverter("io1", "ok_b", "ok1")
        gates.inverter("io2", "ok1", "ok2")
        gates.inverter("iok", "ok2", "ok", n=2 * LOGIC_N, p=2 * LOGIC_P)
        return f"{self.params.name}_ready", (*s0_inputs, "late", "ok", "ok_b", "vdd", "vss"), gates.rows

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
        timer = logic_cell(self.timer)
        xhold = logic_cell(self.xhold)
        supplies = {port: net(port) for port in SUPPLY_PORTS}

        module.add(timer(smp=net("smp"), late=net("late"), vdd=net("vdd"), vss=net("vss")), name="timer")
        for bit, _, _ in self.bits():
            module.add(engate(en=net(f"en_{bit}"), late=net("late"), eng=net(f"eng_{bit}"), vdd=net("vdd"), vss=net("vss")),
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
            module.add(yreset(y=y, vcm=net("vcm"), smp=net("smp"), late=net("late"), vdd=net("vdd"), vss=net("vss")),
                       name=f"reset_{side}")
            module.add(xhold(x=x, vcm=net("vcm"), smp=net("smp"), ok_b=net("ok_b"), vdd=net("vdd"), vss=net("vss")),
                       name=f"xhold_{side}")

        conns = {f"s0_{index}": s0 for index, s0 in enumerate(s0_nets)}
        module.add(ready(late=net("late"), ok=net("smp_ok"), ok_b=net("ok_b"), vdd=net("vdd"), vss=net("vss"),
                         **conns), name="ready")
        conns = {f"ref_dl_{index}": ref for index, ref in enumerate(ref_nets)}
        module.add(release(late=net("late"), hold=net("hold"), vdd=net("vdd"), vss=net("vss"), **conns), name="release")
        return module

    # LAYOUT
    def cell(self, layout):
        from crumbcap.dac.layout import DacLayout

        return DacLayout(self).cell(layout)


def _level(gates, nets, level, high):
    """One level of a tree: NAND gates (inputs active high) or NOR gates of up to FAN_IN inputs; their outputs."""
    groups = [nets[start:start + FAN_IN] for start in range(0, len(nets), FAN_IN)]
    outputs = [f"l{level}_{index}" for index in range(len(groups))]
    for index, (group, output) in enumerate(zip(groups, outputs)):
        gates.stack(f"g{level}_{index}", group, output, series="n" if high else "p")
    return outputs


def _drive(width):
    """Width multiplier of the inverters that drive the gates of a switch this wide, as in sw3."""
    return max(1.0, width / (OUTPUT_FANOUT * LOGIC_P))
