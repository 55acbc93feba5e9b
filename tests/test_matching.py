import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from crumbcap.analysis import matching, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SUFFIX = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
SLOPE_VOLTAGE = 0.068  # 2 n kT/q of a pair in moderate inversion, for the synthetic sweeps


def _spec(name):
    specs = tomllib.loads((ROOT / "signoff/prims.toml").read_text())["spec"]
    return next(spec for spec in specs if spec["name"] == name)


def _number(word):
    return float(word[:-1]) * SUFFIX[word[-1]] if word[-1] in SUFFIX else float(word)


def _sweep():
    """Start, stop and step of the pair bench's sweep of vdiff."""
    match = re.search(r"^dc vdiff (\S+) (\S+) (\S+)$", (ROOT / "benches/pair.sp").read_text(), re.M)
    return tuple(_number(word) for word in match.groups())


def _deck(bench, cell):
    """The bench with the typical corner's models and a stand-in cell after its title line."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    return "\n".join(lines[:1] + [spice.header("tt", 27, 3.3), cell] + lines[1:]) + "\n"


def _figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def _write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def pair_data(path, offset, step=None):
    """A sweep as the pair bench writes it, of a pair whose half A is stronger by OFFSET."""
    start, stop, deck_step = _sweep()
    vdiff = np.arange(start, stop + (step or deck_step) / 2, step or deck_step)
    share = np.tanh((offset - vdiff) / SLOPE_VOLTAGE)
    return _write(path, ["v-sweep", "vdiff", "ia", "ib"],
                  np.column_stack([vdiff, vdiff, 10e-6 * (1 + share), 10e-6 * (1 - share)]))


def mirror_data(path, iref, iout):
    return _write(path, ["vdd", "iref", "iout"], [[3.3, iref, iout]])


# BENCHES ON STAND-IN CELLS
@pytest.mark.parametrize("steps, expected", [("step_a=1m step_b=0", 1e-3), ("step_a=0 step_b=1m", -1e-3)])
def test_pair_bench_reads_a_gate_step(steps, expected, tmp_path, monkeypatch, capsys):
    """The offset is V(gb) - V(ga) at Ia = Ib. A 1 mV source that raises gate A inside the cell makes half A the
    stronger, so gate B must sit 1 mV higher to balance it, and the bench reads +1 mV; on gate B it reads -1 mV."""
    cell = (CASES / "pair_step.spice").read_text()
    assert "step_a=1m step_b=0" in cell
    spice.run(_deck("pair.sp", cell.replace("step_a=1m step_b=0", steps)), tmp_path, "pair")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert matching.main(["pair"]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["offset_mv"] * 1e-3 == pytest.approx(expected, rel=0.02)
    assert figures["offset_abs_uv"] * 1e-6 == pytest.approx(abs(expected), rel=0.02)


@pytest.mark.parametrize("fingers, expected", [(17, 6.25), (15, -6.25)])
def test_mirror_bench_reads_a_known_ratio(fingers, expected, tmp_path, capsys):
    """A diode of 4 fingers against an output of N identical fingers, the output held at the diode voltage, so
    every finger carries the same current and Iout / (4 Iref) - 1 = N / 16 - 1."""
    cell = (CASES / "mirror_known.spice").read_text()
    if fingers < 17:
        cell = "\n".join(line for line in cell.splitlines()
                         if not re.match(rf"^xout({'|'.join(str(n) for n in range(fingers + 1, 18))}) ", line))
    assert len(re.findall(r"^xout\d+ ", cell, re.M)) == fingers
    spice.run(_deck("mirror.sp", cell), tmp_path, "mirror")
    assert matching.main(["mirror", str(tmp_path / "mirror.data")]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["ratio_err_abs_pct"] == pytest.approx(abs(expected), abs=0.01)


def test_pair_sweep_spans_the_samples():
    """Half the sweep is at least five times the greatest sigma that the mismatch row allows."""
    start, stop, step = _sweep()
    assert min(-start, stop) >= 5 * _spec("pair_offset_sigma")["max"] * 1e-3
    assert step <= 100e-6


# FIGURES AT THE LIMITS
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("microvolts", [50.1, 49.9])
def test_pair_offset_either_side_of_the_limit(microvolts, sign, tmp_path, capsys):
    limit = _spec("pair_offset")["max"]
    assert matching.main(["pair", str(pair_data(tmp_path / "pair.data", sign * microvolts * 1e-6))]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["offset_abs_uv"] == pytest.approx(microvolts, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(sign * microvolts * 1e-3, abs=1e-6)
    assert (figures["offset_abs_uv"] > limit) == (microvolts > limit)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("percent", [0.2001, 0.1999])
def test_mirror_ratio_either_side_of_the_limit(percent, sign, tmp_path, capsys):
    limit = _spec("mirror_ratio")["max"]
    path = mirror_data(tmp_path / "mirror.data", 10e-6, 40e-6 * (1 + sign * percent / 100))
    assert matching.main(["mirror", str(path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["ratio_err_abs_pct"] == pytest.approx(percent, abs=1e-6)
    assert figures["ratio_err_pct"] == pytest.approx(sign * percent, abs=1e-6)
    assert (figures["ratio_err_abs_pct"] > limit) == (percent > limit)


@pytest.mark.parametrize("offset", [50.1e-6, -3.7e-3, 14e-3])
def test_interpolation_on_the_deck_step(offset, tmp_path):
    """Linear interpolation of Ia - Ib on the deck's step, against the exact crossing of a tanh pair."""
    vdiff, ia, ib = matching.read(pair_data(tmp_path / "pair.data", offset), matching.COLUMNS["pair"]).values()
    assert matching.offset(vdiff, ia, ib) == pytest.approx(offset, abs=1e-10)


def test_coarse_step_is_refused(tmp_path):
    path = pair_data(tmp_path / "pair.data", 10.05e-3, step=2e-3)
    with pytest.raises(matching.MatchingError, match="uncertain"):
        matching.offset(*matching.read(path, matching.COLUMNS["pair"]).values())


# BAD DATA
def _fails(argv, capsys):
    code = matching.main(argv)
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    return captured.err


def _damaged(path, damage):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(damage(lines)) + ("\n" if damage(lines) else ""))
    return path


@pytest.mark.parametrize("bench", ["pair", "mirror"])
def test_missing_file_fails(bench, tmp_path, capsys):
    assert "not found" in _fails([bench, str(tmp_path / f"{bench}.data")], capsys)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [], "empty"),
    (lambda lines: lines[:1], "no data line"),
    (lambda lines: lines[:9] + ["Error: vector ia not found"] + lines[10:], "values for"),
    (lambda lines: lines[:9] + [lines[9].replace(lines[9].split()[2], "1.0e-0x")] + lines[10:], "not numeric"),
    (lambda lines: lines[:9] + [lines[9].replace(lines[9].split()[3], "nan")] + lines[10:], "NaN"),
    (lambda lines: lines[:9] + [lines[9] + " 0.0"] + lines[10:], "values for"),
    (lambda lines: [lines[0].replace("ib", "ic")] + lines[1:], "no column ib"),
])
def test_garbled_pair_file_fails(damage, message, tmp_path, capsys):
    path = _damaged(pair_data(tmp_path / "pair.data", 20e-6), damage)
    assert message in _fails(["pair", str(path)], capsys)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [], "empty"),
    (lambda lines: lines[:1], "no data line"),
    (lambda lines: [lines[0], lines[1].replace(lines[1].split()[2], "nan")], "NaN"),
    (lambda lines: [lines[0], " ".join(lines[1].split()[:2])], "values for"),
    (lambda lines: lines + lines[1:], "2 operating points"),
])
def test_garbled_mirror_file_fails(damage, message, tmp_path, capsys):
    path = _damaged(mirror_data(tmp_path / "mirror.data", 10e-6, 40e-6), damage)
    assert message in _fails(["mirror", str(path)], capsys)


@pytest.mark.parametrize("offset", [20e-3, -20e-3])
def test_sweep_without_a_crossing_fails(offset, tmp_path, capsys):
    assert "does not cross" in _fails(["pair", str(pair_data(tmp_path / "pair.data", offset))], capsys)


def test_sweep_with_two_crossings_fails(tmp_path, capsys):
    path = pair_data(tmp_path / "pair.data", 0.0)
    vdiff, ia, ib = matching.read(path, matching.COLUMNS["pair"]).values()
    swapped = vdiff > 10e-3
    ia[swapped], ib[swapped] = ib[swapped].copy(), ia[swapped].copy()
    _write(path, ["v-sweep", "vdiff", "ia", "ib"], np.column_stack([vdiff, vdiff, ia, ib]))
    assert "crosses zero 2 times" in _fails(["pair", str(path)], capsys)


@pytest.mark.parametrize("iref, iout", [(-10e-6, 40e-6), (10e-6, -40e-6), (0.0, 40e-6), (10e-6, 0.0)])
def test_mirror_current_of_the_wrong_sign_fails(iref, iout, tmp_path, capsys):
    assert "wrong sign" in _fails(["mirror", str(mirror_data(tmp_path / "mirror.data", iref, iout))], capsys)


def test_module_entry_point(tmp_path):
    """As signoff runs it: the module from the project root, the data file found through SIGNOFF_DIR."""
    pair_data(tmp_path / "pair.data", -49.9e-6)
    command = [sys.executable, "-m", "crumbcap.analysis.matching", "pair"]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert _figures(result.stdout) == {"offset_abs_uv": pytest.approx(49.9, abs=1e-3),
                                       "offset_mv": pytest.approx(-0.0499, abs=1e-6)}
    (tmp_path / "pair.data").unlink()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
