import re
import statistics
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from crumbcap import cli, tech
from crumbcap.analysis import matching, pelgrom, spice
from crumbcap.checks import centroid
from crumbcap.netlist import spice_text
from crumbcap.prims.draw import Drawing
from crumbcap.prims.fingers import FingerRows
from crumbcap.prims.mirror import Mirror, MirrorParams
from crumbcap.prims.pair import PARTNER, ROLES, TRACKS, MatchedPair, PairParams
from test_layout import KIT, _layout_devices
from test_dac import _subcircuits

ROOT = Path(__file__).resolve().parents[1]
PAIRS = [PairParams(), PairParams(kind="p", w=2.0, l=0.5, fingers=8, pattern="ABBA", name="pair_small")]
MIRRORS = [MirrorParams(), MirrorParams(kind="n", w=3.0, l=1.0, ratio=2, fingers=4, name="mirror_small")]
SAMPLES = 40
SEED = 1007  # signoff's first sample runs with seed 1; this test takes seeds of its own
CHUNK = 10
PELGROM_TOLERANCE = 0.3
SCHEMATIC_OFFSET_UV = 5.0
WIRING_OFFSET_UV = 5.0  # extracted pair against the schematic
WIRING_RATIO_PCT = 0.02  # extracted mirror against the schematic
LI_LENGTH = 2.3  # um of li, about 13.5 squares


def _spec(name):
    specs = tomllib.loads((ROOT / "signoff/prims.toml").read_text())["spec"]
    return next(spec for spec in specs if spec["name"] == name)


def _draw(generator):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, generator.cell(layout)


def _schematic_devices(generator):
    cells = _subcircuits(spice_text(generator.module(), "tests/test_pair_mirror.py"))
    found = Counter()

    def walk(name):
        for _, _, cell, parameters in cells[name][1]:
            if cell in KIT:
                found[(KIT[cell], round(float(parameters["w"]), 3), round(float(parameters["l"]), 3))] += 1
            else:
                walk(cell)

    walk(generator.name)
    return found


# ONE PARAMETER SET
@pytest.mark.parametrize("generator, fingers", [
    (MatchedPair(PAIRS[0]), 2 * 16 + 2 * 2),
    (MatchedPair(PAIRS[1]), 2 * 8 + 2),
    (Mirror(MIRRORS[0]), (4 + 1) * 2 + 2),
    (Mirror(MIRRORS[1]), (2 + 1) * 4 + 2),
], ids=["pair", "pair_small_p", "mirror", "mirror_small_n"])
def test_layout_holds_the_schematic_fingers(generator, fingers):
    """Kind, finger width and length of every gate drawn equal the flattened schematic's devices, from one
    parameter set, dummies included."""
    layout, top = _draw(generator)
    devices = _layout_devices(layout, top)
    assert devices == _schematic_devices(generator)
    p = generator.params
    assert devices == {(p.kind, p.w, p.l): fingers}


def test_pair_ports_and_pattern():
    pair = MatchedPair(PairParams())
    assert _subcircuits(spice_text(pair.module(), "test"))["matchedpair_n"][0] == ["da", "db", "ga", "gb", "s", "vss"]
    assert pair.pattern_lines() == ["DBAABBAABD", "DABBAABBAD"]
    assert MatchedPair(PairParams(fingers=8, pattern="ABBA")).pattern_lines() == ["DABBAABBAD"]


def test_mirror_ports_and_pattern():
    mirror = Mirror(MirrorParams())
    assert _subcircuits(spice_text(mirror.module(), "test"))["mirror_p"][0] == ["ref", "out", "vdd"]
    assert mirror.pattern_lines() == ["DOOROOD"]
    assert Mirror(MirrorParams(ratio=1, fingers=4)).pattern_lines() == ["DORROD"]


@pytest.mark.parametrize("params, message", [
    (PairParams(fingers=15), "odd"),
    (PairParams(fingers=12), "multiple of 8"),
    (PairParams(fingers=6, pattern="ABBA"), "multiple of 4"),
    (PairParams(kind="nokind"), "kind"),
    (PairParams(w=0.41), "least"),
    (PairParams(l=0.45), "least"),
    (PairParams(w=1.003), "grid"),
    (PairParams(pattern="AABB"), "pattern"),
])
def test_pair_bad_parameters(params, message):
    with pytest.raises(ValueError, match=message):
        MatchedPair(params)


@pytest.mark.parametrize("params, message", [
    (MirrorParams(ratio=0), "ratio"),
    (MirrorParams(fingers=3), "even"),
    (MirrorParams(ratio=3, fingers=2), "odd number of output units"),
    (MirrorParams(kind="nokind"), "kind"),
    (MirrorParams(w=0.3), "least"),
])
def test_mirror_bad_parameters(params, message):
    with pytest.raises(ValueError, match=message):
        Mirror(params)


# COMMANDS
def test_prim_commands_write_both_views(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["prim", "pair", "--kind", "n"]) == 0
    out = capsys.readouterr().out
    assert "DBAABBAABD" in out and "offset sigma by Pelgrom: 1.18" in out
    assert cli.main(["prim", "mirror", "--kind", "p", "--ratio", "4", "--out", "views/bias.gds"]) == 0
    assert "DOOROOD" in capsys.readouterr().out
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*.*")) == [
        "build/gds/matchedpair_n.gds", "build/gds/matchedpair_n.spice", "views/bias.gds", "views/bias.spice"]
    assert ".SUBCKT bias" in (tmp_path / "views/bias.spice").read_text()


@pytest.mark.parametrize("argv", [
    ["pair", "--kind", "n", "--fingers", "15"],
    ["pair", "--kind", "nokind"],
    ["pair", "--kind", "n", "--w", "0.3"],
    ["mirror", "--kind", "p", "--ratio", "0"],
    ["mirror", "--kind", "p", "--fingers", "x"],
    ["mirror", "--kind", "p", "--out", "bias.oas"],
])
def test_prim_commands_refuse_bad_input(argv, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["prim", *argv]) == 2
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    assert list(tmp_path.rglob("*")) == []


# CENTROIDS
def test_drawn_cells_pass_the_centroid_check(tmp_path, capsys):
    paths = []
    for generator in [MatchedPair(params) for params in PAIRS] + [Mirror(params) for params in MIRRORS]:
        layout, _ = _draw(generator)
        paths.append(tmp_path / f"{generator.name}.gds")
        layout.write(str(paths[-1]))
    assert centroid.main([str(path) for path in paths]) == 0
    assert "centroid_offset_nm = 0.000" in capsys.readouterr().out


def test_pair_drawn_aabb_fails_the_centroid_check(tmp_path, capsys):
    """The same fingers and wiring with both rows AAAABBBB: the halves' centroids lie four units apart."""
    pair = MatchedPair(PairParams())
    rows = FingerRows("matchedpair_n", "n", 8.0, 0.75, ["AAAABBBB", "AAAABBBB"], ROLES, "s", TRACKS, PARTNER)
    layout = db.Layout()
    layout.dbu = 0.001
    rows.cell(layout, pair.ports())
    layout.write(str(tmp_path / "aabb.gds"))
    assert centroid.main([str(tmp_path / "aabb.gds")]) == 1
    assert re.search(r"centroid_offset_nm = 12040\.000", capsys.readouterr().out)


# BENCHES ON THE SCHEMATIC
def _header(corner="tt", seed=None):
    text = spice.header(corner, 27 if corner == "tt" else (85 if corner == "ss" else 0), 3.3)
    if seed is not None:
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1") + f"\n.option seed={seed}\n"
    return text


def _bench(name, netlist, folder, corner="tt"):
    """One signoff-style run of benches/NAME.sp with the cell's netlist and the post script's figures."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    deck = "\n".join(lines[:1] + [_header(corner), netlist] + lines[1:]) + "\n"
    spice.run(deck, folder, name)
    columns = matching.read(Path(folder) / f"{name}.data", matching.COLUMNS[name])
    if name == "pair":
        return matching.offset(*columns.values()) * 1e6
    return matching.ratio_error(*columns.values()) * 100


def test_schematic_pair_has_no_offset(tmp_path):
    netlist = spice_text(MatchedPair(PairParams()).module(), "test")
    assert abs(_bench("pair", netlist, tmp_path)) < SCHEMATIC_OFFSET_UV


def _copies(netlist, body, control, folder):
    """SAMPLES copies of a cell, each its own mismatch draw, in runs of CHUNK copies (ngspice's set-up time grows
    faster than the device count); the control block's output of every run, in order."""
    outputs = []
    for start in range(0, SAMPLES, CHUNK):
        copies = range(start, min(start + CHUNK, SAMPLES))
        deck = "\n".join(["copies", _header(seed=SEED + start), netlist, "vdd vdd 0 3.3"] +
                         [body.format(k=k) for k in copies] + [control(copies)]) + "\n"
        outputs.append(spice.run(deck, folder, f"copies{start}"))
    return outputs


def test_pair_sigma_against_pelgrom(tmp_path):
    """40 pairs of the schematic in four runs, each pair its own mismatch draw: the sigma of their offsets against
    sqrt(2) A_VT / sqrt(F W L) with A_VT read from the kit."""
    params = PairParams()
    netlist = spice_text(MatchedPair(params).module(), "test")
    body = ("vda{k} da{k} 0 1.65\nvdb{k} db{k} 0 1.65\nitail{k} s{k} 0 20u\n"
            "xdut{k} da{k} db{k} ga gb s{k} 0 matchedpair_n")
    def control(copies):
        currents = "\n".join(f"let a{k} = -i(vda{k})\nlet b{k} = -i(vdb{k})" for k in copies)
        vectors = " ".join(f"a{k} b{k}" for k in copies)
        return (f"vga ga 0 1.65\nvdiff gb ga 0\n.control\ndc vdiff -10m 10m 250u\n{currents}\nset wr_singlescale\n"
                f"option numdgt=15\nwrdata copies{copies[0]}.data {vectors}\n.endc\n.end")

    _copies(netlist, body, control, tmp_path)
    offsets = []
    for start in range(0, SAMPLES, CHUNK):
        data = np.loadtxt(tmp_path / f"copies{start}.data")
        count = (data.shape[1] - 1) // 2
        offsets += [matching.offset(data[:, 0], data[:, 1 + 2 * k], data[:, 2 + 2 * k]) * 1e3 for k in range(count)]
    assert len(offsets) == SAMPLES
    sigma = statistics.stdev(offsets)
    estimate = pelgrom.pair_sigma_mv(params.kind, params.w, params.l, params.fingers)
    print(f"pair offset sigma {sigma:.3f} mV, Pelgrom {estimate:.3f} mV")
    assert sigma == pytest.approx(estimate, rel=PELGROM_TOLERANCE), f"{sigma:.3f} mV against {estimate:.3f} mV"
    assert sigma < _spec("pair_offset_sigma")["max"]


def _gm_over_id(kind, w, l, current, folder):
    """gm/Id of one finger carrying CURRENT as a diode, from the kit's model at tt."""
    model = f"sky130_fd_pr__{pelgrom.MODELS[kind]}"
    deck = (f"gm\n{_header()}\nvdd vdd 0 3.3\nxd g g vdd vdd {model} w={w} l={l}\nisink g 0 {current}\n"
            f".control\nop\nlet gm = @m.xd.m{model}[gm]\necho \"finger gm = $&gm\"\n.endc\n.end\n")
    return spice.values(spice.run(deck, folder, "gm"), "finger ")["gm"] / current


def test_mirror_sigma_against_pelgrom(tmp_path):
    params = MirrorParams()
    netlist = spice_text(Mirror(params).module(), "test")
    body = ("vref{k} ref{k} sink{k} 0\nisink{k} sink{k} 0 10u\nvout{k} out{k} hold{k} 0\n"
            "ehold{k} hold{k} 0 ref{k} 0 1\nxdut{k} ref{k} out{k} vdd mirror_p")
    def control(copies):
        lines = "\n".join(f"let e{k} = (i(vout{k}) / (4 * i(vref{k})) - 1) * 100\necho \"sample e{k} = $&e{k}\""
                          for k in copies)
        return f".control\nop\n{lines}\n.endc\n.end"

    errors = [value for output in _copies(netlist, body, control, tmp_path)
              for value in spice.values(output, "sample ").values()]
    assert len(errors) == SAMPLES
    sigma = statistics.stdev(errors)
    gm_over_id = _gm_over_id(params.kind, params.w, params.l, 10e-6 / params.fingers, tmp_path / "gm")
    estimate = pelgrom.mirror_sigma_pct(params.kind, params.w, params.l, params.fingers, params.ratio, gm_over_id)
    print(f"mirror ratio sigma {sigma:.3f} %, Pelgrom {estimate:.3f} % at gm/Id {gm_over_id:.2f} /V")
    assert sigma == pytest.approx(estimate, rel=PELGROM_TOLERANCE), f"{sigma:.3f} % against {estimate:.3f} %"
    assert sigma < _spec("mirror_ratio_sigma")["max"]


# EXTRACTED AGAINST SCHEMATIC
EXTRACT_CONFIG = """\
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.3
temp = 0
res = "low"
cap = "low"

[[cell]]
name = "{name}"
layout = "{gds}"
schematic = "{schematic}"
parasitics = "rc"
"""


def _extract(generator, folder, layout=None):
    """signoff's RC extraction of the cell as drawn, or of LAYOUT in its place, in a folder of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if layout is None:
        layout, _ = _draw(generator)
    gds, schematic = folder / f"{generator.name}.gds", folder / f"{generator.name}.spice"
    layout.write(str(gds))
    schematic.write_text(spice_text(generator.module(), "test"))
    config = folder / "extract.toml"
    config.write_text(EXTRACT_CONFIG.format(name=generator.name, gds=gds, schematic=schematic))
    run = subprocess.run(["signoff", "extract", str(config), generator.name], cwd=folder, capture_output=True,
                         text=True, timeout=600)
    result = folder / "build/extracted" / f"{generator.name}.spice"
    assert run.returncode == 0 and result.is_file(), (run.stdout + run.stderr)[-2000:]
    return result.read_text()


@pytest.fixture(scope="module")
def extracted_pair(tmp_path_factory):
    return _extract(MatchedPair(PairParams()), tmp_path_factory.mktemp("pair"))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_extracted_pair_offset_against_schematic(corner, extracted_pair, tmp_path):
    schematic = _bench("pair", spice_text(MatchedPair(PairParams()).module(), "test"), tmp_path / "s", corner)
    wired = _bench("pair", extracted_pair, tmp_path / "x", corner)
    assert abs(schematic) < SCHEMATIC_OFFSET_UV
    assert abs(wired - schematic) < WIRING_OFFSET_UV
    assert abs(wired) <= _spec("pair_offset")["max"]


@pytest.fixture(scope="module")
def extracted_mirror(tmp_path_factory):
    return _extract(Mirror(MirrorParams()), tmp_path_factory.mktemp("mirror"))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_extracted_mirror_ratio_against_schematic(corner, extracted_mirror, tmp_path):
    mirror = Mirror(MirrorParams())
    wired = _bench("mirror", extracted_mirror, tmp_path / "x", corner)
    schematic = _bench("mirror", spice_text(mirror.module(), "test"), tmp_path / "s", corner)
    assert abs(wired - schematic) < WIRING_RATIO_PCT
    assert abs(wired) <= _spec("mirror_ratio")["max"]


def _longer_source(pair):
    """A copy of the drawn pair in which every unit of half A reaches the source bar through an li line over one of
    its gates, about 190 ohm a unit and 24 ohm for the eight in parallel, in place of its via1 row. The product
    has no such option: the copy is edited here."""
    layout, top = _draw(pair)
    core = layout.cell(pair.core.name)
    via1 = layout.layer(*tech.LAYERS["via1"])
    drawing = Drawing(layout, "longer_source_edit")
    for letter, row, trans, mos in pair.core.placed:
        if letter != "A":
            continue
        strap = _moved(trans, mos.pins["s"][0])
        cut = db.Box(*(round(value / layout.dbu) for value in strap))
        for shape in list(core.shapes(via1).each_overlapping(cut)):
            core.shapes(via1).erase(shape)

        # li over the first gate, from the strap to an island under the bar
        gate = _moved(trans, mos.fingers[0])
        x = round((gate[0] + gate[2]) / 2, 3)
        strap_y = (strap[1] + strap[3]) / 2
        island_y = strap_y + (LI_LENGTH if gate[1] > strap_y else -LI_LENGTH)
        half = tech.LICON.size / 2
        drawing.box("li", x - half, min(strap_y, island_y) - half, x + half, max(strap_y, island_y) + half)
        for y in (strap_y, island_y):
            drawing.box("mcon", x - half, y - half, x + half, y + half)
        drawing.box("met1", x - 0.16, island_y - 0.145, x + 0.16, island_y + 0.145)
        drawing.via("via1", x, island_y)
    core.insert(db.CellInstArray(drawing.cell.cell_index(), db.Trans()))
    return layout


def _moved(trans, box):
    moved = trans * db.DBox(*box)
    return (moved.left, moved.bottom, moved.right, moved.top)


def test_longer_source_on_one_half_reads_a_larger_offset(extracted_pair, tmp_path):
    """About 24 ohm of li more in half A's source, with its two contacts a unit, lowers A's gate drive at 10 uA, so
    gate B must sit lower to balance: the copy read -314 uV against -0.012 uV as drawn at tt."""
    pair = MatchedPair(PairParams())
    drawn = _bench("pair", extracted_pair, tmp_path / "drawn")
    longer = _bench("pair", _extract(pair, tmp_path / "extract", _longer_source(pair)), tmp_path / "longer")
    assert longer < -100
    assert abs(longer) > abs(drawn) + 100
