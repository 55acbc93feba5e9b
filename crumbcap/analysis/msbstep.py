import argparse
import re
import sys
from pathlib import Path

import numpy as np

from crumbcap.analysis import bbm, spice

# SCHEDULE (s)
# Every plate starts at VCM with X held there by a 1 Tohm tie, then en_8 and d_8 rise together, so the p-side MSB
# plates go to VREFP and the n-side ones to VREFN.
EDGE_START = 1e-9
EDGE = 100e-12
SPAN = 20e-9  # from the edge to the end of the run
SAMPLE_AT = 19e-9  # X is read here, 18 ns after the edge
TAIL = 2e-9  # the step must stay in its band this long before the end of the run, whose last value it settles to
TIE_OHMS = 1e12
TRIM = 3
BITS = 9
TRIM_BITS = 3
SOLVERS = ("klu", "default")
SUPPLY_FORMS = ("whole", "merged")
RUSAGE = re.compile(r"^(Total analysis time|Total elapsed time|Transient time|Total iterations|"
                    r"Transient timepoints)\s*(\(seconds\))?\s*=\s*(\S+)", re.M)


class StepError(RuntimeError):
    pass


def deck(header, netlist, ports, vdd, step, solver="klu"):
    vcm = vdd / 2
    rise = f"pwl(0 0 {EDGE_START:g} 0 {EDGE_START + EDGE:g} {vdd:g})"
    lines = [f"MSB step of dac at {vdd:g} V", header]
    if solver == "klu":
        lines.append(spice.SOLVER)
    lines += [f".include {Path(netlist).resolve()}", f"xdac {' '.join(ports)} dac",
              f"v_vdd vdd 0 dc {vdd:g}", f"v_vrefp vrefp 0 dc {vdd:g}", "v_vrefn vrefn 0 dc 0",
              f"v_vcm vcm 0 dc {vcm:g}", "v_vss vss 0 dc 0", "v_smp smp 0 dc 0",
              f"r_xp xp vcm {TIE_OHMS:g}", f"r_xn xn vcm {TIE_OHMS:g}",
              f"v_en_8 en_8 0 dc 0 {rise}", f"v_d_8 d_8 0 dc 0 {rise}"]
    lines += [f"v_{stem}_{bit} {stem}_{bit} 0 dc 0" for stem in ("en", "d") for bit in range(BITS - 1)]
    lines += [f"v_trim_{bit} trim_{bit} 0 dc {vdd if TRIM >> bit & 1 else 0:g}" for bit in range(TRIM_BITS)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran {step:g} {EDGE_START + SPAN:g} 0 {step:g}",
              "wrdata msbstep.data v(xp) v(xn) v(en_8)", "rusage everything", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(waves, vdd):
    """X of both sides at SAMPLE_AT, the time from the edge's 50 % point to the last exit of the differential
    voltage from a 0.5 LSB band around its final value, and the time of its 50 % crossing."""
    for name in ("time", "v(xp)", "v(xn)", "v(en_8)"):
        if name not in waves:
            raise StepError(f"vector {name} is missing from the waveforms")
    time = waves["time"]
    if time[-1] < (EDGE_START + SPAN) * (1 - 1e-6):
        raise StepError(f"the run ends at {time[-1] * 1e9:.3f} ns")
    edge = bbm.crossings(time, waves["v(en_8)"], vdd / 2, True)
    if len(edge) != 1:
        raise StepError(f"en_8 crosses VDD/2 {len(edge)} times")
    difference = waves["v(xp)"] - waves["v(xn)"]
    final = difference[-1]
    start = difference[0]
    half_lsb = vdd / 1024
    outside = np.flatnonzero(np.abs(difference - final) > half_lsb)
    if not len(outside) or time[outside[-1]] > time[-1] - TAIL:
        raise StepError(f"the differential voltage is not inside its 0.5 LSB band for the last "
                        f"{TAIL * 1e9:g} ns of the run")
    last = outside[-1]
    # the band's edge between the last sample outside and the first inside
    level = final + np.sign(difference[last] - final) * half_lsb
    fraction = (level - difference[last]) / (difference[last + 1] - difference[last])
    settle = time[last] + fraction * (time[last + 1] - time[last])
    middle = bbm.crossings(time, difference, (start + final) / 2, final > start)
    if not len(middle):
        raise StepError("the differential voltage never crosses the middle of its step")
    return {"xp_v": float(np.interp(SAMPLE_AT, time, waves["v(xp)"])),
            "xn_v": float(np.interp(SAMPLE_AT, time, waves["v(xn)"])),
            "step_v": float(final - start),
            "settle_ps": float((settle - edge[0]) * 1e12),
            "crossing_ps": float((middle[0] - edge[0]) * 1e12)}


def usage(output):
    """ngspice's own timing lines of rusage, by name."""
    return {match.group(1): float(match.group(3)) for match in RUSAGE.finditer(output)}


def simulate(netlist, corner, temp, vdd, folder, step=20e-12, solver="klu", supplies="whole"):
    if solver not in SOLVERS:
        raise StepError(f"solver {solver} is none of {', '.join(SOLVERS)}")
    if supplies not in SUPPLY_FORMS:
        raise StepError(f"supplies {supplies} is none of {', '.join(SUPPLY_FORMS)}")
    folder = Path(folder)
    ports = spice.subckt_ports(netlist, "dac")
    if supplies == "merged":
        netlist = spice.merged_netlist(netlist, folder)
    output = spice.run(deck(spice.header(corner, temp, vdd), netlist, ports, vdd, step, solver), folder, "msbstep")
    figures = measure(bbm.read(folder / "msbstep.data"), vdd)
    return figures, usage(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crumbcap.analysis.msbstep",
                                     description="one MSB step of the DAC, for comparing solvers and netlist forms")
    parser.add_argument("--netlist", default="build/extract/dac_tt.spice")
    parser.add_argument("--corner", default="ss", choices=sorted(spice.CORNERS))
    parser.add_argument("--temp", type=float, default=85.0)
    parser.add_argument("--vdd", type=float, default=2.97)
    parser.add_argument("--step", type=float, default=20.0, help="print and maximum step in ps")
    parser.add_argument("--solver", default="klu", choices=SOLVERS)
    parser.add_argument("--supplies", default="whole", choices=SUPPLY_FORMS)
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)
    try:
        figures, times = simulate(args.netlist, args.corner, args.temp, args.vdd, args.out, args.step * 1e-12,
                                  args.solver, args.supplies)
    except (StepError, spice.SpiceError, bbm.BbmError, OSError) as error:
        print(f"msbstep: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    for name, value in times.items():
        print(f"rusage {name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
