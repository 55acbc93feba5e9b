import argparse
import functools
import sys
import threading
from pathlib import Path

from crumbcap.analysis import spice
from crumbcap.netlist import spice_text
from crumbcap.prims.mos import Mos, MosParams

# SAMPLING SWITCH
# A transmission gate of 22 fingers of 2 um a device, L = 0.5 um, between each input and its top plate. Its
# resistance at VCM is 0.7 times that of the main s0 switches of one side in parallel (31 um a device), the
# least sampling-path resistance that the port table allows. The width was scaled from 31 um / 0.7 and checked
# with python -m crumbcap.analysis.sampling, which printed ratio 0.705 (83.8 against 118.9 ohm) at ff
# 3.63 V 0 degC and 0.704 (240.8 against 342.2 ohm) at ss 2.97 V 85 degC.
FINGERS = 22
FINGER_WIDTH = 2.0
LENGTH = 0.5
RATIO = 0.7  # sampling switch against the main s0 switches
NAME = "bench_sampler"
PROBE = 0.01  # V across each switch
GATE_WIDTH = 0.1  # V of the drive's input over which its output swings most of the way


class SamplingError(RuntimeError):
    pass


_LOCK = threading.Lock()


def subckts():
    """The sampling gate as .subckt bench_sampler in out on on_b vdd vss, with one kit device a finger."""
    # Hdl21 elaborates a module in place, so runs that build their decks side by side in threads must not
    # elaborate the one cached device module at once: the first call writes the text and the rest read it.
    with _LOCK:
        return _subckts()


@functools.cache
def _subckts():
    text = []
    for kind in ("n", "p"):
        params = MosParams(kind=kind, w=FINGER_WIDTH, l=LENGTH, fingers=FINGERS, tie=False, name=f"{NAME}_{kind}")
        lines = spice_text(Mos(params).module(), "crumbcap.analysis.sampling").splitlines()
        text += [line for line in lines if not line.startswith("*")]
    text += [f".subckt {NAME} in out on on_b vdd vss", f"xn out on in vss {NAME}_n", f"xp out on_b in vdd {NAME}_p",
             ".ends"]
    return "\n".join(text) + "\n"


def gate_sources(vdd):
    """The gate drive: on while both smp and smp_ok are high, so the switch closes on smp_ok and opens as soon
    as smp falls."""
    # The drive switches where the later of the two crosses VDD/2, as logic would. Gates that followed smp_ok
    # itself would let the switch conduct while smp_ok is still rising.
    both = "min(v(smp), v(smp_ok))"
    return [f"bsample_on sample_on 0 v={vdd / 2:g} * (1 + tanh(({both} - {vdd / 2:g}) / {GATE_WIDTH:g}))",
            f"bsample_off sample_on_b 0 v={vdd:g} - v(sample_on)"]


# RESISTANCE AT VCM
def ron_deck(dac, netlist, header, vdd):
    level = vdd / 2
    lines = [f"on-resistance of {NAME} against the main s0 switches of {dac.params.name}, p side", header,
             spice.SOLVER, f".include {Path(netlist).resolve()}", subckts(),
             f"vdd vdd 0 {vdd:g}", f"vrefp vrefp 0 {vdd:g}", "vrefn vrefn 0 0", f"vcm vcm 0 {level:g}"]
    main = [(bit, units) for bit, group, units in dac.bits() if group.startswith("m")]
    for bit, units in main:
        lines += [f"xs{bit} 0 0 bot{bit} vrefp vrefn vcm vdd 0 s0_{bit} ref_{bit} 0 {dac.params.name}_sw3p{units}",
                  f"vb{bit} bot{bit} 0 {level + PROBE:g}"]
    lines += [f"vin sample_in 0 {level + PROBE:g}", f"vout sample_out 0 {level:g}",
              f"xsample sample_in sample_out vdd 0 vdd 0 {NAME}"]
    total = " + ".join(f"abs(i(vb{bit}))" for bit, _ in main)
    lines += [".control", "op", f"let r_main = {PROBE:g} / ({total})", f"let r_sample = {PROBE:g} / abs(i(vin))",
              'echo "ron r_main_ohm = $&r_main"', 'echo "ron r_sample_ohm = $&r_sample"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistances(dac, netlist, header, vdd, folder):
    """(parallel resistance of the main s0 switches, resistance of the sampling switch) in ohm, at VCM."""
    found = spice.values(spice.run(ron_deck(dac, netlist, header, vdd), folder, "ron"), "ron ")
    for name in ("r_main_ohm", "r_sample_ohm"):
        if name not in found or found[name] <= 0:
            raise SamplingError(f"the run printed no positive {name}")
    return found["r_main_ohm"], found["r_sample_ohm"]


def main(argv=None):
    from crumbcap.analysis.reset import POINTS
    from crumbcap.dac.dac import Dac3Level, Dac3LevelParams

    parser = argparse.ArgumentParser(prog="python -m crumbcap.analysis.sampling",
                                     description="on-resistance of the reset bench's sampling switch at VCM")
    parser.add_argument("--netlist", default="cells/dac.spice")
    parser.add_argument("--point", choices=POINTS, default="ff_0C_3.63V")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    corner, temp, vdd = POINTS[args.point]
    folder = Path(args.out or f"build/sampling/{args.point}")
    try:
        main_ohm, sample_ohm = resistances(Dac3Level(Dac3LevelParams()), args.netlist, spice.header(corner, temp, vdd),
                                           vdd, folder)
    except (SamplingError, spice.SpiceError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1
    print(f"r_main_ohm = {main_ohm:.2f}\nr_sample_ohm = {sample_ohm:.2f}\nratio = {sample_ohm / main_ohm:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
