from pathlib import Path

import pytest

from crumbcap.dac import sizing

CASES = Path(__file__).parent / "cases"


# EQ. (1)


def test_mismatch_bound_by_hand():
    # 9 * 31 * 1024 * (0.0047 um)^2 * 2.0 fF/um2
    by_hand = 9 * 31 * 1024 * 0.0047**2 * 2.0
    assert by_hand == pytest.approx(12.62, abs=0.01)
    assert sizing.mismatch_bound_ff(0.0047, 2.0) == pytest.approx(by_hand, rel=1e-9)


def test_matching_read_from_kit():
    assert sizing.read_matching() == pytest.approx(4.7e-3)


# KIT CORNERS


def test_mim_corners_from_kit():
    nominal = sizing.read_mim_corner("nom")
    high = sizing.read_mim_corner("high")
    low = sizing.read_mim_corner("low")
    assert (nominal.density_ff_um2, nominal.growth_um) == pytest.approx((2.0, 0.15))
    assert (high.density_ff_um2, high.growth_um) == pytest.approx((2.23, 0.245))
    assert (low.density_ff_um2, low.growth_um) == pytest.approx((1.78, 0.055))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(sizing.KitError, match="cannot read"):
        sizing.read_mim_corner("high", tmp_path)
    with pytest.raises(sizing.KitError, match="cannot read"):
        sizing.read_matching(tmp_path)


def test_garbled_kit_file_fails():
    with pytest.raises(sizing.KitError, match="sw_cap_mim_dw"):
        sizing.read_mim_corner("high", CASES / "kit_garbled")
    with pytest.raises(sizing.KitError, match="sw_mm_cmim"):
        sizing.read_matching(CASES / "kit_garbled")


# KT/C


def test_ktc_bound_by_hand():
    lsb = 2 * 2.97 / 1024
    total_f = 2 * 1.380649e-23 * 358.15 / (lsb**2 / 12)
    assert total_f == pytest.approx(3.53e-15, rel=0.01)
    assert sizing.ktc_bound_ff() == pytest.approx(total_f * 1e15 / (31 + 15 / 16), rel=1e-9)


# TRIM STEP (REVIEW R4)


def test_trim_bound_at_cap_high():
    high = sizing.read_mim_corner("high")
    trim = high.capacitance_ff(1.0)
    assert trim == pytest.approx(2.23 * 1.245**2, rel=1e-6)
    # 15 (15/16) (Ct + 0.5 fF) / (2 * 0.25 LSB)
    assert sizing.trim_bound_ff(trim, 0.5) == pytest.approx(14.0625 * (trim + 0.5) / 0.5, rel=1e-9)
    assert sizing.trim_bound_ff(trim, 0.5) == pytest.approx(111.3, abs=0.1)


def test_chosen_unit_meets_every_bound():
    lines = sizing.report()
    assert "worst half step" in lines[-2]
    assert "at cap high" in lines[-2]
    assert lines[-1].startswith("trim code 3 to 4 at cap low")


def _bridge_for(step_lsb, trim_ff=3.0, coupling_ff=0.5):
    return sizing.step_gain() * (trim_ff + coupling_ff) / (2 * step_lsb)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_half_step_just_past_the_limit_fails(order):
    passing, failing = _bridge_for(0.2199), _bridge_for(0.2201)
    figures = {order[0]: sizing.half_step_lsb(3.0, passing), order[1]: sizing.half_step_lsb(3.0, failing)}
    with pytest.raises(sizing.SizingError, match=f"at cap {order[1]}"):
        sizing.check_half_step(figures)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_half_step_just_under_the_limit_passes(order):
    figures = {order[0]: sizing.half_step_lsb(3.0, _bridge_for(0.2199)), order[1]: sizing.half_step_lsb(3.0, _bridge_for(0.15))}
    name, value = sizing.check_half_step(figures)
    assert name == order[0]
    assert value == pytest.approx(0.2199)


def test_half_step_limit_counts_the_coupling():
    # 3.46 fF at cap high against a 100 fF bridge: 0.278 LSB with the coupling, 0.243 without
    assert sizing.half_step_lsb(3.46, 100.0, 0.5) == pytest.approx(14.0625 * 3.96 / 200)
    with pytest.raises(sizing.SizingError):
        sizing.check_half_step({"high": sizing.half_step_lsb(3.46, 100.0, 0.5)})


def test_empty_figures_fail():
    with pytest.raises(sizing.SizingError):
        sizing.worst({})


# CHOSEN UNIT AGAINST THE BOUNDS


def test_unit_just_under_the_trim_bound_fails():
    # 2.23 (s + 0.245)^2 = 111.3 fF at s = 6.82 um
    with pytest.raises(sizing.SizingError, match="below the trim bound"):
        sizing.report(unit_um=6.80)


def test_unit_over_the_trim_bound_still_fails_the_design_limit():
    with pytest.raises(sizing.SizingError, match="half trim step"):
        sizing.report(unit_um=6.85)


def test_unit_side_at_the_design_limit():
    # 0.22 LSB at cap high needs 14.0625 * 3.957 / 0.44 = 126.5 fF, so s = 7.286 um
    with pytest.raises(sizing.SizingError, match="at cap high"):
        sizing.report(unit_um=7.25)
    assert "at cap high" in sizing.report(unit_um=7.30)[-2]


# SMALLEST TRIM INCREMENT (REVIEW R17)


def test_increment_by_hand():
    # Ct 1.98 fF at cap low and 0.7 fF on each node: 1.28 fF against half of 2.68 fF, so it fails
    assert sizing.smallest_increment(1.98, 0.7) == pytest.approx((1.28, 2.68))
    with pytest.raises(sizing.SizingError, match="under half the designed step"):
        sizing.check_increment(1.98, 0.7)


@pytest.mark.parametrize("margin, passes", [(-1e-4, True), (1e-4, False)])
def test_node_coupling_just_past_the_increment_bound(margin, passes):
    # Ct - c >= (Ct + c) / 2 holds up to c = Ct / 3
    trim = sizing.read_mim_corner("low").capacitance_ff(sizing.TRIM_SIDE_UM)
    coupling = trim / 3 + margin
    if passes:
        increment, step = sizing.check_increment(trim, coupling)
        assert increment > step / 2
    else:
        with pytest.raises(sizing.SizingError, match="cap low"):
            sizing.check_increment(trim, coupling)
