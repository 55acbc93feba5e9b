import os
import pickle
import shutil
import threading
import time
from pathlib import Path

import pytest

from crumbcap.analysis import spice, weights

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "samples_dac.spice"
HEADER = CASES / "samples_header.spice"
HEADER_TEXT = "* tt at 27 degC\n.temp 27\n"


class FakeWalk:
    """Stands in for read_network: records each call with the header file's text at that moment."""

    def __init__(self, pause=0.0):
        self.calls = []
        self.pause = pause

    def __call__(self, header, netlist, cell, folder, vdd, code=3, sub_bits=4):
        self.calls.append({"header": Path(header).read_text(), "netlist": Path(netlist).read_text(), "cell": cell})
        time.sleep(self.pause)
        return {"walk": len(self.calls), "cell": cell, "vdd": vdd, "mims": [64e-15, 64e-15]}


@pytest.fixture
def walk(monkeypatch):
    fake = FakeWalk()
    monkeypatch.setattr(weights, "read_network", fake)
    return fake


@pytest.fixture
def netlist(tmp_path):
    copy = tmp_path / "dac.spice"
    shutil.copy(NETLIST, copy)
    return copy


def _cached(netlist, folder, cache, header_text=HEADER_TEXT):
    return weights.cached_network(header_text, netlist, "dac", folder, 3.3, 3, cache=cache)


# CACHE
def test_network_read_once_per_netlist_and_header(walk, netlist, tmp_path):
    """The same netlist and header read the network once, and a changed header or netlist reads it again."""
    cache, folder = tmp_path / "cache", tmp_path / "run"
    first = _cached(netlist, folder, cache)
    again = _cached(netlist, folder, cache)

    assert len(walk.calls) == 1
    assert again == first == {"walk": 1, "cell": "dac", "vdd": 3.3, "mims": [64e-15, 64e-15]}
    assert walk.calls[0]["header"] == HEADER_TEXT
    assert (folder / "header.spice").read_text() == HEADER_TEXT
    assert len(list(cache.glob("*.pickle"))) == 1

    hotter = HEADER_TEXT.replace("27", "85")
    assert _cached(netlist, folder, cache, hotter)["walk"] == 2
    assert walk.calls[1]["header"] == hotter
    assert (folder / "header.spice").read_text() == hotter

    with netlist.open("a") as file:
        file.write("* one more line\n")
    assert _cached(netlist, folder, cache)["walk"] == 3
    assert walk.calls[2]["netlist"].endswith("* one more line\n")

    assert len(list(cache.glob("*.pickle"))) == 3
    assert weights.cached_network(HEADER_TEXT, netlist, "dac", folder, 3.3, 3, cache=cache, sub_bits=2)["walk"] == 4


@pytest.mark.parametrize("garble", [
    pytest.param(lambda data: b"not a pickle\n", id="text"),
    pytest.param(lambda data: b"", id="empty"),
    pytest.param(lambda data: data[:len(data) // 2], id="truncated"),
    pytest.param(lambda data: data[:1] + b"\x63" + data[2:], id="protocol byte"),
])
def test_garbled_pickle_raises_spice_error(walk, netlist, tmp_path, garble):
    """A garbled pickle in the cache raises SpiceError with a one-line message."""
    cache = tmp_path / "cache"
    _cached(netlist, tmp_path / "run", cache)
    (path,) = cache.glob("*.pickle")
    path.write_bytes(garble(path.read_bytes()))

    with pytest.raises(spice.SpiceError, match="cannot be read") as caught:
        _cached(netlist, tmp_path / "run", cache)
    assert len(str(caught.value).splitlines()) == 1
    assert len(walk.calls) == 1


def test_side_by_side_samples_read_once(monkeypatch, netlist, tmp_path):
    """Two threads that ask for the same network at once read it once and get equal objects."""
    fake = FakeWalk(pause=0.2)
    monkeypatch.setattr(weights, "read_network", fake)
    cache = tmp_path / "cache"
    results, errors = [None, None], []

    def sample(index):
        try:
            results[index] = _cached(netlist, tmp_path / f"run{index}", cache)
        except Exception as error:
            errors.append(error)

    threads = [threading.Thread(target=sample, args=(index,)) for index in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=10)

    assert not errors and not any(thread.is_alive() for thread in threads)
    assert len(fake.calls) == 1
    assert results[0] == results[1] == {"walk": 1, "cell": "dac", "vdd": 3.3, "mims": [64e-15, 64e-15]}


# COMMAND LINE
def _main(monkeypatch, capsys, argv, environment=None):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    for name, value in (environment or {}).items():
        monkeypatch.setenv(name, value)
    status = weights.main([str(word) for word in argv])
    return status, capsys.readouterr()


@pytest.mark.parametrize("argv", [["--seed", "-1"], ["--seed", "3", "--method", "ac"],
                                  ["--seed", "3", "--method", "both"], ["--seed", "3", "--corner", "ss"]],
                         ids=" ".join)
def test_bad_seed_exits_2(monkeypatch, capsys, tmp_path, argv):
    """A negative seed, a seed with the AC method, or a seed at another corner than tt exits 2 with one line on
    stderr."""
    status, captured = _main(monkeypatch, capsys, [*argv, "--netlist", NETLIST, "--folder", tmp_path])

    assert status == 2 and captured.out == ""
    assert len(captured.err.splitlines()) == 1


@pytest.mark.parametrize("seed", ["abc", "-4"])
def test_bad_signoff_seed_exits_2(monkeypatch, capsys, tmp_path, seed):
    """Under signoff a SIGNOFF_SEED that is no integer, or is negative, exits 2 with one line on stderr."""
    environment = {"SIGNOFF_HEADER": str(HEADER), "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_SEED": seed,
                   "SIGNOFF_DIR": str(tmp_path)}
    status, captured = _main(monkeypatch, capsys, [], environment)

    assert status == 2 and captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert "seed" in captured.err.lower()
