import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from crumbcap import files
from crumbcap.analysis import sar
from crumbcap.dac import bridge
from crumbcap.dac.array import SUB_BITS

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "dac.limits.toml"
INCREMENT_BAND = (0.5, 2.0)  # of the designed step
FIGURES = ("dnl_lsb", "dnl_pass", "inl_lsb", "subfs_err_lsb", "trim_code", "trim_monotonic", "dnl_untrimmed_lsb",
           "gain", "offset")


class LinearityError(ValueError):
    pass


def limits(path=LIMITS):
    """(greatest |DNL|, greatest |sub-DAC step error|) in LSB, from the specification's rows dnl and subdac_step."""
    path = Path(path)
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
        dnl, low, high = (float(value) for value in
                          (rows["dnl"]["max"], rows["subdac_step"]["min"], rows["subdac_step"]["max"]))
    except FileNotFoundError:
        raise LinearityError(f"the limits file {path} is missing") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise LinearityError(f"the limits file {path} gives no dnl max and subdac_step bounds: {error}") from None
    if -low != high:
        raise LinearityError(f"subdac_step is not symmetric about zero ({low:g} to {high:g})")
    return dnl, high


@dataclass(frozen=True)
class AtCode:
    code: int
    transfer: sar.Transfer
    dnl_lsb: float
    inl_lsb: float
    subfs_err_lsb: float


def at_code(p, n, code, sub_bits=SUB_BITS, points=sar.POINTS):
    bits = len(p)
    found = sar.transfer(p, n, points)
    return AtCode(code=code, transfer=found, dnl_lsb=found.dnl_lsb, inl_lsb=found.inl_lsb,
                  subfs_err_lsb=sar.step_error(found, bits, sub_bits))


def by_code(weights, sub_bits=None, points=sar.POINTS):
    """The loop's figures at every trim code of a Weights (crumbcap.analysis.weights), code by code."""
    sub_bits = weights.sub_bits if sub_bits is None else sub_bits
    if weights.codes < 2 or weights.codes & (weights.codes - 1):
        raise LinearityError(f"{weights.codes} trim codes is not a power of two of at least 2")
    return {code: at_code(weights.p[code], weights.n[code], code, sub_bits, points) for code in range(weights.codes)}


def choose(table, dnl_limit, step_limit):
    """The trim code of least worst |DNL|, among the codes that meet both the DNL and the step limit where any
    does; a tie goes to the lower code."""
    meeting = [code for code, found in table.items()
               if found.dnl_lsb <= dnl_limit and abs(found.subfs_err_lsb) <= step_limit]
    pool = meeting or list(table)
    return min(pool, key=lambda code: (table[code].dnl_lsb, code))


def monotonic(errors, band=INCREMENT_BAND):
    """1 when every trim increment moves the step error in the sense of the designed step and by a half to twice
    it. The designed step is the mean move a code over the range, as in the bridge study (bridge.increments),
    since the trim capacitors are binary. A trim whose error rises with the code is read in its own sense."""
    errors = [float(value) for value in errors]
    if len(errors) < 2 or not all(math.isfinite(value) for value in errors):
        raise LinearityError(f"step errors {errors} give no increment")
    if errors[-1] > errors[0]:
        errors = [-value for value in errors]
    try:
        least, greatest = bridge.increments(errors)
    except bridge.BridgeError:
        return 0
    return int(band[0] <= least and greatest <= band[1])


@dataclass(frozen=True)
class Result:
    table: dict  # trim code -> AtCode
    trim_code: int
    trim_monotonic: int
    dnl_limit: float
    step_limit: float

    @property
    def chosen(self):
        return self.table[self.trim_code]

    def figures(self):
        chosen = self.chosen
        found = {
            "dnl_lsb": chosen.dnl_lsb,
            "dnl_pass": int(chosen.dnl_lsb <= self.dnl_limit),
            "inl_lsb": chosen.inl_lsb,
            "subfs_err_lsb": chosen.subfs_err_lsb,
            "trim_code": self.trim_code,
            "trim_monotonic": self.trim_monotonic,
            "dnl_untrimmed_lsb": self.table[0].dnl_lsb,
            "gain": chosen.transfer.gain,
            "offset": chosen.transfer.offset,
        }
        return {name: found[name] for name in FIGURES}


def measure(weights, sub_bits=None, limits_path=LIMITS, points=sar.POINTS):
    dnl_limit, step_limit = limits(limits_path)
    table = by_code(weights, sub_bits, points)
    code = choose(table, dnl_limit, step_limit)
    trim = monotonic([table[code].subfs_err_lsb for code in sorted(table)])
    return Result(table=table, trim_code=code, trim_monotonic=trim, dnl_limit=dnl_limit, step_limit=step_limit)


FORMATS = {"dnl_pass": "{:d}", "trim_code": "{:d}", "trim_monotonic": "{:d}", "gain": "{:.6f}"}


def figure_lines(result):
    """The figures at the chosen code as name = value lines."""
    return [f"{name} = {FORMATS.get(name, '{:.4f}').format(value)}" for name, value in result.figures().items()]


def report(result):
    """The figures at the chosen code, then each code's step error, worst DNL and worst INL."""
    lines = figure_lines(result)
    for code in sorted(result.table):
        found = result.table[code]
        lines += [f"subfs_err_c{code}_lsb = {found.subfs_err_lsb:.4f}", f"dnl_c{code}_lsb = {found.dnl_lsb:.4f}",
                  f"inl_c{code}_lsb = {found.inl_lsb:.4f}"]
    return lines


def plot(result, path, title):
    """DNL and INL against code at the chosen trim code, with code 0's behind them, as a PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    chosen, untrimmed = result.chosen, result.table[0]
    codes = np.arange(1, chosen.transfer.codes - 1)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(9, 6), constrained_layout=True)
    for axes, name, limit in ((upper, "dnl", result.dnl_limit), (lower, "inl", None)):
        if result.trim_code != 0:
            axes.plot(codes, getattr(untrimmed.transfer, name), color="0.7", linewidth=0.6, label="trim code 0")
        axes.plot(codes, getattr(chosen.transfer, name), color="C0", linewidth=0.8,
                  label=f"trim code {result.trim_code}")
        if limit is not None:
            for sign in (1, -1):
                axes.axhline(sign * limit, color="C3", linewidth=0.6, linestyle="--")
        axes.set_ylabel(f"{name.upper()} (LSB)")
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="upper right", fontsize=8)
    lower.set_xlabel("code")
    upper.set_title(title, fontsize=9)
    path = Path(path)
    temporary = files.prepare(path)
    try:
        figure.savefig(temporary, dpi=110, format="png")
        files.commit([(temporary, path)])
    except (files.OutputError, OSError):
        files.discard([temporary])
        raise
    finally:
        plt.close(figure)
    return path
