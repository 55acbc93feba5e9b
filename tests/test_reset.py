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

# smp rise to smp_ok at VDD/2, ss 2.97 V 85 degC, of the single-phase reset at dc4e2a0 (tests/test_smp_ok.py there)
SMP_OK_BEFORE = 3259e-12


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
    with pytest.raises(ResetError, match="not the reset"):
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


def _cell_waves(reference_off, s0_on, plate=0.0):
    """p-side LSB cell on VREFN until its s2 opens at reference_off; s0 closes at s0_on."""
    cell = Cell("p", 0, 1)
    edges = [reference_off, reference_off + EDGE, s0_on, s0_on + EDGE]
    time = np.unique(np.concatenate([np.linspace(0, END, 2001), edges]))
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


# SCHEMATIC AT THE THREE POINTS
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every end-of-conversion code at each point, one ngspice process a point."""
    # The replicas are sized by the generator, so the committed netlist must be its output.
    committed = NETLIST.read_text().splitlines()[1:]
    if spice_text(DAC.module(), "").splitlines()[1:] != committed:
        pytest.fail(f"{NETLIST} differs from what Dac3Level writes; run python -m crumbcap cells")

    def run(point):
        folder = tmp_path_factory.mktemp(point)
        return reset.run(DAC, NETLIST, point, folder), folder

    with ThreadPoolExecutor(max_workers=len(reset.POINTS)) as pool:
        return dict(zip(reset.POINTS, pool.map(run, reset.POINTS)))


def _waves(runs, point, code):
    return bbm.read(runs[point][1] / f"reset_{code}.data")


@pytest.mark.xfail(strict=True, reason="two-phase reset: mixed sub codes push a plate 0.81 to 0.92 V outside the "
                                       "rails; listed in signoff/pending as crumbcap:case:plate_float_at_reset")
@pytest.mark.parametrize("point", reset.POINTS)
def test_plates_stay_near_the_rails_through_the_reset(runs, point):
    results, _ = runs[point]
    print(f"\n{point}\n{reset.report(results)}")
    worst = max(results, key=lambda result: result.excursion)
    assert worst.excursion <= EXCURSION_LIMIT, f"{worst.plate} at code {worst.code}"


@pytest.mark.xfail(strict=True, reason="two-phase reset: the plate pushed past the rail turns its reference switch "
                                       "on again; listed in signoff/pending as crumbcap:case:plate_float_at_reset")
@pytest.mark.parametrize("point", reset.POINTS)
def test_every_cell_breaks_before_it_makes_through_the_reset(runs, point):
    results, _ = runs[point]
    least = min(results, key=lambda result: result.gap)
    assert least.gap >= GAP_LIMIT, f"{least.gap_cell} at code {least.code}: {least.gap * 1e12:.0f} ps"


@pytest.mark.parametrize("point", reset.POINTS)
def test_smp_ok_rises_after_the_slowest_s0(runs, point):
    _, _, vdd = reset.POINTS[point]
    for code in reset.CODES:
        waves = _waves(runs, point, code)
        time = waves["time"]
        starts = []
        for cell in reset.cells(DAC):
            margin = reset.cell_margins(waves, cell, vdd)["s0"]
            rising = bbm.crossings(time, margin, 0.0, rising=True)
            starts.append(rising[rising >= RISE][0])
        ready = RISE + reset.smp_ok_delay(waves, vdd, RISE, END)
        assert ready > max(starts), f"code {code}: smp_ok {(max(starts) - ready) * 1e12:.0f} ps early"


@pytest.mark.parametrize("point", reset.POINTS)
def test_plates_sample_hold_and_return_to_vcm(runs, point):
    """Every plate is on VCM while sampling, on its reference at the end of the conversion and back on VCM at
    the end of the run."""
    _, _, vdd = reset.POINTS[point]
    for code in reset.CODES:
        waves = _waves(runs, point, code)
        decisions = dict(zip(range(DAC.bit_count - 1, -1, -1), code))
        for cell in reset.cells(DAC):
            plate = waves[cell.vectors()["bot"]]
            reference = vdd if (decisions[cell.bit] == "1") == (cell.side == "p") else 0.0
            at = {when: float(np.interp(when, waves["time"], plate)) for when in (reset.FALL - 0.1e-9, RISE - 0.1e-9)}
            assert abs(at[reset.FALL - 0.1e-9] - vdd / 2) < 1e-3, (code, cell.tag)
            assert abs(at[RISE - 0.1e-9] - reference) < 5e-3, (code, cell.tag)
            assert abs(plate[-1] - vdd / 2) < 50e-3, (code, cell.tag)


def test_smp_ok_delay_at_ss(runs):
    results, _ = runs["ss_85C_2.97V"]
    delay = max(result.smp_ok for result in results)
    print(f"\nss_85C_2.97V: smp to smp_ok {delay * 1e12:.0f} ps, {SMP_OK_BEFORE * 1e12:.0f} ps with the single-phase "
          "reset")
    assert delay > 0
