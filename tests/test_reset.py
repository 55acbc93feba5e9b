from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from crumbcap.analysis import bbm, reset
from crumbcap.analysis.reset import EXCURSION_LIMIT, GAP_LIMIT, RISE, SPAN, Cell, ResetError
from crumbcap.dac.dac import Dac3Level, Dac3LevelParams
from crumbcap.netlist import spice_text

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells/dac.spice"
DAC = Dac3Level(Dac3LevelParams())
END = RISE + SPAN
VDD = 3.63

# One mixed end code at one point, which puts every bit on each reference on one side or the other; the bbm bench
# of signoff/dac.toml runs all four codes on the extracted DAC at ff 0 and 85 degC and at ss
POINT = "ff_0C_3.63V"
CODES = ("101101110",)
FLAT_CODE = "101101110"


# EXCURSION MEASUREMENT
def _plates(*tracks):
    """Waveforms of plates that rest at VCM and each reach one peak after RISE."""
    time = np.linspace(0, END, 401)
    waves = {"time": time}
    for index, peak in enumerate(tracks):
        plate = np.full_like(time, VDD / 2)
        plate[np.argmin(np.abs(time - (RISE + 1e-9 * (index + 1))))] = peak
        waves[f"v(b{index})"] = plate
    return waves


def _excursion(waves):
    return reset.excursion(waves, [name for name in waves if name != "time"], VDD, RISE, END)


@pytest.mark.parametrize("peak, passes", [(VDD + 0.301, False), (VDD + 0.299, True), (-0.301, False),
                                          (-0.299, True)])
def test_excursion_just_past_the_limit(peak, passes):
    beyond, plate = _excursion(_plates(peak))
    assert plate == "v(b0)"
    assert beyond == pytest.approx(abs(peak - VDD) if peak > VDD else -peak)
    assert (beyond <= EXCURSION_LIMIT) == passes


@pytest.mark.parametrize("tracks, worst", [((VDD + 0.2, -0.35), "v(b1)"), ((-0.35, VDD + 0.2), "v(b0)"),
                                           ((VDD + 0.4, VDD + 0.1), "v(b0)"), ((-0.1, -0.4), "v(b1)")])
def test_excursion_picks_the_greatest_in_either_order(tracks, worst):
    beyond, plate = _excursion(_plates(*tracks))
    assert plate == worst
    assert beyond == pytest.approx(max(max(track - VDD, -track) for track in tracks))


def test_excursion_before_smp_rises_is_not_counted():
    waves = _plates(VDD / 2)
    waves["v(b0)"][np.argmin(np.abs(waves["time"] - RISE / 2))] = VDD + 1
    beyond, _ = _excursion(waves)
    assert beyond == pytest.approx(-VDD / 2)


def test_truncated_waveforms_fail():
    waves = _plates(VDD)
    short = waves["time"] <= RISE + 2e-9
    with pytest.raises(ResetError, match="not the span"):
        _excursion({name: values[short] for name, values in waves.items()})


def test_missing_plate_fails():
    with pytest.raises(ResetError, match="missing"):
        reset.excursion(_plates(VDD), ["v(b0)", "v(b7)"], VDD, RISE, END)


def test_missing_or_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(bbm.BbmError, match="not found"):
        bbm.read(tmp_path / "reset_111111111.data")
    path = tmp_path / "cut.data"
    path.write_text("time v(b0)\n0 1.815\n1e-9 1.8\n2e-9\n")
    with pytest.raises(bbm.BbmError, match="values for"):
        bbm.read(path)


# GAP THROUGH THE RESET
EDGE = 1e-12  # gate ramps; both gates cross their conduction points within this


def _step(time, when, before, after):
    return np.interp(time, [when, when + EDGE], [before, after])


def _cell_waves(reference_off, s0_on, plate=0.0, cell=Cell("p", 0, 1), time=None):
    """A p-side cell on VREFN until its s2 opens at reference_off; s0 closes at s0_on."""
    edges = [reference_off, reference_off + EDGE, s0_on, s0_on + EDGE]
    time = np.unique(np.concatenate([np.linspace(0, END, 2001), edges])) if time is None else time
    names = cell.vectors()
    waves = {"time": time, "v(vcm)": np.full_like(time, VDD / 2)}
    waves[names["bot"]] = np.full_like(time, plate)
    waves[names["s2"]] = _step(time, reference_off, VDD, 0.0)
    waves[names["s1_b"]] = np.full_like(time, VDD)
    waves[names["s0"]] = _step(time, s0_on, 0.0, VDD)
    waves[names["s0_b"]] = _step(time, s0_on, VDD, 0.0)
    for device in ("s0n", "s0p", "s1", "s2"):
        waves[names[f"vth_{device}"]] = np.full_like(time, 0.9)
    return cell, waves


@pytest.mark.parametrize("gap", [199e-12, 201e-12])
def test_reset_gap_just_past_the_limit(gap):
    cell, waves = _cell_waves(RISE + 1e-9, RISE + 1e-9 + gap)
    measured = reset.reset_gap(waves, cell, VDD, RISE, END)
    assert measured == pytest.approx(gap, abs=EDGE)
    assert (measured >= GAP_LIMIT) == (gap > GAP_LIMIT)


def test_reset_gap_reads_an_overlap_as_negative():
    cell, waves = _cell_waves(RISE + 2e-9, RISE + 1e-9)
    assert reset.reset_gap(waves, cell, VDD, RISE, END) == pytest.approx(-1e-9, abs=EDGE)


def test_reference_switch_that_conducts_again_counts():
    """A plate pushed above VDD turns its s1 PMOS on again after s0 has closed; the gap reads negative."""
    cell, waves = _cell_waves(RISE + 1e-9, RISE + 2e-9)
    names = cell.vectors()
    late = (waves["time"] > RISE + 3e-9) & (waves["time"] < RISE + 4e-9)
    waves[names["bot"]][late] = VDD + 1.0
    assert reset.reset_gap(waves, cell, VDD, RISE, END) < 0


def test_missing_gate_vector_fails():
    cell, waves = _cell_waves(RISE + 1e-9, RISE + 2e-9)
    del waves[cell.vectors()["s1_b"]]
    with pytest.raises(ResetError, match="missing"):
        reset.reset_gap(waves, cell, VDD, RISE, END)


# SETTLED START
def _conversion(moves=0.0, at=None, end=reset.CONVERT):
    """X and Y of both sides settled at VCM from 2 ns, and one vector that moves by MOVES at time AT."""
    time = np.linspace(0, end, 801)
    waves = {"time": time}
    for name in ("v(xp)", "v(xn)", "v(xdac.yp)", "v(xdac.yn)"):
        waves[name] = np.where(time < 2e-9, 0.0, VDD / 2)
    if at is not None:
        waves["v(xdac.yn)"] = waves["v(xdac.yn)"] + np.where(time < at, 0.0, moves)
    return waves


@pytest.mark.parametrize("moves, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_conversion_run_settles_just_past_the_band(moves, passes):
    waves = _conversion(moves, reset.CONVERT - reset.SETTLED_TAIL / 2)
    if passes:
        reset.settled(waves)
    else:
        with pytest.raises(ResetError, match="xdac.yn.*has not settled"):
            reset.settled(waves)


def test_step_before_the_settled_tail_passes():
    reset.settled(_conversion(0.5, reset.CONVERT - 2 * reset.SETTLED_TAIL))


def test_conversion_run_without_y_fails():
    waves = _conversion()
    del waves["v(xdac.yp)"]
    with pytest.raises(ResetError, match="missing"):
        reset.settled(waves)


def test_runs_join_on_one_time_axis():
    conversion = {"time": np.array([0.0, 4e-9, reset.CONVERT]), "v(a)": np.array([1.0, 2.0, 3.0])}
    following = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([3.0, 4.0, 5.0])}
    waves = reset.joined(conversion, following)
    assert waves["time"] == pytest.approx([0.0, 4e-9, reset.CONVERT, reset.CONVERT + 1e-9, reset.CONVERT + 2e-9])
    assert list(waves["v(a)"]) == [1.0, 2.0, 3.0, 4.0, 5.0]


def test_runs_that_do_not_meet_fail():
    conversion = {"time": np.array([0.0, reset.CONVERT / 2]), "v(a)": np.array([1.0, 2.0])}
    following = {"time": np.array([0.0, 1e-9]), "v(a)": np.array([2.0, 3.0])}
    with pytest.raises(ResetError, match="ends at"):
        reset.joined(conversion, following)
    conversion["time"][-1] = reset.CONVERT
    with pytest.raises(ResetError, match="different vectors"):
        reset.joined(conversion, dict(following, **{"v(b)": np.array([0.0, 0.0])}))


def test_settled_deck_holds_x_and_y_only_at_the_operating_point():
    text = reset.deck(DAC, NETLIST, "* header", VDD, "test")
    assert f"vrelease release 0 pwl(0 1 {reset.RELEASE:g} 0)" in text
    assert "byp xdac.yp 0 i=0.01 * v(release) * (v(xdac.yp) - v(yp_start))" in text
    assert "bxn xn 0 i=0.01 * v(release) * (v(xn) - v(vcm))" in text
    assert text.count("tran 2p") == 2 * len(reset.CODES)
    assert text.splitlines()[2] == reset.SOLVER


def test_first_form_finds_the_input_and_samples_it():
    text = reset.deck(DAC, NETLIST, "* header", VDD, "test", start="conversion")
    assert text.count("tran 2p") == 2 * len(reset.CODES)
    assert text.count("alter vinp_old dc = $&input_p") == len(reset.CODES)
    assert text.count("alter vinn_new dc = $&sample_n") == len(reset.CODES)
    assert "vinp_new inp_new 0" in text


def test_unknown_start_fails():
    with pytest.raises(ResetError, match="neither settled nor conversion"):
        reset.deck(DAC, NETLIST, "* header", VDD, "test", start="warm")


# SCHEMATIC AT FF, 3.63 V, 0 DEGC
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One mixed end-of-conversion code on the schematic, and the same code on the schematic flattened as extraction
    writes it (xswp_8/s0_b as xswp_8_s0_b, devices renumbered), one ngspice process each, side by side."""
    from test_sampling import flatten

    # The replicas are sized by the generator, so the committed netlist must be its output.
    committed = NETLIST.read_text().splitlines()[1:]
    if spice_text(DAC.module(), "").splitlines()[1:] != committed:
        pytest.fail(f"{NETLIST} differs from what Dac3Level writes; run python -m crumbcap cells")
    flat = tmp_path_factory.mktemp("flat") / "dac_flat.spice"
    flat.write_text(flatten(NETLIST.read_text(), "dac"))
    jobs = {"schematic": (NETLIST, CODES), "flat": (flat, (FLAT_CODE,))}

    def run(name):
        netlist, codes = jobs[name]
        folder = tmp_path_factory.mktemp(name)
        return reset.run(DAC, netlist, POINT, folder, codes), folder

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        return dict(zip(jobs, pool.map(run, jobs)))


def _waves(runs, code):
    folder = runs["schematic"][1]
    return reset.joined(bbm.read(folder / f"convert_{code}.data"), bbm.read(folder / f"reset_{code}.data"))


def test_plates_stay_near_the_rails_through_the_reset(runs):
    results, _ = runs["schematic"]
    print(f"\n{POINT}\n{reset.report(results)}")
    worst = max(results, key=lambda result: result.reset_excursion)
    assert worst.reset_excursion <= EXCURSION_LIMIT, f"{worst.reset_plate} at code {worst.code}"


def test_plates_stay_near_the_rails_through_the_sample(runs):
    """The sample through the bench's switch, from the full scale opposite to the input before it."""
    results, _ = runs["schematic"]
    worst = max(results, key=lambda result: result.excursion)
    assert worst.excursion <= EXCURSION_LIMIT, f"{worst.plate} at code {worst.code}"


def test_every_cell_breaks_before_it_makes_through_the_reset(runs):
    results, _ = runs["schematic"]
    gaps = [(gap, tag, result.code) for result in results for (tag, direction), gap in result.gaps.items()
            if direction == "reset"]
    gap, tag, code = min(gaps)
    assert gap >= GAP_LIMIT, f"{tag} at code {code}: {gap * 1e12:.0f} ps"


def test_every_cell_breaks_before_it_makes_in_both_directions(runs):
    results, _ = runs["schematic"]
    least = min(results, key=lambda result: result.gap)
    assert least.gap >= GAP_LIMIT, (f"{least.gap_cell}, {least.gap_transition} at code {least.code}: "
                                    f"{least.gap * 1e12:.0f} ps")


def test_no_s0_starts_before_every_reference_switch_is_off(runs):
    """The second phase starts on one signal, so the gap between the phases holds across cells as well."""
    results, _ = runs["schematic"]
    for result in results:
        gap = result.phases["first_s0"] - result.phases["references_off"]
        assert gap >= GAP_LIMIT, f"code {result.code}: {gap * 1e12:.0f} ps"
        assert result.phases["late"] < result.phases["references_off"] < result.phases["release"]
        assert result.phases["release"] < result.phases["first_s0"]
        assert result.phases["first_s0"] < result.phases["ok_b"] < result.phases["smp_ok"]


def test_smp_ok_rises_after_the_slowest_s0(runs):
    _, _, vdd = reset.POINTS[POINT]
    for code in CODES:
        waves = _waves(runs, code)
        time = waves["time"]
        starts = []
        for cell in reset.cells(DAC):
            margin = reset.cell_margins(waves, cell, vdd)["s0"]
            rising = bbm.crossings(time, margin, 0.0, rising=True)
            starts.append(rising[rising >= RISE][0])
        ready = RISE + reset.smp_ok_delay(waves, vdd, RISE, END)
        assert ready > max(starts), f"code {code}: smp_ok {(max(starts) - ready) * 1e12:.0f} ps early"


def test_plates_sample_hold_and_return_to_vcm(runs):
    """Every plate is on VCM while sampling, on its reference at the end of the conversion run and back on VCM
    at the end of the reset run, after the next sample. smp_ok waits for every s0 to conduct, not for the plates to
    settle: at ff, 0 degC the 16 Cu plate is still about 0.5 V from VCM when it rises."""
    _, _, vdd = reset.POINTS[POINT]
    sampling, converted = reset.FALL - 0.1e-9, reset.CONVERT - 0.1e-9
    for code in CODES:
        waves = _waves(runs, code)
        decisions = dict(zip(range(DAC.bit_count - 1, -1, -1), code))
        for cell in reset.cells(DAC):
            plate = waves[cell.vectors()["bot"]]
            reference = vdd if (decisions[cell.bit] == "1") == (cell.side == "p") else 0.0
            at = {when: float(np.interp(when, waves["time"], plate)) for when in (sampling, converted)}
            assert abs(at[sampling] - vdd / 2) < 1e-3, (code, cell.tag)
            assert abs(at[converted] - reference) < 5e-3, (code, cell.tag)
            assert abs(plate[-1] - vdd / 2) < 50e-3, (code, cell.tag)


def test_reset_run_starts_where_the_conversion_ends(runs):
    """The reset run's operating point holds X at VCM and Y at the conversion run's last value, and every plate on
    the reference that the conversion put it on."""
    _, _, vdd = reset.POINTS[POINT]
    for code in CODES:
        folder = runs["schematic"][1]
        conversion = bbm.read(folder / f"convert_{code}.data")
        start = {name: values[0] for name, values in bbm.read(folder / f"reset_{code}.data").items()}
        for side in ("p", "n"):
            assert abs(start[f"v(x{side})"] - vdd / 2) < 1e-3, (code, side)
            assert abs(start[f"v(xdac.y{side})"] - conversion[f"v(xdac.y{side})"][-1]) < 1e-4, (code, side)
        for cell in reset.cells(DAC):
            name = cell.vectors()["bot"]
            assert abs(start[name] - conversion[name][-1]) < 5e-3, (code, cell.tag)


def test_top_plates_take_the_opposite_full_scale(runs):
    """X stays at the input while smp is high, and moves most of the way to the opposite rail after smp_ok."""
    _, _, vdd = reset.POINTS[POINT]
    for code in CODES:
        waves = _waves(runs, code)
        for side in ("p", "n"):
            top, source = waves[f"v(x{side})"], waves[f"v(in{side})"]
            assert abs(top[0] - source[0]) < 1e-3, (code, side)
            assert min(abs(source[-1]), abs(source[-1] - vdd)) < 1e-6, (code, side)
            assert abs(source[-1] - source[0]) > vdd / 2 - 0.1, (code, side)
            assert abs(top[-1] - source[-1]) < 0.1 * vdd / 2, (code, side)


# PHASES AND SMP_OK
CONTROL_EDGES = {"late": 10e-9, "release": 11e-9, "ok_b": 12e-9, "smp_ok": 12.5e-9}  # after RISE


def _phase_waves(reference_offs, s0_ons):
    """Two p-side cells and the control nets, each control crossing VDD/2 at RISE plus its CONTROL_EDGES."""
    every = [Cell("p", 0, 1), Cell("p", 1, 2)]
    edges = [RISE + delay for delay in (*CONTROL_EDGES.values(), *reference_offs, *s0_ons)]
    time = np.unique(np.concatenate([np.linspace(0, END, 2001), edges, [edge + EDGE for edge in edges]]))
    waves = {"time": time}
    for cell, off, on in zip(every, reference_offs, s0_ons):
        waves.update(_cell_waves(RISE + off, RISE + on, cell=cell, time=time)[1])
    for key, (name, rising) in reset.CONTROLS.items():
        edge = RISE + CONTROL_EDGES[key] - EDGE / 2
        waves[name] = _step(time, edge, 0.0, VDD) if rising else _step(time, edge, VDD, 0.0)
    return every, waves


@pytest.mark.parametrize("reference_offs, s0_ons", [((10.3e-9, 10.6e-9), (11.2e-9, 11.1e-9)),
                                                    ((10.6e-9, 10.3e-9), (11.1e-9, 11.2e-9))])
def test_phases_take_the_last_reference_stop_and_the_first_s0(reference_offs, s0_ons):
    every, waves = _phase_waves(reference_offs, s0_ons)
    found = reset.phases(waves, every, VDD, RISE, END)
    for key, delay in CONTROL_EDGES.items():
        assert found[key] == pytest.approx(delay, abs=EDGE), key
    assert found["references_off"] == pytest.approx(10.6e-9, abs=EDGE)
    assert found["first_s0"] == pytest.approx(11.1e-9, abs=EDGE)
    assert reset.smp_ok_delay(waves, VDD, RISE, END) == pytest.approx(12.5e-9, abs=EDGE)


def test_missing_control_or_edge_fails():
    every, waves = _phase_waves((10.3e-9, 10.6e-9), (11.2e-9, 11.1e-9))
    flat = dict(waves, **{"v(xdac.hold)": np.zeros_like(waves["time"])})
    with pytest.raises(ResetError, match="release has no falling edge"):
        reset.phases(flat, every, VDD, RISE, END)
    del waves["v(smp_ok)"]
    with pytest.raises(ResetError, match="missing"):
        reset.phases(waves, every, VDD, RISE, END)
    with pytest.raises(ResetError, match="missing"):
        reset.smp_ok_delay(waves, VDD, RISE, END)


def test_flattened_schematic_measures_alike(runs):
    """The flat names of the extracted form give the figures of the hierarchical run, for one mixed code."""
    (result,) = runs["flat"][0]
    expected = next(result for result in runs["schematic"][0] if result.code == FLAT_CODE)
    assert abs(result.excursion - expected.excursion) < 5e-3
    assert abs(result.reset_excursion - expected.reset_excursion) < 5e-3
    for key, gap in expected.gaps.items():
        assert abs(result.gaps[key] - gap) < 20e-12, key
    assert abs(result.phases["smp_ok"] - expected.phases["smp_ok"]) < 20e-12
