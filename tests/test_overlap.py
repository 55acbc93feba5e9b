import math
import os
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest
from conftest import femto, write_cell

from crumbcap.analysis import arrayratio, overlap, trimshift
from crumbcap.dac.array import SIDE_GROUPS
from crumbcap.dac.sizing import UNIT_SIDE_UM
from crumbcap.prims.draw import Drawing
from crumbcap.prims.mimarray import Group, MimArrayParams, MimUnitArray

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
ROW = next(spec for spec in tomllib.loads((ROOT / "signoff/prims.toml").read_text())["spec"] if spec["name"] == "trim_shift")


def _write(tmp_path, draw, name="probe"):
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout, name)
    draw(drawing)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


# MAGIC'S COEFFICIENTS


def test_coefficients_read_from_the_kit():
    coefficients = overlap.read_coefficients()
    assert coefficients == overlap.Coefficients(84.03, 70.52, 42.64, 8.0)


def test_fringe_share_by_hand():
    # (2/pi) atan(1 um * 84.03 / 50), the share that Magic gave a 2 um square of met4 with 1 um of met3 beyond
    # its edges (0.37137 fF of fringe on 8 um of edge at 70.52 aF/um)
    coefficients = overlap.read_coefficients()
    assert coefficients.fraction(1.0) == pytest.approx(2 / math.pi * math.atan(84.03 / 50), rel=1e-12)
    assert coefficients.fraction(1.0) == pytest.approx(0.37137 / (8 * 0.07052), rel=2e-3)
    assert coefficients.fraction(20.0) == coefficients.fraction(8.0)  # nothing beyond the halo


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(overlap.OverlapError, match="cannot read"):
        overlap.read_coefficients(tmp_path / "none.tech")


def test_tech_file_without_the_met4_terms_fails():
    with pytest.raises(overlap.OverlapError, match="0 'defaultsideoverlap allm3"):
        overlap.read_coefficients(CASES / "magic_garbled.tech")


@pytest.mark.parametrize(
    "extra, message",
    [
        (" defaultsideoverlap allm3 metal3 allm4 metal4 42.64\n defaultsideoverlap allm3 metal3 allm4 metal4 40\n", "2 'default"),
        (" defaultsideoverlap allm3 metal3 allm4 metal4 4x2\n", "reads 4x2"),
        (" defaultsideoverlap allm3 metal3 allm4 metal4 -42.64\n", "implausible"),
    ],
)
def test_garbled_met4_terms_fail(tmp_path, extra, message):
    text = (CASES / "magic_garbled.tech").read_text().replace("variants (hrhc)", extra + "variants (hrhc)")
    path = tmp_path / "garbled.tech"
    path.write_text(text)
    with pytest.raises(overlap.OverlapError, match=message):
        overlap.read_coefficients(path)


def test_square_over_a_plate_by_hand(tmp_path):
    # 2 um of met4 with 1 um of met3 around it: 4 um2 at 84.03 aF/um2 and 8 um of edge at 70.52 aF/um times the
    # share out to 1 um; Magic extracted 0.70749 fF for this cell
    def draw(drawing):
        drawing.box("met3", -1, -1, 3, 3)
        drawing.box("capm", -0.86, -0.86, 2.86, 2.86)
        drawing.box("met4", 0, 0, 2, 2)
        drawing.via("via3", 1, 1)
        drawing.label("met4", 1, 1, "top")
        drawing.label("met3", -0.9, 1, "bot")

    (mim,) = overlap.mims(_write(tmp_path, draw))
    share = 2 / math.pi * math.atan(84.03 / 50)
    whole = 4 * 0.08403 + 8 * 0.07052 * share
    assert mim.inside_ff + mim.around_ff == pytest.approx(whole, rel=1e-6)
    assert mim.inside_ff + mim.around_ff == pytest.approx(0.70749, rel=5e-3)
    # inside the capm outline, 0.86 um of plate lies beyond each edge
    assert mim.inside_ff == pytest.approx(4 * 0.08403 + 8 * 0.07052 * 2 / math.pi * math.atan(0.86 * 84.03 / 50), rel=1e-6)
    assert (mim.top, mim.bottom, mim.side_um) == ("top", "bot", 3.72)


def _magic_between(gds, cell, folder):
    """Magic's own extraction of one cell of a GDS, as signoff runs it: wiring capacitance between top and bot."""
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    script = folder / f"{cell}.tcl"
    script.write_text(
        f"gds read {gds}\nload {cell}\nextract do local\nextract all\next2spice lvs\next2spice cthresh 0\n"
        f"ext2spice -o {cell}.spice\nquit -noprompt\n"
    )
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return _between_plates(folder / f"{cell}.spice")


@pytest.mark.parametrize("margin", [0.2, 1.0, 4.0])
def test_fringe_share_against_magic(tmp_path, margin):
    # a 2 um square of met4 on a capm, with margin um of met3 beyond each edge: the fringe share is the only thing
    # that changes with the margin
    def draw(drawing):
        drawing.box("met3", -margin, -margin, 2 + margin, 2 + margin)
        drawing.box("capm", 0.14 - margin, 0.14 - margin, 1.86 + margin, 1.86 + margin)
        drawing.box("met4", 0, 0, 2, 2)
        drawing.via("via3", 1, 1)
        drawing.label("met4", 1, 1, "top")
        drawing.label("met3", 0.05 - margin, 1, "bot")

    gds = _write(tmp_path, draw)
    (mim,) = overlap.mims(gds)
    assert mim.inside_ff + mim.around_ff == pytest.approx(_magic_between(gds, "probe", tmp_path), rel=0.01)


# AGAINST MAGIC'S EXTRACTION OF A PROBE CELL


@pytest.fixture(scope="module")
def probes():
    """Magic's extraction of the probe cells mim_unit and mim_trim through signoff, and their layouts."""
    subprocess.run(["make", "views"], cwd=ROOT, check=True, capture_output=True)
    result = subprocess.run(
        ["signoff", "extract", "signoff/prims.toml", "mim_unit", "mim_trim"], cwd=ROOT, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for name in ("mim_unit", "mim_trim"):
        (mim,) = overlap.mims(ROOT / "build" / "gds" / f"{name}.gds")
        found[name] = (mim, _between_plates(ROOT / "build" / "extracted" / f"{name}.spice"))
    return found


def _between_plates(netlist):
    """Magic's wiring capacitance between top and bot, in fF: the extraction less the MIM's model."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and {words[1], words[2]} == {"top", "bot"}:
            total += femto(words[3])
    assert total > 0, f"{netlist} has no capacitor between top and bot"
    return total


def test_unit_overlap_against_magic(probes):
    mim, magic = probes["mim_unit"]
    assert mim.inside_ff == pytest.approx(magic, rel=0.10)
    assert mim.inside_ff + mim.around_ff == pytest.approx(magic, rel=0.02)


def test_trim_overlap_with_its_border_against_magic(probes):
    mim, magic = probes["mim_trim"]
    assert mim.inside_ff + mim.around_ff == pytest.approx(magic, rel=0.05)


@pytest.mark.xfail(
    strict=True,
    reason="listed miss: on a 1 um MIM the lead's crossing of the 0.14 um plate border and the plate edge under it "
    "are half of what Magic counts, and they lie outside the capm outline that C_ov covers",
)
def test_trim_overlap_inside_the_outline_against_magic(probes):
    mim, magic = probes["mim_trim"]
    assert mim.inside_ff == pytest.approx(magic, rel=0.10)


# THE DRAWN CELLS


def test_units_and_bridge_carry_the_same_band(tmp_path):
    found = overlap.mims(write_cell(tmp_path, "unitarray"))
    switched = {g.name for g in SIDE_GROUPS if not g.bottom}
    units = [mim for mim in found if mim.bottom in switched]
    (bridge,) = [mim for mim in found if (mim.top, mim.bottom) == ("x", "y")]
    assert len(units) == 46
    share = {mim.inside_ff / mim.side_um for mim in units + [bridge]}
    # one band across each plate, so the count per um of plate width stays within a few percent of the least
    assert max(share) / min(share) < 1.06


def test_trim_copies_scale_with_the_lone_capacitor(tmp_path):
    (alone,) = overlap.mims(write_cell(tmp_path, "mim_trim"))
    copies = overlap.mims(write_cell(tmp_path, "trimcaps"))
    counts = {}
    for mim in copies:
        counts[mim.bottom] = counts.get(mim.bottom, 0) + 1
        assert mim.inside_ff == pytest.approx(alone.inside_ff, rel=0.08)
    assert counts == {"t1": 1, "t2": 2, "t4": 4}


# TRIM SHIFT


def _met(value):
    return ROW["min"] <= value <= ROW["max"]


def test_shift_by_hand():
    # Cu 120 fF read 2 % high, Cb0 114 fF 1.9 % high, Ct 2.645 fF 2 % high, code 3:
    # (2.4 - 2.166 - 0.1587) / 2.645
    value = trimshift.shift_steps(120.0, 0.02, 114.0, 0.019, 2.645, 0.02, 3)
    assert value == pytest.approx((2.4 - 2.166 - 3 * 0.0529) / 2.645, rel=1e-12)
    assert value == pytest.approx(0.02847, abs=1e-5)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("steps, met", [(0.2499, True), (0.2501, False)])
def test_shift_just_past_the_row(sign, steps, met):
    # the unit reads steps * Ct more than the bridge
    f_unit = sign * steps * 2.645 / 120.0
    value = trimshift.shift_steps(120.0, f_unit, 114.0, 0.0, 2.645, 0.0, 0)
    assert value == pytest.approx(sign * steps, rel=1e-9)
    assert _met(value) is met


@pytest.mark.parametrize("order", ["unit", "bridge"])
def test_heavier_kind_sets_the_sign(order):
    f_unit, f_bridge = (0.02, 0.01) if order == "unit" else (0.01, 0.02)
    value = trimshift.shift_steps(120.0, f_unit, 120.0, f_bridge, 2.645, 0.0, 0)
    assert value == pytest.approx((1.2 if order == "unit" else -1.2) / 2.645)


@pytest.mark.parametrize("ideal, code", [(2.49, 2), (2.51, 3), (-0.4, 0), (7.6, 7)])
def test_model_code_rounds_within_the_codes(ideal, code):
    # Cu 120 fF and CpY 30 fF give Cb* = 122 fF; with no x-y wiring a bridge of 122 - 2.5 t fF asks for code t
    found, raw = trimshift.model_code(120.0, 122.0 - 2.5 * ideal, 2.5, 30.0, 0.0)
    assert found == code
    assert raw == pytest.approx(ideal, rel=1e-9)


def test_report_takes_the_bridge_overlap_out_of_the_coupling():
    overlaps = {"unit": 2.4, "bridge": 2.2, "trim": 0.05}
    models = {"unit": 120.0, "bridge": 114.0, "trim": 2.5}
    lines = trimshift.report(overlaps, models, cpy_ff=30.0, xy_ff=2.2 + 1.0)
    figures = dict(line.split(" = ") for line in lines)
    # Cb* 122 against 114 + 1 fF of x-y wiring: 7 / 2.5 = 2.8, code 3
    assert figures["trim_code_model_ideal"] == "2.8000"
    assert float(figures["trim_shift_steps"]) == pytest.approx((2.4 - 2.2 - 3 * 0.05) / 2.5, abs=1e-5)
    assert float(figures["f_unit"]) == pytest.approx(0.02, abs=1e-6)


# MISSING OR GARBLED INPUT


def test_missing_gds_fails(tmp_path):
    with pytest.raises(overlap.OverlapError, match="not found"):
        overlap.mims(tmp_path / "none.gds")


def test_file_that_is_not_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a layout at all")
    with pytest.raises(overlap.OverlapError, match="does not read"):
        overlap.mims(path)


def test_layout_without_capm_fails(tmp_path):
    def draw(drawing):
        drawing.box("met3", 0, 0, 5, 5)
        drawing.box("met4", 1, 1, 4, 4)

    with pytest.raises(overlap.OverlapError, match="no capm"):
        overlap.mims(_write(tmp_path, draw))


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("one", "two"):
        Drawing(layout, name).box("met3", 0, 0, 1, 1)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(overlap.OverlapError, match="2 top cells"):
        overlap.mims(path)


def test_array_without_a_bridge_fails(tmp_path):
    groups = tuple(g for g in SIDE_GROUPS if not g.bottom)
    array = MimUnitArray(MimArrayParams(groups=groups, unit_um=UNIT_SIDE_UM, name="nobridge"))
    layout = db.Layout()
    layout.dbu = 0.001
    array.cell(layout)
    gds = tmp_path / "nobridge.gds"
    layout.write(str(gds))
    with pytest.raises(overlap.OverlapError, match="no bridge from x to y"):
        arrayratio.layout_overlaps(gds, write_cell(tmp_path, "mim_trim"), SIDE_GROUPS)


def test_groups_without_a_bridge_fail(tmp_path):
    groups = (Group("a", 8, "x"), Group("b", 8, "y"))
    with pytest.raises(overlap.OverlapError, match="no bridge"):
        arrayratio.layout_overlaps(write_cell(tmp_path, "unitarray"), write_cell(tmp_path, "mim_trim"), groups)
