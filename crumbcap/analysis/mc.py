import os

# One BLAS thread a worker. This must be set before numpy loads.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import argparse
import hashlib
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from crumbcap import files
from crumbcap.analysis import linearity, network, sar, spice, weights
from crumbcap.dac.sizing import KitError

CORNER, TEMP, VDD = "tt", 27.0, 3.3
FIRST_SEED = 100001  # signoff's 40 samples run from seed 1
NETLIST = Path("build/extract/dac_tt.spice")
SUMMARY = Path("build/mc/summary.md")

_network = None  # the tt network, set before the workers fork


class McError(Exception):
    pass


def samples_count(text):
    """N as make passes it: a whole number of 1 or more."""
    try:
        value = int(str(text).strip())
    except ValueError:
        raise McError(f"N must be a whole number of samples, not '{text}'") from None
    if value < 1:
        raise McError(f"N must be 1 or more, not {value}")
    return value


def run_sample(seed, code):
    drawn, _, details = weights.drawn_weights(_network, seed, code)
    return seed, linearity.measure(drawn, details["sub_bits"]).figures()


def worst(results, name, key=abs):
    """(seed, figures) of the sample with the greatest key(figure); a tie goes to the lower seed."""
    return max(sorted(results.items()), key=lambda item: key(item[1][name]))


def histogram(results, codes):
    counts = {code: 0 for code in range(codes)}
    for found in results.values():
        counts[found["trim_code"]] += 1
    return counts


def summary(results, netlist, digest, codes, dnl_limit, seconds, jobs):
    seeds = sorted(results)
    passed = sum(found["dnl_pass"] for found in results.values())
    count = len(results)
    lines = [
        "Written by python -m crumbcap.analysis.mc (make mc); it is rewritten on every run.",
        "",
        "# Linearity over mismatch",
        "",
        "| | |",
        "|---|---|",
        f"| netlist | {netlist} (sha256 {digest[:16]}) |",
        f"| point | {CORNER}, {TEMP:g} degC, {VDD:g} V |",
        f"| samples | {count}, seeds {seeds[0]} to {seeds[-1]} |",
        "| mismatch | every MIM of the tt network drawn in numpy from the kit's sw_mm_cmim; switches at tt |",
        f"| run | {seconds:.0f} s on {jobs} workers |",
        "",
        "Each sample searches its own trim code and reports every figure at it.",
        "",
        "| figure | value | sample |",
        "|---|---|---|",
        f"| yield, dnl_lsb at most {dnl_limit:g} LSB | {passed} of {count} ({100 * passed / count:.1f} %) | |",
    ]
    for name, label in (("dnl_lsb", "worst dnl_lsb"), ("inl_lsb", "worst inl_lsb"),
                        ("subfs_err_lsb", "worst \\|subfs_err_lsb\\|"), ("dnl_untrimmed_lsb", "worst dnl_untrimmed_lsb")):
        seed, found = worst(results, name)
        code = 0 if name == "dnl_untrimmed_lsb" else found["trim_code"]
        lines.append(f"| {label} | {found[name]:.4f} LSB | seed {seed}, trim code {code} |")
    failed = [seed for seed in seeds if not results[seed]["trim_monotonic"]]
    lines.append(f"| trim_monotonic = 0 | {len(failed)} of {count} | "
                 f"{', '.join(str(seed) for seed in failed[:5]) + (' ...' if len(failed) > 5 else '')} |")
    lines += ["", "## Trim codes chosen", "", "| code | samples | |", "|---|---|---|"]
    counts = histogram(results, codes)
    for code, found in counts.items():
        lines.append(f"| {code} | {found} | {'#' * round(40 * found / count)} |")
    return "\n".join(lines) + "\n"


def table(results):
    rows = ["seed," + ",".join(linearity.FIGURES)]
    for seed in sorted(results):
        rows.append(f"{seed}," + ",".join(f"{results[seed][name]:.6g}" for name in linearity.FIGURES))
    return "\n".join(rows) + "\n"


def main(argv=None):
    global _network

    parser = argparse.ArgumentParser(prog="mc", description="linearity of a DAC netlist over mismatch samples at tt, "
                                                            "3.3 V, 27 degC")
    parser.add_argument("--samples", default="", help="N, the number of samples")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--cell", default="dac")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--first-seed", type=int, default=FIRST_SEED)
    parser.add_argument("--out", default=str(SUMMARY))
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return stop.code

    netlist, out = Path(args.netlist), Path(args.out)
    try:
        count = samples_count(args.samples)
        if args.jobs < 1 or args.first_seed < 1:
            raise McError("--jobs and --first-seed must be 1 or more")
        if not netlist.is_file():
            raise McError(f"{netlist} not found; python -m crumbcap dac builds the layout and extracts it to "
                          f"{NETLIST}")
        flat = network.flatten(netlist, args.cell)
        _, trim_bits = weights.controls(flat.ports, args.cell)
        header = spice.header(CORNER, TEMP, VDD)
    except (McError, spice.SpiceError, KitError, OSError, UnicodeDecodeError) as error:
        print(f"mc: {str(error).splitlines()[0]}", file=sys.stderr)
        return 2

    started = time.monotonic()
    alone = weights.alone_code(trim_bits)
    folder = Path("build/mc") / f"{netlist.stem}_network"
    seeds = range(args.first_seed, args.first_seed + count)
    try:
        _network = weights.cached_network(header, netlist, args.cell, folder, VDD, alone)
        dnl_limit, _ = linearity.limits()
        jobs = min(args.jobs, count)
        if jobs == 1:
            found = [run_sample(seed, alone) for seed in seeds]
        else:
            context = multiprocessing.get_context("fork")
            with ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
                found = list(pool.map(run_sample, seeds, [alone] * count))
    except (spice.SpiceError, KitError, sar.SarError, linearity.LinearityError, OSError, ValueError) as error:
        print(f"mc: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1
    results = dict(found)
    seconds = time.monotonic() - started

    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    texts = {out: summary(results, netlist, digest, 2**trim_bits, dnl_limit, seconds, jobs),
             out.with_name("samples.csv"): table(results)}
    try:
        files.write_texts(texts)
    except (files.OutputError, OSError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    print(out.read_text(), end="")
    print(f"wrote {out} and {out.with_name('samples.csv')}")
    return 0


if __name__ == "__main__":
    from crumbcap.analysis import mc

    sys.exit(mc.main())
