import pytest

from crumbcap.analysis import network, spice, weights

STATE = weights.State("rest0", 0, {})


def _flat():
    """Two devices: one from X to a trim node, one from the trim node to VCM, gates on a control port."""
    flat = network.Flat(ports=["xp", "vcm", "vdd", "vss", "trim_0"])
    flat.mos = [
        network.Device("xdac.x0", network.MOS_MODELS[0], ("xp", "trim_0", "xdac.t", "vss"), ()),
        network.Device("xdac.x1", network.MOS_MODELS[0], ("xdac.t", "trim_0", "vcm", "vss"), ()),
    ]
    return flat


def _groups(conductances):
    flat = _flat()
    return weights._state_groups(flat, network.wired(flat), conductances, STATE)


@pytest.mark.parametrize("conductance, joined", [(1.0001e-6, True), (1e-6, True), (0.9999e-7, False)])
def test_device_joins_above_the_on_bound_and_parts_below_the_off_bound(conductance, joined):
    """A channel just above G_ON joins X to the trim node, one just below G_OFF leaves them apart."""
    groups, fixed = _groups([conductance, 0.0])
    assert (groups.find("xp") == groups.find("xdac.t")) is joined
    assert groups.find("xp") not in fixed


@pytest.mark.parametrize("conductance", [1.0001e-7, 0.9999e-6])
def test_device_between_the_bounds_on_a_floating_net_fails(conductance):
    """A channel just inside the band between the bounds, on a floating net, fails with the device named."""
    with pytest.raises(spice.SpiceError, match=r"rest0: xdac.x0 conducts .* neither on nor off"):
        _groups([conductance, 0.0])


def test_device_between_the_bounds_between_fixed_nets_is_left():
    """The same channel between two nets that sources hold changes nothing and passes."""
    flat = _flat()
    flat.mos.append(network.Device("xdac.x2", network.MOS_MODELS[1], ("vdd", "trim_0", "vcm", "vdd"), ()))
    groups, fixed = weights._state_groups(flat, network.wired(flat), [0.0, 0.0, 5e-7], STATE)
    assert groups.find("vdd") != groups.find("vcm") and {groups.find("vdd"), groups.find("vcm")} <= fixed


def test_conducting_off_path_ties_the_trim_node_to_vcm():
    """With the off path conducting and the on path open, the trim node is fixed through VCM and X floats."""
    groups, fixed = _groups([0.0, 1e-4])
    assert groups.find("xdac.t") == groups.find("vcm") and groups.find("xdac.t") in fixed
    assert groups.find("xp") not in fixed
