import math

import hdl21 as h

from crumbcap.prims.draw import snap
from crumbcap.prims.mos import Mos, MosParams

LOGIC_N = 0.42
LOGIC_P = 1.0
LENGTH = 0.5
FINGER_MAX = 2.0  # wider devices are split into fingers of at most this width
SUPPLY = {"n": "vss", "p": "vdd"}  # source of a gate's pull-down or pull-up, and every body


class Gates:
    """Static gates and transmission gates in nfet_g5v0d10v5 and pfet_g5v0d10v5, collected as device rows
    (name, kind, drain, gate, source, bulk, total width, length) in the order they are added."""

    def __init__(self):
        self.rows = []

    def device(self, name, kind, drain, gate, source, width, length=LENGTH):
        self.rows.append((name, kind, drain, gate, source, SUPPLY[kind], width, length))

    def inverter(self, name, a, y, n=LOGIC_N, p=LOGIC_P, length=LENGTH):
        self.device(f"{name}_p", "p", y, a, "vdd", p, length)
        self.device(f"{name}_n", "n", y, a, "vss", n, length)

    def nor(self, name, a, b, y, n=LOGIC_N, p=2 * LOGIC_P):
        self.stack(name, (a, b), y, series="p", n=n, p=p)

    def nand(self, name, a, b, y, n=2 * LOGIC_N, p=LOGIC_P):
        self.stack(name, (a, b), y, series="n", n=n, p=p)

    def stack(self, name, inputs, y, series, n=None, p=None):
        """NOR (series pfets) or NAND (series nfets) of any number of inputs. The series devices are widened by
        their count; one input gives an inverter."""
        if len(inputs) == 1:
            self.inverter(name, inputs[0], y)
            return
        count = len(inputs)
        n = n if n is not None else LOGIC_N * (count if series == "n" else 1)
        p = p if p is not None else LOGIC_P * (count if series == "p" else 1)
        letters = "abcdefgh"
        width = {"n": n, "p": p}
        inner = [f"{name}_m" if index == 0 else f"{name}_m{index + 1}" for index in range(count - 1)]
        # series chain from the supply to y, input a at the supply end
        if series == "p":
            chain = [SUPPLY["p"], *inner, y]
            for index, net in enumerate(inputs):
                self.device(f"{name}_p{letters[index]}", "p", chain[index + 1], net, chain[index], width["p"])
            for index, net in enumerate(inputs):
                self.device(f"{name}_n{letters[index]}", "n", y, net, SUPPLY["n"], width["n"])
        else:
            for index, net in enumerate(inputs):
                self.device(f"{name}_p{letters[index]}", "p", y, net, SUPPLY["p"], width["p"])
            chain = [y, *inner, SUPPLY["n"]]
            for index, net in enumerate(inputs):
                self.device(f"{name}_n{letters[index]}", "n", chain[index], net, chain[index + 1], width["n"])

    def transmission(self, name, a, b, on, on_b, width):
        """A transmission gate from a to b, conducting while on is high and on_b low."""
        self.device(f"{name}_n", "n", a, on, b, width)
        self.device(f"{name}_p", "p", a, on_b, b, width)


def mos(kind, width, length):
    """The Mos that draws a device of this total width, in fingers of at most FINGER_MAX."""
    fingers = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    return Mos(MosParams(kind=kind, w=snap(width / fingers), l=length, fingers=fingers))


def module_of(name, ports, rows):
    """An Hdl21 module of the given ports that holds every device row."""
    module = h.Module(name=name)
    for port in ports:
        module.add(h.Inout(name=port))
    for device, kind, drain, gate, source, bulk, width, length in rows:
        conns = {}
        for terminal, net in (("d", drain), ("g", gate), ("s", source), ("b", bulk)):
            if module.get(net) is None:
                module.add(h.Signal(name=net))
            conns[terminal] = module.get(net)
        module.add(mos(kind, width, length).module()(**conns), name=device)
    return module
