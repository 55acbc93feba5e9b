import math
from dataclasses import dataclass

import numpy as np

POINTS = 256  # ramp points a code


class SarError(ValueError):
    pass


def checked(p, n):
    """Both sides' weights as arrays, bit 0 first. A weight that is not a finite number of 0 or more fails."""
    sides = []
    for name, weights in (("p", p), ("n", n)):
        try:
            values = np.array([float(value) for value in weights])
        except (TypeError, ValueError) as error:
            raise SarError(f"the {name} side's weights are not numbers: {error}") from None
        for bit, value in enumerate(values):
            if not math.isfinite(value):
                raise SarError(f"the {name} side's weight of bit {bit} is {value}")
            if value < 0:
                raise SarError(f"the {name} side's weight of bit {bit} is negative ({value:g})")
        sides.append(values)
    if len(sides[0]) != len(sides[1]):
        raise SarError(f"the p side has {len(sides[0])} weights and the n side {len(sides[1])}")
    if len(sides[0]) < 2:
        raise SarError(f"{len(sides[0])} weights a side are too few for a converter")
    return sides


def compare(residue):
    """The ideal comparator: 1 where X_p lies above X_n."""
    return residue > 0


def ramp(bits, points=POINTS):
    """Differential inputs over full scale, -VREF to +VREF in units of VREF, `points` to each code of a converter
    of bits + 1 decisions, each at the middle of its slice."""
    count = points * 2 ** (bits + 1)
    return -1 + (np.arange(count) + 0.5) * (2 / count)


def convert(p, n, inputs):
    """Codes of the DAC's loop for each differential input, in units of VREF. X_p and X_n start at VCM plus and
    minus half the input with every bottom plate at VCM. After each decision but the last, capacitor k of the p
    side moves from VCM to VREFN and that of the n side to VREFP when X_p lies above X_n, or the reverse, so X_p
    moves by -w_p/2 or +w_p/2 of VREF. Capacitor k switches after comparison bits - k."""
    p, n = checked(p, n)
    bits = len(p)
    inputs = np.asarray(inputs, dtype=float)
    xp, xn = inputs / 2, -inputs / 2
    codes = np.zeros(inputs.shape, dtype=np.int64)
    for position in range(bits, -1, -1):
        decision = compare(xp - xn)
        codes |= decision.astype(np.int64) << position
        if position:
            k = position - 1
            sign = np.where(decision, -0.5, 0.5)
            xp = xp + sign * p[k]
            xn = xn - sign * n[k]
    return codes


@dataclass(frozen=True)
class Transfer:
    widths: np.ndarray  # ramp points in each code, 0 to 2^(bits+1) - 1
    lsb: float  # ramp points a code: the mean width of the inner codes, or POINTS under the fallback
    fallback: bool  # no ramp point fell in an inner code
    points: int

    @property
    def codes(self):
        return len(self.widths)

    @property
    def dnl(self):
        """DNL of codes 1 to 2^(bits+1) - 2, in LSB; a missing code reads -1."""
        return self.widths[1:-1] / self.lsb - 1

    @property
    def inl(self):
        """INL at the upper edge of codes 1 to 2^(bits+1) - 2, in LSB: the running sum of DNL. With one LSB the
        mean width, it starts and ends at zero, which is the end-point fit. Under the fallback it is left
        uncorrected, so a dead transfer reads a large INL and not zero."""
        return np.cumsum(self.dnl)

    @property
    def dnl_lsb(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_lsb(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def gain(self):
        """One LSB of the transfer over the ideal 2 VREF / 2^(bits+1): the DAC's own gain, 1 for ideal weights."""
        return self.lsb / self.points

    @property
    def offset(self):
        """Middle of the first and last transitions against the ideal middle, in ideal LSB, positive towards
        positive input."""
        return float(self.widths[0] - self.widths[-1]) / 2 / self.points

    def mean_dnl(self, codes):
        return float(np.mean(self.widths[list(codes)] / self.lsb - 1))


def transfer(p, n, points=POINTS):
    """Code widths by code density over a ramp of `points` a code."""
    p, n = checked(p, n)
    bits = len(p)
    codes = convert(p, n, ramp(bits, points))
    return from_widths(np.bincount(codes, minlength=2 ** (bits + 1)), points)


def from_widths(widths, points=POINTS):
    """A transfer from the ramp points counted in each code. One LSB is the mean width of the inner codes, or
    `points` where none of them holds a point (review N4)."""
    widths = np.asarray(widths, dtype=float)
    if widths.ndim != 1 or len(widths) < 3 or not np.all(np.isfinite(widths)) or np.any(widths < 0):
        raise SarError(f"code widths of shape {widths.shape} are no transfer")
    inner = widths[1:-1]
    fallback = not inner.sum() > 0
    lsb = float(points) if fallback else float(inner.mean())
    return Transfer(widths=widths, lsb=lsb, fallback=fallback, points=points)


def step_codes(bits, sub_bits):
    """Codes whose width is the sub-DAC full-scale step: those on either side of the decision that puts the main
    1 Cu (bit sub_bits) on a reference while every sub capacitor goes the other way. Their low sub_bits + 2 bits
    read 01...1 or 10...0."""
    if not 0 < sub_bits < bits:
        raise SarError(f"a sub array of {sub_bits} bits does not fit {bits} bits")
    period = 2 ** (sub_bits + 2)
    return [code for code in range(1, 2 ** (bits + 1) - 1) if code % period in (period // 2 - 1, period // 2)]


def step_error(result, bits, sub_bits):
    """The sub-DAC full-scale step's width less one LSB, the mean over every code of that width."""
    return result.mean_dnl(step_codes(bits, sub_bits))
