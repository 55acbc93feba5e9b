import subprocess

import pytest

from crumbcap.analysis import linearity, mc

ROOT = mc.Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("text", ["", "0", "-3", "2.5", "abc", "1e2"])
def test_sample_count_must_be_a_whole_number(text):
    with pytest.raises(mc.McError):
        mc.samples_count(text)


def test_sample_count_reads_make_text():
    assert mc.samples_count("200") == 200 and mc.samples_count(" 1 ") == 1


@pytest.mark.parametrize("first, second, seed", [(0.3, -0.4, 2), (-0.4, 0.3, 1), (0.4, -0.4, 1)])
def test_worst_sample_in_either_order(first, second, seed):
    """The greatest magnitude wins whichever seed holds it; a tie goes to the lower seed."""
    results = {2: {"dnl_lsb": second}, 1: {"dnl_lsb": first}}
    assert mc.worst(results, "dnl_lsb")[0] == seed


def test_histogram_counts_every_code():
    results = {seed: {"trim_code": code} for seed, code in ((1, 4), (2, 5), (3, 4))}
    assert mc.histogram(results, 8) == {0: 0, 1: 0, 2: 0, 3: 0, 4: 2, 5: 1, 6: 0, 7: 0}


def test_summary_reads_a_yield_and_the_worst_samples():
    base = {name: 0.0 for name in linearity.FIGURES} | {"dnl_pass": 1, "trim_code": 4, "trim_monotonic": 1}
    results = {100001: base | {"dnl_lsb": 0.2, "inl_lsb": 0.5},
               100002: base | {"dnl_lsb": 0.7, "dnl_pass": 0, "trim_code": 5, "trim_monotonic": 0},
               100003: base | {"dnl_lsb": 0.1, "inl_lsb": -0.6}}
    text = mc.summary(results, "cells/dac.spice", "0" * 64, 8, 0.5, 1.0, 2)
    assert "| yield, dnl_lsb at most 0.5 LSB | 2 of 3 (66.7 %) | |" in text
    assert "| worst dnl_lsb | 0.7000 LSB | seed 100002, trim code 5 |" in text
    assert "| worst inl_lsb | -0.6000 LSB | seed 100003, trim code 4 |" in text
    assert "| trim_monotonic = 0 | 1 of 3 | 100002 |" in text
    assert "| 4 | 2 |" in text and "| 5 | 1 |" in text


@pytest.mark.parametrize("words", [[], ["N=0"], ["N=two"]])
def test_make_mc_refuses_a_bad_count(words):
    """As typed: make mc with N missing, 0 or not a number stops with exit 2 and one line from the command, before
    any netlist is read."""
    result = subprocess.run(["make", "--no-print-directory", "mc", *words, "NETLIST=nokit.spice"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    lines = [line for line in result.stderr.splitlines() if line.startswith("mc: ")]
    assert len(lines) == 1 and "N must be" in lines[0], result.stderr


def test_mc_names_the_dac_command_for_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert mc.main(["--samples", "3"]) == 2
    error = capsys.readouterr().err
    assert "build/extract/dac_tt.spice not found" in error and "python -m crumbcap dac" in error
    assert not (tmp_path / "build").exists()


def test_mc_refuses_a_netlist_that_is_not_the_dac(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert mc.main(["--samples", "3", "--netlist", str(ROOT / "tests" / "cases" / "dac_no_trim.spice")]) == 2
    assert "has no port trim_*" in capsys.readouterr().err
