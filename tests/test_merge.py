import re
from pathlib import Path

import pytest

from crumbcap.analysis import spice
from crumbcap.analysis.network import number

CASE = Path(__file__).parent / "cases" / "merge_supplies.spice"
VDD = 3.3


def _elements(text):
    """{name: words} of every element line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].isalpha():
            found[words[0]] = words
    return found


def test_supply_pieces_merge():
    """Supply wiring is dropped and counted, and every other element stays with its value and the pieces renamed."""
    original = CASE.read_text()
    text, dropped = spice.merge_supplies(original, source=str(CASE))
    before, after = _elements(original), _elements(text)

    assert dropped == 4
    assert not {"R0", "R1", "R2", "R3"} & set(after)
    assert after["R4"] == ["R4", "a__1", "a", "0.05"]
    assert after["R5"] == ["R5", "a__2", "a__1", "1.3"]

    capacitors = {name: words for name, words in after.items() if name.startswith("C")}
    assert len(capacitors) == len([name for name in before if name.startswith("C")]) == 5
    for name, words in capacitors.items():
        assert number(words[3]) == number(before[name][3]), name
    assert capacitors["C0"][1:3] == ["a__1", "vdd"]
    assert capacitors["C1"][1:3] == ["a__2", "vss"]
    assert capacitors["C2"][1:3] == ["b", "vdd"]
    assert capacitors["C3"][1:3] == ["vdd", "vss"]
    assert capacitors["C4"][1:3] == ["vdd", "vdd"]

    assert after["X0"] == "X0 a__1 b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5".split()
    assert not re.search(r"\b(vdd|vss)__", text)
    subckt = [line for line in original.splitlines() if line.startswith(".subckt")]
    assert subckt == [line for line in text.splitlines() if line.startswith(".subckt")]


@pytest.mark.parametrize("supply, other, stand_in", [("vdd", "vss", "vpwr"), ("vss", "vdd", "vgnd")])
def test_missing_supply_is_named(supply, other, stand_in):
    """A netlist without one supply fails with one line that names it and not the other."""
    with pytest.raises(spice.SpiceError, match=rf"has no net {supply} to merge$") as caught:
        spice.merge_supplies(CASE.read_text().replace(supply, stand_in), source="case")
    assert "\n" not in str(caught.value)
    assert other not in str(caught.value)


def test_garbled_resistor_fails():
    """A resistor line with no value fails with one line."""
    text = CASE.read_text().replace(".ends", "R9 a__2 a\n.ends")
    with pytest.raises(spice.SpiceError, match=r"^case: resistor line with too few fields: R9 a__2 a$"):
        spice.merge_supplies(text, source="case")


def test_merged_cell_runs(tmp_path):
    """The merged cell, a capacitor from vdd to vdd included, reaches an operating point in ngspice (about 1 s)."""
    merged = spice.merged_netlist(CASE, tmp_path)
    deck = "\n".join([
        "merge check: supply-merged cell at one operating point",
        spice.header("tt", 27, VDD),
        spice.SOLVER,
        f".include {merged}",
        "xcell a b vdd vss cell",
        f"v_vdd vdd 0 {VDD}",
        "v_vss vss 0 0",
        f"v_a a 0 {VDD / 2}",
        f"v_b b 0 {VDD}",
        ".control",
        "op",
        'echo "MERGE a2 = $&v(xcell.a__2)"',
        ".endc",
        ".end",
        "",
    ])
    output = spice.run(deck, tmp_path, "merged")
    assert spice.values(output, "MERGE")["a2"] == pytest.approx(VDD / 2, rel=1e-3)
