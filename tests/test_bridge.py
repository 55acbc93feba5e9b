import math
from dataclasses import replace

import pytest

from crumbcap.analysis import spice
from crumbcap.dac import bridge
from crumbcap.dac.bridge import BridgeError, Network
from crumbcap.dac.sizing import MimCorner

MAIN = (16.0, 8.0, 4.0, 2.0, 1.0)
SUB = (8.0, 4.0, 2.0, 1.0)


def _unit_network(**changes):
    values = dict(main=MAIN, sub=SUB, bridge=1.0)
    values.update(changes)
    return Network(**values)


# HAND CALCULATIONS


def test_ideal_bridge_without_parasitics_is_one_unit():
    """With CY = 15 Cu and nothing else, Cb / (Cb + CY) = 1/16 gives Cb* = Cu."""
    assert bridge.ideal_total(_unit_network()) == pytest.approx(1.0, rel=1e-9)


def test_ideal_bridge_with_one_unit_on_y_is_sixteen_fifteenths():
    """CpY = Cu (the paper's Cf) gives Cb* = 16 Cu / 15."""
    assert bridge.ideal_total(_unit_network(cpy=1.0)) == pytest.approx(16 / 15, rel=1e-9)


def test_coupling_counts_in_the_bridge_and_cpx_does_not():
    """X-Y coupling stands in parallel with Cb0, so Cb0* falls by it; CpX scales every weight alike."""
    network = _unit_network(cpy=1.0, cxy=0.05, cpx=3.0)
    assert bridge.ideal_bridge(network) == pytest.approx(16 / 15 - 0.05, rel=1e-9)
    assert bridge.ideal_total(network) == pytest.approx(16 / 15, rel=1e-9)


def test_weights_by_hand():
    """Main weight C_i C_YY / det and sub weight C_j Cb / det, with C_XX = 31 + Cb + CpX and C_YY = 15 + Cb + CpY."""
    network = _unit_network(bridge=1.2, cpx=2.0, cpy=0.5)
    xx, yy, xy = 31 + 1.2 + 2.0, 15 + 1.2 + 0.5, 1.2
    determinant = xx * yy - xy * xy
    transfer = bridge.weights(network, 0)
    assert transfer[0] == pytest.approx(16 * yy / determinant, rel=1e-12)
    assert transfer[-1] == pytest.approx(1 * xy / determinant, rel=1e-12)


def test_trim_moves_capacitance_from_x_to_the_bridge():
    """Code 5 turns on the 1 and 4 Ct groups: their capacitance and coupling join the bridge and their nodes'
    ground capacitance joins Y, while the 2 Ct group stays from X to ground."""
    network = _unit_network(trim=(0.01, 0.02, 0.04), trim_coupling=(0.001, 0.002, 0.004), trim_ground=(0.1, 0.2, 0.4))
    on = _unit_network(bridge=1.0 + 0.011 + 0.044, cpx=0.022, cpy=0.5)
    assert bridge.weights(network, 5) == pytest.approx(bridge.weights(on, 0), rel=1e-12)
    assert bridge.total_bridge(network, 5) == pytest.approx(1.055)


def test_step_error_of_a_heavy_sub_array():
    """Sub weights 1 % heavy: the step is 16 - 15.15 = 0.85 of the sub LSB, and the LSB itself is (496 + 15.15)
    / 511, so the error is -0.15 LSB to within the LSB's own change."""
    transfer = [value * 16 for value in (16, 8, 4, 2, 1)] + [value * 1.01 for value in (8, 4, 2, 1)]
    lsb = sum(transfer) / 511
    assert bridge.step_error(transfer, 4) == pytest.approx((16 - 15.15) / lsb - 1, rel=1e-12)
    assert bridge.step_error(transfer, 4) == pytest.approx(-0.15, abs=0.002)


def test_step_falls_with_the_trim_code_by_the_designed_step():
    """Each Ct added to a bridge of Cu moves the step by 15 (15/16) Ct / Cb LSB."""
    ct = 0.02
    errors = bridge.step_errors(_unit_network(trim=(ct, 2 * ct, 4 * ct)))
    steps = [errors[code] - errors[code + 1] for code in range(7)]
    for step in steps:
        assert step == pytest.approx(15 * 15 / 16 * ct, rel=0.05)


def test_series_bridge_by_hand():
    """Cs = 2 Cb and Cl = 2 Cb with nothing on the middle node: a trim capacitor on Cl counts a quarter."""
    result = bridge.series_bridge(1.0, 1.0, 1.0, 0.0)
    assert result["cs"] == pytest.approx(2.0)
    assert result["cl"] == pytest.approx(2.0)
    assert result["trim_scale"] == pytest.approx(0.25)
    assert result["middle_gain"] == pytest.approx(-0.25)
    loaded = bridge.series_bridge(1.0, 1.0, 8.0, 0.5)
    assert loaded["cs"] * loaded["cl"] / (loaded["cs"] + loaded["cl"] + 0.5) == pytest.approx(1.0)


# BEST CODE AND CROSSING


@pytest.mark.parametrize("errors, code", [
    ([0.5, 0.2, -0.1, -0.4], 2),
    ([0.5, 0.1, -0.2, -0.4], 1),
    ([0.3, 0.1, -0.1, -0.3], 1),  # a tie goes to the lower code
])
def test_best_code_takes_the_least_magnitude(errors, code):
    """Unequal values in both orders, and a tie."""
    assert bridge.best_code(errors) == code


def test_crossing_between_and_beyond_the_codes():
    assert bridge.crossing([0.4, 0.1, -0.2]) == pytest.approx(1 + 1 / 3)
    assert bridge.crossing([-0.1, -0.4, -0.7]) == pytest.approx(-1 / 3)
    assert bridge.crossing([0.9, 0.6, 0.3]) == pytest.approx(3.0)


def test_crossing_refuses_an_error_that_does_not_fall():
    with pytest.raises(BridgeError, match="does not fall"):
        bridge.crossing([0.1, 0.2, 0.3])


# MISMATCH


def test_code_sigma_against_random_draws():
    """The first-order sigma of the crossing code agrees with 400 draws of both sides within 15 %."""
    corner = MimCorner("nom", 2.0, 0.15)
    network = bridge.network(corner, 7.6, 7.33, 1.0)
    relative = bridge.sigmas(corner, 0.0047, 7.6, 7.33, 1.0)
    linear = bridge.code_sigma(network, relative)
    sampled = bridge.sampled_sigma(network, relative, 400, seed=3)
    assert sampled == pytest.approx(linear, rel=0.15)


def test_sigmas_follow_the_grown_area():
    """sigma(dC/C) = 0.0047 um / (side + growth) for one device; 16 devices give a quarter of it."""
    corner = MimCorner("nom", 2.0, 0.15)
    relative = bridge.sigmas(corner, 0.0047, 7.6, 7.33, 1.0)
    assert relative["main"][-1] == pytest.approx(0.0047 / 7.75)
    assert relative["main"][0] == pytest.approx(0.0047 / 7.75 / 4)
    assert relative["trim"][0] == pytest.approx(0.0047 / 1.15)


# SECOND SIMULATION


def _ideal_deck(network, folder):
    """The same network of ideal capacitors in ngspice: the least main group and the least sub group driven in
    turn, X and Y floating behind 1 Tohm."""
    lines = ["bridge network, ideal capacitors"]
    for index, (first, second, value) in enumerate(bridge.branches(network, 0)):
        nodes = [node if node != "ground" else "0" for node in (first, second)]
        lines.append(f"c{index} {nodes[0]} {nodes[1]} {value}f")
    for bit in range(network.bits):
        lines.append(f"v{bit} bit{bit} 0 dc 0 ac 0")
    lines += ["rx x 0 1e12", "ry y 0 1e12", ".control", "set noaskquit"]
    for name, bit in (("main", len(network.sub)), ("sub", 0)):
        lines += [f"alter @v{bit}[acmag] = 1", "ac lin 1 1e6 1e6", "let w = real(v(x))", f'echo "ideal {name} = $&w"',
                  f"alter @v{bit}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return spice.run("\n".join(lines), folder, "ideal")


def test_ideal_bridge_against_a_circuit_simulation(tmp_path):
    """ngspice, given the derived Cb0 with CpY, CpX and coupling, reads a sub unit at 1/16 of a main unit."""
    base = Network(main=tuple(120 * v for v in MAIN), sub=tuple(120 * v for v in SUB), bridge=120.0, cpx=25.0,
                   cpy=23.0, cxy=0.33)
    network = replace(base, bridge=bridge.ideal_bridge(base))
    output = _ideal_deck(network, tmp_path)
    figures = spice.values(output, "ideal ")
    assert figures["sub"] / figures["main"] == pytest.approx(1 / 16, rel=1e-5)

    heavy = replace(network, bridge=network.bridge * 1.01)
    figures = spice.values(_ideal_deck(heavy, tmp_path / "heavy"), "ideal ")
    assert figures["sub"] / figures["main"] > 1 / 16 * 1.005


# BAD INPUT


@pytest.mark.parametrize("changes, message", [
    (dict(bridge=-1.0), "not negative"),
    (dict(cpy=math.nan), "finite"),
    (dict(sub=()), "main and a sub"),
    (dict(trim=(0.1,), trim_coupling=(0.1, 0.2)), "more trim couplings"),
])
def test_bad_networks_fail(changes, message):
    with pytest.raises(BridgeError, match=message):
        bridge.weights(_unit_network(**changes), 0)


def test_code_outside_the_trim_fails():
    with pytest.raises(BridgeError, match="outside 0 to 1"):
        bridge.weights(_unit_network(trim=(0.01,)), 2)


def test_coupling_beyond_the_bridge_fails():
    """A coupling larger than Cb* leaves no room for Cb0."""
    with pytest.raises(BridgeError, match="negative"):
        bridge.ideal_bridge(_unit_network(cxy=2.0))


def test_cross_error_against_the_node_equations():
    """A coupling c from the s8 plate to X, solved in closed form with X and Y floating, moves s8's weight by about
    16 c / Cu LSB."""
    unit, coupling = 120.0, 0.142
    xx, yy, xy = 31 * unit + unit + coupling, 15 * unit + unit, unit
    determinant = xx * yy - xy * xy
    plain = 8 * unit * xy / determinant
    coupled = (coupling * yy + 8 * unit * xy) / determinant
    lsb = (31 * unit * yy + 15 * unit * xy) / determinant / 511
    assert bridge.cross_error(unit, coupling) == pytest.approx((coupled - plain) / lsb, rel=0.05)


def test_fit_cpy_returns_the_cpy_it_was_given():
    network = _unit_network(cpy=0.04, cxy=0.01)
    ratio = bridge.unit_ratio(network)
    assert bridge.fit_cpy(replace(network, cpy=0.0), ratio) == pytest.approx(0.04, rel=1e-6)


def test_fit_cpy_refuses_a_ratio_out_of_reach():
    with pytest.raises(BridgeError, match="no CpY"):
        bridge.fit_cpy(_unit_network(), 0.5)


def test_increments_against_the_mean_step():
    """Moves of 0.3, 0.1 and 0.2 against a mean of 0.2: the least is a half, the greatest one and a half, in
    either order."""
    assert bridge.increments([0.3, 0.0, -0.1, -0.3]) == pytest.approx((0.5, 1.5))
    assert bridge.increments([0.3, 0.2, -0.1, -0.3]) == pytest.approx((0.5, 1.5))


def test_switch_load_returns_the_load_it_was_given():
    """Weights from the node equations with 4 fF on Y and 2 fF on each trim node that is on read back as such."""
    corner = MimCorner("nom", 2.0, 0.15)
    estimates = bridge.Estimates(cpy_array=0.0, cpy_route=0.0, cpy_switches=4.0, cxy=0.0, cpx=0.0, trim_coupling=(),
                                 trim_ground=(2.0, 2.0, 2.0))
    network = bridge.network(corner, 7.6, 7.35, 1.0, estimates=estimates)
    side = tuple(tuple(reversed(bridge.weights(network, code))) for code in range(8))

    class Measured:
        p = n = side

    base, nodes = bridge.switch_load(Measured, corner, 7.6, 7.35, 1.0)
    assert base == pytest.approx(4.0, rel=1e-6)
    assert nodes == pytest.approx((2.0, 2.0, 2.0), rel=1e-5)


@pytest.mark.parametrize("low, high, kept", [
    (0.5, 6.49, True),
    (0.49, 3.0, False),  # the best code would be 0 below a crossing of 0.5
    (3.0, 6.5, False),  # and 7 from 6.5
])
def test_inside_the_code_limits(low, high, kept):
    """The 4 sigma span of the crossing must round to codes 1 to 6; each end just past its limit fails."""
    assert bridge.inside({"low": low, "high": high}) is kept


def test_inside_refuses_a_reversed_span():
    with pytest.raises(BridgeError, match="down to"):
        bridge.inside({"low": 6.49, "high": 0.5})
