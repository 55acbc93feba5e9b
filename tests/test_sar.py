import math

import numpy as np
import pytest

from crumbcap.analysis import sar
from crumbcap.dac import bridge

IDEAL = [2.0 ** (k - 9) for k in range(9)]
# The committed schematic's weights at trim code 4, tt, 27 degC, 3.3 V (python -m crumbcap trim cells/dac.spice at
# dec46fc's tree, the p side), bit 0 first. The n side's m16 is raised here by 0.02 % so that the sides differ.
FIXTURE_P = [0.0019515975, 0.003903195, 0.00780639, 0.01561278, 0.031020172, 0.062040344, 0.12408069, 0.24816138,
             0.49632275]
FIXTURE_N = FIXTURE_P[:8] + [0.49632275 * 1.0002]


def _levels(p, n):
    """Every transition of the loop, worked from the weights: the input at which code c first appears is the sum,
    over the decisions above c's lowest set bit, of each switched capacitor's move (review R6)."""
    weights = [(a + b) / 2 for a, b in zip(p, n)]
    bits = len(weights)
    levels = []
    for code in range(1, 2 ** (bits + 1)):
        lowest = (code & -code).bit_length() - 1
        levels.append(sum((2 * (code >> j & 1) - 1) * weights[j - 1] for j in range(lowest + 1, bits + 1)))
    return np.array(levels)


def _dnl_from_levels(p, n):
    levels = _levels(p, n)
    widths = np.diff(levels)
    return widths / widths.mean() - 1


# THE LOOP
def test_fixture_weights_convert_within_the_dnl_limit():
    """The loop on the schematic's weights at its chosen trim code: the worst |DNL| stays well inside 0.5 LSB and
    every code appears. The fault inverted_comparator runs this test."""
    found = sar.transfer(FIXTURE_P, FIXTURE_N)
    assert found.dnl_lsb <= 0.5, f"dnl_lsb = {found.dnl_lsb:.4f}"
    assert not found.fallback
    assert found.widths.min() > 0, f"missing codes: {np.flatnonzero(found.widths == 0)[:5]}"


def test_ideal_weights_give_no_dnl_or_inl():
    found = sar.transfer(IDEAL, IDEAL)
    assert found.dnl_lsb < 1e-3 and found.inl_lsb < 1e-3
    assert found.gain == pytest.approx(1.0, abs=1e-9) and found.offset == pytest.approx(0.0, abs=1e-9)
    assert sar.step_error(found, 9, 4) == pytest.approx(0.0, abs=1e-3)
    assert list(found.widths) == [sar.POINTS] * 1024


def test_ideal_codes_rise_with_the_input():
    """Code 0 at the bottom of the ramp, 1023 at the top, 512 just above zero and 511 just below."""
    codes = sar.convert(IDEAL, IDEAL, [-0.999, -1e-6, 1e-6, 0.999])
    assert list(codes) == [0, 511, 512, 1023]


def test_heavy_msb_dnl_at_the_carry_matches_the_levels_by_hand():
    """m16 0.1 % heavy on both sides. Worked from the weights, codes 511 and 512 are each W8 - (W7 + ... + W0) wide, and one LSB is
    the sum of the weights over 511, since the first and last transitions lie at minus and plus that sum."""
    heavy = IDEAL[:8] + [IDEAL[8] * 1.001]
    lsb = sum(heavy) / 511
    by_hand = (heavy[8] - sum(heavy[:8])) / lsb - 1
    assert by_hand == pytest.approx(0.2554, abs=1e-4)
    found = sar.transfer(heavy, heavy)
    assert found.dnl[510] == pytest.approx(by_hand, abs=0.01)  # code 511
    assert found.dnl[511] == pytest.approx(by_hand, abs=0.01)  # code 512


def test_code_density_matches_the_levels_at_every_code():
    """On the fixture weights, DNL and INL by code density against the same from the DAC levels, every code within
    0.01 LSB. The INL from the levels is each upper transition's distance from the line through the first and last,
    in LSB."""
    found = sar.transfer(FIXTURE_P, FIXTURE_N)
    expected = _dnl_from_levels(FIXTURE_P, FIXTURE_N)
    assert np.max(np.abs(found.dnl - expected)) < 0.01
    levels = _levels(FIXTURE_P, FIXTURE_N)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    inl = (levels[1:] - levels[0]) / lsb - np.arange(1, len(levels))
    assert np.max(np.abs(found.inl - inl)) < 0.01
    assert found.inl_lsb > 0.05  # the fixture's n-side m16 is heavy, so the check is not on zeros


def test_gain_and_offset_by_hand():
    """Gain: one LSB is the weights' differential sum over 511 against the ideal VREF / 512. Offset: a transfer
    whose code 0 holds 88 points more than code 1023 sits 44 points, 0.171875 LSB, towards positive input."""
    found = sar.transfer(FIXTURE_P, FIXTURE_N)
    total = sum((a + b) / 2 for a, b in zip(FIXTURE_P, FIXTURE_N))
    assert found.gain == pytest.approx(total * 512 / 511, abs=2e-5)
    assert found.offset == pytest.approx(0.0, abs=1 / 256)
    widths = np.full(1024, 256.0)
    widths[0], widths[-1] = 300.0, 212.0
    assert sar.from_widths(widths).offset == pytest.approx(0.171875)
    assert sar.from_widths(widths[::-1]).offset == pytest.approx(-0.171875)


def test_step_error_matches_the_weights():
    """The sub-DAC step from the code widths against bridge.step_error on the same weights, heavy and light."""
    for scale in (0.98, 1.02):
        weights = [value * scale for value in FIXTURE_P[:4]] + FIXTURE_P[4:]
        found = sar.transfer(weights, weights)
        expected = bridge.step_error(weights[::-1], 4)
        assert sar.step_error(found, 9, 4) == pytest.approx(expected, abs=0.01), scale
    assert expected < -0.2  # the heavier sub array makes the step narrow


def test_step_codes_on_either_side_of_the_main_unit():
    codes = sar.step_codes(9, 4)
    assert codes[:4] == [31, 32, 95, 96] and codes[-1] == 992 and len(codes) == 32
    assert all(code % 64 in (31, 32) for code in codes)


def test_inl_is_zero_at_both_ends():
    found = sar.transfer(FIXTURE_P, FIXTURE_N)
    assert found.inl[-1] == pytest.approx(0.0, abs=1e-9)
    assert found.inl[0] == pytest.approx(found.dnl[0], abs=1e-12)


# FAILED TRANSFERS (review N4)
def test_inverted_comparator_gives_a_finite_failing_dnl(monkeypatch):
    """With the comparison's sense flipped every input converts to 0 or 1023, so one LSB falls back to 256 ramp
    points and every inner code reads DNL = -1."""
    monkeypatch.setattr(sar, "compare", lambda residue: residue < 0)
    found = sar.transfer(IDEAL, IDEAL)
    assert found.fallback
    assert found.dnl_lsb == 1.0
    assert math.isfinite(found.inl_lsb) and found.inl_lsb == pytest.approx(1022)
    assert found.widths[0] + found.widths[-1] == found.widths.sum()


def test_flat_transfer_gives_a_finite_failing_dnl():
    found = sar.transfer([0.0] * 9, [0.0] * 9)
    assert found.fallback and found.dnl_lsb == 1.0 and math.isfinite(found.inl_lsb)


def test_one_inner_code_sets_the_lsb():
    """A transfer with a single inner point is no fallback: its LSB is that point over 1022 codes."""
    widths = np.zeros(1024)
    widths[0], widths[500], widths[-1] = 1000, 1, 1000
    found = sar.from_widths(widths)
    assert not found.fallback and found.lsb == pytest.approx(1 / 1022)
    assert found.dnl[499] == pytest.approx(1021) and found.dnl_lsb == pytest.approx(1021)


@pytest.mark.parametrize("order", [(0.3, -0.4), (-0.4, 0.3), (0.4, -0.3), (-0.3, 0.4)])
def test_worst_dnl_is_the_greatest_magnitude_in_either_order(order):
    widths = np.full(1024, 256.0)
    widths[100], widths[200] = 256 * (1 + order[0]), 256 * (1 + order[1])
    found = sar.from_widths(widths)
    assert found.dnl_lsb == pytest.approx(max(abs(value) for value in order), abs=1e-3)


# INPUTS
@pytest.mark.parametrize("p, message", [
    (IDEAL[:8] + [float("nan")], "bit 8 is nan"),
    (IDEAL[:3] + [float("inf")] + IDEAL[4:], "bit 3 is inf"),
    ([-1e-6] + IDEAL[1:], "bit 0 is negative"),
    (IDEAL[:8] + ["heavy"], "not numbers"),
    (IDEAL[:8], "the p side has 8 weights and the n side 9"),
    ([], "the p side has 0 weights"),
    (None, "not numbers"),
])
def test_bad_weights_fail_with_a_message(p, message):
    with pytest.raises(sar.SarError, match=message.replace("(", r"\(")):
        sar.transfer(p, IDEAL)


def test_n_side_nan_is_named():
    with pytest.raises(sar.SarError, match="n side's weight of bit 2 is nan"):
        sar.convert(IDEAL, IDEAL[:2] + [float("nan")] + IDEAL[3:], [0.0])


@pytest.mark.parametrize("widths", [[256.0, float("nan"), 256.0], [256.0, -1.0, 256.0], [256.0, 256.0], [[256.0] * 3]])
def test_garbled_widths_fail(widths):
    with pytest.raises(sar.SarError, match="no transfer"):
        sar.from_widths(widths)


def test_split_outside_the_bits_fails():
    with pytest.raises(sar.SarError, match="sub array of 9 bits"):
        sar.step_codes(9, 9)
