import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from crumbcap import cli
from crumbcap.analysis import linearity, mc, spice, weights
from crumbcap.dac import bridge
from crumbcap.dac.array import BRIDGE_SIDE_UM
from crumbcap.dac.dac import Dac3Level, Dac3LevelParams
from crumbcap.dac.sizing import TRIM_SIDE_UM, UNIT_SIDE_UM, read_mim_corner
from crumbcap.netlist import spice_text

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "cells" / "dac.spice"
BITS, TRIM_BITS, SUB_BITS, CODE = 9, 3, 4, 3
TEMP, VDD = 27.0, 3.3

# The bridge is a whole unit here, so the small DAC's best code lies inside the trim range (4 at tt) rather than
# at its end, as it would with the drawn DAC's 7.35 um.
SMALL = Dac3LevelParams(main_bits=3, sub_bits=2, trim_bits=3, bridge_um=UNIT_SIDE_UM)
SMALL_BITS = SMALL.main_bits + SMALL.sub_bits


def _figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# HAND MODEL
def _mims(netlist, cell):
    """(top, bottom, fF) of every MIM of one subckt, at the kit's nominal density and growth."""
    nominal = read_mim_corner("nom")
    found, inside = [], False
    for line in spice.joined_lines(Path(netlist).read_text()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            size = {key: float(value.strip("'")) for key, value in (word.split("=") for word in words[4:])}
            assert size["w"] == size["l"], line
            found.append((words[1], words[2], nominal.capacitance_ff(size["w"])))
    return found


def _network(netlist=SCHEMATIC):
    """Each group's capacitance on one side: m<n> and s<n>, the bridge, and t<n> for the trim nodes."""
    groups = {}
    for top, bottom, value in _mims(netlist, "dac_array"):
        name = "bridge" if (top, bottom) == ("x", "y") else bottom
        if top in ("x", "y"):
            groups[name] = groups.get(name, 0.0) + value
    for top, node, value in _mims(netlist, "dac_trimcaps"):
        assert top == "x"
        groups[node] = groups.get(node, 0.0) + value
    return groups


def _solve(groups, code):
    """X and Y capacitances at a trim code: every trim node is on X, and those of the code's set bits join Y."""
    main = sum(value for name, value in groups.items() if name.startswith("m"))
    sub = sum(value for name, value in groups.items() if name.startswith("s"))
    trims = [groups[f"t{2**bit}"] for bit in range(TRIM_BITS)]
    joined = groups["bridge"] + sum(value for bit, value in enumerate(trims) if code >> bit & 1)
    matrix = np.array([[main + groups["bridge"] + sum(trims), -joined], [-joined, sub + joined]])
    return matrix[1, 1], -matrix[0, 1], np.linalg.det(matrix)


def _hand_weights(groups, code):
    """Weight of bit k (bit 0 first) from the node equations of X and Y."""
    c_yy, c_xy, det = _solve(groups, code)
    result = []
    for bit in range(BITS):
        if bit >= SUB_BITS:
            result.append(groups[f"m{2 ** (bit - SUB_BITS)}"] * c_yy / det)
        else:
            result.append(groups[f"s{2**bit}"] * c_xy / det)
    return result


def _hand_error(groups, code):
    total = _hand_weights(groups, code)
    unit = sum(total) / (2**BITS - 1)
    return (total[SUB_BITS] - sum(total[:SUB_BITS])) / unit - 1


# SCHEMATIC AT TT
def _reversed_trim_bus(text):
    """The schematic with trim bits 0 and 2 exchanged at the trim switches of both sides."""
    exchange = {"trim_0": "trim_2", "trim_2": "trim_0"}
    lines = text.splitlines()
    for index, line in enumerate(lines[:-1]):
        if re.fullmatch(r"xtrimsw[pn]_[02]", line.strip()):
            words = lines[index + 1].split()
            words[1] = exchange[words[1]]
            lines[index + 1] = " ".join(words)
    return "\n".join(lines) + "\n"


def _command(folder, name, *argv, cwd=ROOT):
    """Figures of one run of the weights command, in its own run folder."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "crumbcap.analysis.weights", "--folder", str(folder / name), *argv],
                            cwd=cwd, capture_output=True, text=True, env=dict(environment, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, f"{name}: {result.stderr}"
    return _figures(result.stdout)


def _samples(folder):
    """Seed 1 twice through the command, the first of which reads the schematic's tt network into a cache in the
    test's folder, and the network read back from that cache here. The command runs in that folder and finds the
    cache there, not in the project's build/. Reading it here fails if the command pickled its classes as
    __main__'s."""
    first = _command(folder, "sample", "--netlist", str(SCHEMATIC), "--seed", "1", cwd=folder)
    again = _command(folder, "again", "--netlist", str(SCHEMATIC), "--seed", "1", cwd=folder)
    net = weights.cached_network(spice.header("tt", TEMP, VDD), SCHEMATIC, "dac", folder / "nominal", VDD, CODE,
                                 cache=folder / weights.CACHE)
    assert not (folder / "nominal").exists(), "the network was read again, not taken from the command's cache"
    return net, first, again


def _small_network(folder, netlist, header):
    measured, _, details, _ = weights.network_weights(header, netlist, "dac", folder / "network", VDD, CODE,
                                                      SMALL.sub_bits)
    return measured, weights.read_transfers(folder / "network" / weights.TRANSFERS), details["sub_bits"]


def _small_ac(folder, netlist, header):
    measured = weights.measure(header, netlist, "dac", folder / "ac", VDD, CODE, SMALL.sub_bits)
    output = (folder / "ac" / "weights.out").read_text()
    return measured, weights.ac_transfers(output, SMALL_BITS, SMALL.trim_bits, CODE, SMALL.sub_bits)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every ngspice run of this file at tt, 27 C, 3.3 V, two at a time. On the committed schematic: the walk and
    device run of its network into a cache, solved here, then a mismatch sample (seed 1) through the command twice
    from that cache, and the command's network solve of a copy with the trim bus reversed. On a small DAC
    generated here: the network solve and the AC transfer of the same states."""
    folder = tmp_path_factory.mktemp("weights")
    copy = folder / "reversed.spice"
    copy.write_text(_reversed_trim_bus(SCHEMATIC.read_text()))
    small = folder / "small"
    small.mkdir()
    netlist, header = small / "dac.spice", small / "header.spice"
    netlist.write_text(spice_text(Dac3Level(SMALL).module(), "tests/test_weights.py"))
    header.write_text(spice.header("tt", TEMP, VDD))

    # full DAC first, the small runs as cores free up
    with ThreadPoolExecutor(max_workers=2) as pool:
        samples = pool.submit(_samples, folder)
        reversed_ = pool.submit(_command, folder, "reversed", "--netlist", str(copy))
        network = pool.submit(_small_network, small, netlist, header)
        ac = pool.submit(_small_ac, small, netlist, header)
    net, sample, again = samples.result()

    nominal, _, details = weights.solve_network(net, CODE)
    schematic = {
        "network": _figures("\n".join(weights.network_report(nominal, details))),
        "weights": nominal,
        "reversed": reversed_.result(),
        "sample": sample,
        "again": again,
        "cached": sorted(path.name for path in (folder / weights.CACHE).glob("*.pickle")),
        "folder": folder,
        "sub_bits": details["sub_bits"],
    }
    schematic.update(schematic["network"])
    (small_network, small_transfers, small_sub_bits), (small_ac, ac_transfers) = network.result(), ac.result()
    return {"schematic": schematic,
            "small": {"network": small_network, "ac": small_ac, "sub_bits": small_sub_bits,
                      "transfers": {"network": small_transfers, "ac": ac_transfers}}}


@pytest.fixture(scope="module")
def schematic(runs):
    return runs["schematic"]


@pytest.fixture(scope="module")
def small(runs):
    return runs["small"]


def test_network_solve_agrees_with_the_ac_transfer(small):
    """On the small DAC, every transfer of the AC run (five bits at code 3, the sub array against the main 1 Cu at
    the other seven codes) agrees with the network solve of the same states within 2e-5 of the total."""
    total = sum(small["ac"].p[CODE])
    ok, difference, key = weights.agrees(small["transfers"]["network"], small["transfers"]["ac"], total)
    assert ok, (difference, key)


def test_network_solve_picks_the_code_of_the_ac_transfer(small):
    """On the small DAC, both methods give the same best code and step errors within 0.02 LSB of the drawn DAC at
    every code. The limit is the same share of the total as on the drawn DAC, 0.0012 of the small DAC's LSB."""
    limit = 0.02 * (2**SMALL_BITS - 1) / (2**BITS - 1)
    network, ac = weights.step_errors(small["network"]), weights.step_errors(small["ac"])
    assert len(network) == len(ac) == 2**SMALL.trim_bits
    assert weights.best_code(network) == weights.best_code(ac)
    for code in range(2**SMALL.trim_bits):
        assert network[code] == pytest.approx(ac[code], abs=limit), code


def test_sample_redraws_the_mims_around_the_nominal_network(schematic):
    """A sample (seed 1) moves every weight by less than 0.3 % and by more than nothing, the same seed gives the
    same figures from the one cached network, and its best code lies within one of the nominal's."""
    nominal, sample = schematic["network"], schematic["sample"]
    assert sample["seed"] == 1 and schematic["again"] == sample
    assert len(schematic["cached"]) == 1
    for bit in range(BITS):
        for side in ("p", "n"):
            name = f"w_{side}_{bit}"
            assert sample[name] != nominal[name] and sample[name] == pytest.approx(nominal[name], rel=3e-3), name
    assert abs(sample["trim_code"] - nominal["trim_code"]) <= 1


def test_walk_finds_the_four_unit_trim_node_on_a_reversed_bus(schematic):
    """With trim bits 0 and 2 exchanged at the switches, code 1 joins the 4 Ct node to Y on both sides, and the
    step error at code 1 moves by about three trim steps from the drawn DAC's."""
    ct = read_mim_corner("nom").capacitance_ff(TRIM_SIDE_UM)
    for side in ("p", "n"):
        drawn = schematic["network"][f"x_y_{side}_c1_ff"] - schematic["network"][f"x_y_{side}_c0_ff"]
        reversed_ = schematic["reversed"][f"x_y_{side}_c1_ff"] - schematic["reversed"][f"x_y_{side}_c0_ff"]
        assert drawn == pytest.approx(ct, rel=1e-3), side
        assert reversed_ == pytest.approx(4 * ct, rel=1e-3), side
    moved = schematic["network"]["subfs_err_c1_lsb"] - schematic["reversed"]["subfs_err_c1_lsb"]
    assert moved == pytest.approx(3 * schematic["network"]["trim_step_lsb"], rel=0.1)
    assert schematic["reversed"]["subfs_err_c7_lsb"] == pytest.approx(schematic["network"]["subfs_err_c7_lsb"],
                                                                      abs=1e-3)


def test_network_reads_the_sub_split_from_the_netlist(schematic, small):
    """The bits whose plates share a MIM with Y: four on the drawn DAC, two on the small one."""
    assert schematic["sub_bits"] == 4 and small["sub_bits"] == SMALL.sub_bits


def _doc_best_code():
    """The best code at tt that doc/bridge_study.md gives for the schematic's weights."""
    text = (ROOT / "doc" / "bridge_study.md").read_text().split("## Schematic weights", 1)[1]
    match = re.search(r"^\| \| tt, 27 degC, 3\.3 V \|.*?^\| best code \| (\d) \|", text, re.M | re.S)
    assert match, "doc/bridge_study.md has no best code row under its schematic weights"
    return int(match.group(1))


def test_trim_on_the_schematic_picks_the_bridge_study_code(schematic, monkeypatch, capsys):
    """python -m crumbcap trim cells/dac.spice at tt, from the fixture's cached network, picks the code that the
    bridge study reports for the schematic, prints every figure at it and writes its plot."""
    monkeypatch.chdir(schematic["folder"])
    assert cli.main(["trim", str(SCHEMATIC), "--plot"]) == 0
    output = capsys.readouterr().out
    figures = _figures(output)
    assert figures["trim_code"] == _doc_best_code() == 4
    assert figures["dnl_pass"] == 1 and figures["trim_monotonic"] == 1
    assert figures["subfs_err_lsb"] == pytest.approx(schematic["subfs_err_c4_lsb"], abs=0.01)
    assert figures["dnl_untrimmed_lsb"] > 1
    assert re.search(r"^  untrimmed  code 0: DNL \d\.\d{4} LSB, INL \d\.\d{4} LSB", output, re.M)
    assert re.search(r"^  trimmed    code 4: DNL 0\.\d{4} LSB", output, re.M)
    plot = schematic["folder"] / "build" / "trim" / "dac_tt_27C_3.3V.png"
    assert f"plot: {plot.relative_to(schematic['folder'])}" in output
    assert plot.read_bytes()[:4] == b"\x89PNG"


def test_mc_runs_samples_on_the_cached_network(schematic, monkeypatch, capsys):
    """make mc's command on the schematic with three samples from the fixture's cached network, two workers: each
    sample's figures equal the loop on the same draw in this process, and the summary counts them."""
    monkeypatch.chdir(schematic["folder"])
    assert mc.main(["--samples", "3", "--netlist", str(SCHEMATIC), "--jobs", "2"]) == 0
    summary = (schematic["folder"] / mc.SUMMARY).read_text()
    assert summary.startswith("Written by python -m crumbcap.analysis.mc")
    assert "| samples | 3, seeds 100001 to 100003 |" in summary
    assert re.search(r"^\| yield, dnl_lsb at most 0\.5 LSB \| 3 of 3 \(100\.0 %\) \|", summary, re.M)
    counts = re.findall(r"^\| (\d) \| (\d+) \|", summary, re.M)
    assert len(counts) == 8 and sum(int(count) for _, count in counts) == 3
    rows = (schematic["folder"] / mc.SUMMARY).with_name("samples.csv").read_text().splitlines()
    assert rows[0].split(",") == ["seed", *linearity.FIGURES] and len(rows) == 4
    net = weights.cached_network(spice.header("tt", TEMP, VDD), SCHEMATIC, "dac", schematic["folder"] / "again",
                                 VDD, CODE, cache=schematic["folder"] / weights.CACHE)
    drawn, _, details = weights.drawn_weights(net, 100002, CODE)
    expected = linearity.measure(drawn, details["sub_bits"]).figures()
    seed, *values = rows[2].split(",")
    assert int(seed) == 100002
    for name, value in zip(linearity.FIGURES, values):
        assert float(value) == pytest.approx(expected[name], rel=1e-5, abs=1e-9), name


@pytest.mark.xfail(reason="the X hold lowers every weight by about 0.66 % and the Y load the sub bits by more; "
                          "listed in signoff/pending as crumbcap:case:weights_hand_model")
def test_schematic_weights_match_the_capacitors(schematic):
    """Every bit's weight on both sides is within 0.5 % of the node equations on the netlist's MIMs."""
    expected = _hand_weights(_network(), CODE)
    assert expected[BITS - 1] == pytest.approx(0.4994, abs=1e-3)
    for bit in range(BITS):
        for side in ("p", "n"):
            assert schematic[f"w_{side}_{bit}"] == pytest.approx(expected[bit], rel=5e-3), (side, bit)


def test_schematic_weight_ratios_match_the_capacitors(schematic):
    """Every bit's weight on both sides, over the largest bit of its own band, is within 0.5 % of the node
    equations on the netlist's MIMs, and the MSB itself lies within 1 % below them."""
    expected = _hand_weights(_network(), CODE)
    for side in ("p", "n"):
        for bit in range(BITS):
            top = BITS - 1 if bit >= SUB_BITS else SUB_BITS - 1
            measured = schematic[f"w_{side}_{bit}"] / schematic[f"w_{side}_{top}"]
            assert measured == pytest.approx(expected[bit] / expected[top], rel=5e-3), (side, bit)

        # The MSB reads 0.4963 against 0.4996 from the MIMs alone. The 0.66 % is about 25 fF on X, as much as the
        # Y hold's 32 um gate adds to Y, and the X hold is the same gate on X. A load on X scales every weight alike.
        msb = schematic[f"w_{side}_{BITS - 1}"]
        assert msb < expected[BITS - 1] and msb == pytest.approx(expected[BITS - 1], rel=1e-2), side


# The switches on Y (the two Y reset gates and each trim switch that is on) add junction and overlap capacitance
# that the MIM-only model leaves out. It reads about 29 fF at code 0 and 33 fF at code 3, which moves the step
# error by 0.21 and 0.26 LSB at tt.
@pytest.mark.parametrize("code", [
    pytest.param(0, marks=pytest.mark.xfail(reason="about 29 fF of switch load on Y at code 0 moves e by 0.21 LSB")),
    pytest.param(3, marks=pytest.mark.xfail(reason="about 33 fF of switch load on Y at code 3 moves e by 0.26 LSB")),
])
def test_schematic_step_error_matches_the_capacitors(schematic, code):
    """The step error at one trim code is within 0.05 LSB of the node equations."""
    assert schematic[f"subfs_err_c{code}_lsb"] == pytest.approx(_hand_error(_network(), code), abs=0.05)


def test_schematic_step_error_matches_the_node_equations_with_the_switch_load(schematic):
    """The switches' load on Y, fitted from the ratio of the least sub and main bits at codes 0, 1, 2 and 4, makes
    the node equations give the schematic's step error at all eight codes within 0.01 LSB."""
    corner = read_mim_corner("nom")
    sides = (UNIT_SIDE_UM, BRIDGE_SIDE_UM, TRIM_SIDE_UM)
    base, nodes = bridge.switch_load(schematic["weights"], corner, *sides)
    estimates = bridge.Estimates(cpy_array=0.0, cpy_route=0.0, cpy_switches=base, cxy=0.0, cpx=0.0, trim_coupling=(),
                                 trim_ground=nodes)
    model = bridge.step_errors(bridge.network(corner, *sides, estimates=estimates))
    for code, error in enumerate(model):
        assert schematic[f"subfs_err_c{code}_lsb"] == pytest.approx(error, abs=0.01), code

    # Most of the base is the Y hold's 32 um gate. The 2 um reset and the trim switches alone gave 3.85 fF.
    assert 27.0 < base < 31.5 and all(1.5 < node < 3.0 for node in nodes)


@pytest.mark.xfail(reason="the switch load on Y moves the best code from 3 (MIMs alone) to 4; listed in "
                          "signoff/pending as crumbcap:case:weights_hand_model")
def test_schematic_best_code_matches_the_capacitors(schematic):
    """The best code is the one the node equations give, and its error is the one reported."""
    groups = _network()
    errors = {code: _hand_error(groups, code) for code in range(2**TRIM_BITS)}
    assert schematic["trim_code"] == min(errors, key=lambda code: (abs(errors[code]), code))
    assert schematic["subfs_err_lsb"] == schematic[f"subfs_err_c{int(schematic['trim_code'])}_lsb"]


def test_schematic_best_code_is_the_least_of_its_own_errors(schematic):
    """The reported trim code has the least |step error| of the eight the run reports, the lower code on a tie,
    and its reported error is the one at that code."""
    errors = {code: schematic[f"subfs_err_c{code}_lsb"] for code in range(2**TRIM_BITS)}
    best = min(errors, key=lambda code: (abs(errors[code]), code))
    assert schematic["trim_code"] == best
    assert schematic["subfs_err_lsb"] == errors[best]


# SYNTHETIC WEIGHTS
def _weights(sub_scale=1.0):
    """Binary weights of 1/511 per LSB at every trim code, the sub array scaled by sub_scale."""
    side = tuple((sub_scale if bit < SUB_BITS else 1.0) * 2**bit / 511 for bit in range(BITS))
    return weights.Weights(p=(side,) * 8, n=(side,) * 8, code=CODE, sub_bits=SUB_BITS)


def test_ideal_weights_have_no_step_error():
    """Binary weights give a step error of 0 at every code and a gain of 1."""
    errors = weights.step_errors(_weights())
    assert errors == pytest.approx({code: 0.0 for code in range(8)}, abs=1e-12)
    assert weights.lsb(_weights(), CODE) * 511 == pytest.approx(1.0)


def test_heavy_sub_array_reads_negative():
    """A sub array 1 % heavy makes the step 0.15 LSB short."""
    errors = weights.step_errors(_weights(1.01))
    for error in errors.values():
        assert error == pytest.approx(-0.15, abs=5e-4)  # 0.85 * 511 / 511.15 - 1


@pytest.mark.parametrize("errors, best", [
    ({2: 0.0499, 3: -0.0501}, 2),
    ({2: -0.0501, 3: 0.0499}, 3),
    ({3: -0.0501, 2: 0.0499}, 2),
    ({2: 0.1, 3: -0.1}, 2),
    ({5: -0.1, 1: 0.1}, 1),
])
def test_best_code_takes_the_least_error_and_the_lower_code_on_a_tie(errors, best):
    """The least |e| wins in either order and sign, and a tie goes to the lower code."""
    assert weights.best_code(errors) == best


def test_trim_step_is_the_mean_slope():
    """The trim step is e(0) - e(last) over the number of steps."""
    assert weights.trim_step({code: 0.75 - 0.3 * code for code in range(8)}) == pytest.approx(0.3)


def _output(transfers, drop=None, replace=None):
    """ngspice output as weights.deck() echoes it, from a transfer per (state, reference, top)."""
    lines = ["No. of Data Rows : 1"]
    for label, _, _ in weights.states(BITS, TRIM_BITS, CODE, SUB_BITS):
        for reference in weights.REFERENCES:
            for top in weights.TOPS:
                for part, value in zip(("re", "im"), (transfers(label, reference, top), 0.0)):
                    name = f"{label}_{reference}_{top}_{part}"
                    if name == drop:
                        continue
                    text = (replace or {}).get(name, f"{value:.6g}")
                    lines.append(f"{weights.PREFIX} {name} = {text}")
    return "\n".join(lines) + "\n"


def _network_transfers(groups):
    """Transfers of every state of the run through the node equations, both sides alike."""
    def transfer(label, reference, top):
        if label.startswith("bit"):
            bit = int(label[3:])
            own = (reference, top) in (("vrefp", "xp"), ("vrefn", "xn"))
            return _hand_weights(groups, CODE)[bit] if own else 0.0
        code = int(label[4:])
        hand = _hand_weights(groups, code)
        sub = (reference, top) in (("vrefp", "xp"), ("vrefn", "xn"))
        return sum(hand[:SUB_BITS]) if sub else hand[SUB_BITS]
    return transfer


def test_scaling_from_one_code_reproduces_the_network():
    """Weights scaled from the measured code match the node equations at every other code."""
    groups = _network()
    result = weights.parse(_output(_network_transfers(groups)), BITS, TRIM_BITS, CODE, SUB_BITS)
    for code in range(2**TRIM_BITS):
        expected = _hand_weights(groups, code)
        assert result.p[code] == pytest.approx(expected, rel=1e-5), code
        assert result.n[code] == pytest.approx(expected, rel=1e-5), code
        assert weights.step_errors(result)[code] == pytest.approx(_hand_error(groups, code), abs=1e-3)


# FAILURES
def _main(monkeypatch, capsys, argv):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    status = weights.main([str(word) for word in argv])
    captured = capsys.readouterr()
    return status, captured


def test_missing_netlist_fails(monkeypatch, capsys, tmp_path):
    """A netlist that does not exist exits 1 and prints no figure."""
    status, captured = _main(monkeypatch, capsys, ["--netlist", tmp_path / "none.spice", "--folder", tmp_path])
    assert status == 1 and not captured.out
    assert "not found" in captured.err


def test_netlist_without_trim_ports_fails(monkeypatch, capsys, tmp_path):
    """A DAC cell without trim ports exits 1 and names them."""
    status, captured = _main(monkeypatch, capsys, ["--netlist", CASES / "dac_no_trim.spice", "--folder", tmp_path])
    assert status == 1 and not captured.out
    assert "no port trim_*" in captured.err


def test_missing_data_port_is_named():
    """A DAC cell that lacks d_3 and vcm fails with both names."""
    ports = spice.subckt_ports(SCHEMATIC, "dac")
    with pytest.raises(spice.SpiceError, match="no port vcm, d_3"):
        weights.controls([port for port in ports if port not in ("d_3", "vcm")], "dac")


def test_missing_cell_fails(monkeypatch, capsys, tmp_path):
    """A netlist without the named .subckt exits 1."""
    status, captured = _main(monkeypatch, capsys, ["--netlist", SCHEMATIC, "--cell", "nodac", "--folder", tmp_path])
    assert status == 1 and not captured.out
    assert "no .subckt nodac" in captured.err


@pytest.mark.parametrize("argv", [["--code", "8"], ["--code", "-1"], ["--vdd", "0"], ["--corner", "sf"]])
def test_bad_argument_exits_2(monkeypatch, capsys, tmp_path, argv):
    """A code outside the trim range, a non-positive VDD or an unknown corner exits 2."""
    status, captured = _main(monkeypatch, capsys, [*argv, "--netlist", SCHEMATIC, "--folder", tmp_path])
    assert status == 2 and not captured.out


def test_half_signoff_environment_exits_2(monkeypatch, capsys, tmp_path):
    """SIGNOFF_NETLIST without SIGNOFF_HEADER is refused rather than measuring the schematic."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(SCHEMATIC))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert weights.main(["--folder", str(tmp_path)]) == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def _ideal(label, reference, top):
    return 0.01 if (reference, top) in (("vrefp", "xp"), ("vrefn", "xn")) or label.startswith("code") else 0.0


@pytest.mark.parametrize("replace, message", [
    ({"bit3_vrefp_xp_re": "nan"}, "bit3_vrefp_xp_re is nan"),
    ({"bit3_vrefp_xp_re": "0.01x"}, "not a number"),
    ({"bit3_vrefp_xp_re": ""}, "unparsed"),
    ({"code5_vrefn_xp_re": "-0.01"}, "vrefn onto xp in state code5 reads -0.01"),
    ({"bit0_vrefn_xn_re": "0"}, "vrefn onto xn in state bit0 reads 0"),
    ({"bit8_vrefp_xp_im": "0.000301"}, "imaginary part"),
])
def test_garbled_output_fails(replace, message):
    """A NaN, an unparsable, non-positive or complex transfer fails with its name."""
    output = _output(_ideal, replace=replace)
    with pytest.raises(spice.SpiceError, match=message):
        weights.parse(output, BITS, TRIM_BITS, CODE, SUB_BITS)


def test_imaginary_part_at_the_limit_passes():
    """An imaginary part of exactly 3 % is accepted."""
    output = _output(_ideal, replace={"bit8_vrefp_xp_im": "0.0003"})
    assert weights.parse(output, BITS, TRIM_BITS, CODE, SUB_BITS).p[CODE][8] == pytest.approx(0.01)


@pytest.mark.parametrize("drop", ["bit5_vrefn_xn_re", "code7_vrefp_xn_im"])
def test_missing_figure_fails(drop):
    """A transfer that ngspice did not print fails with its name."""
    with pytest.raises(spice.SpiceError, match=f"printed no {drop}"):
        weights.parse(_output(_ideal, drop=drop), BITS, TRIM_BITS, CODE, SUB_BITS)


def test_missing_signoff_header_fails(monkeypatch, capsys, tmp_path):
    """A signoff environment whose header does not exist exits 1."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(SCHEMATIC))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert weights.main([]) == 1
    assert "none.spice not found" in capsys.readouterr().err


@pytest.mark.parametrize("trim_bits, code", [(3, 3), (2, 3), (1, 1)])
def test_bits_are_switched_alone_at_a_code_the_trim_has(trim_bits, code):
    assert weights.alone_code(trim_bits) == code
