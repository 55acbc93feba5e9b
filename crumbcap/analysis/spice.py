import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from crumbcap import kit

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
# An instance line that ngspice cannot read is only a warning to it (it drops the line, or reads a garbled value
# as a model name), so both count as errors here.
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|could not find a valid modelname|no such vector|simulation\(s\) aborted"
    r"|is not a valid \w+ instance line|can't find model",
    re.I,
)


# Every deck of the DAC solves with KLU. On Magic's RC extraction the default sparse solver took 11.7 min for one
# operating point and KLU 31 s (doc/simulation.md).
SOLVER = ".options klu"
SUPPLIES = ("vdd", "vss")


class SpiceError(RuntimeError):
    pass


def subckt_ports(netlist, name):
    """Port list of .subckt NAME in a netlist file, continuation lines included."""
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"netlist {netlist} not found")
    lines = joined_lines(path.read_text())
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise SpiceError(f"netlist {netlist} has no .subckt {name}")


def joined_lines(text):
    """Lines of a netlist with each '+' continuation joined to the line before it."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


# SUPPLY MERGE
def merge_supplies(text, supplies=SUPPLIES, source="the netlist"):
    """The netlist with every piece of each supply (vdd__*, vss__*) renamed to the supply and the resistors
    between its pieces dropped; every other element is kept as it is. Returns the text and the number of
    resistors dropped."""
    pieces = {supply: re.compile(rf"^{re.escape(supply)}(__\S+)?$") for supply in supplies}
    seen = {supply: False for supply in supplies}
    lines, dropped = [], 0
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            if words and words[0].lower() == ".subckt":
                for word in words[2:]:
                    for supply, pattern in pieces.items():
                        seen[supply] |= bool(pattern.match(word))
            lines.append(line)
            continue
        renamed = [words[0]]
        for word in words[1:]:
            for supply, pattern in pieces.items():
                if "=" not in word and pattern.match(word):
                    seen[supply] = True
                    word = supply
                    break
            renamed.append(word)
        if words[0][0] in "rR":
            if len(words) < 4:
                raise SpiceError(f"{source}: resistor line with too few fields: {line.strip()[:60]}")
            if renamed[1] == renamed[2] and renamed[1] in pieces:
                dropped += 1
                continue
        lines.append(" ".join(renamed))
    missing = [supply for supply, found in seen.items() if not found]
    if missing:
        raise SpiceError(f"{source} has no net {' or '.join(missing)} to merge")
    return "\n".join(lines) + "\n", dropped


def merged_netlist(netlist, folder):
    """Writes the supply-merged copy of a netlist into a run folder and returns its path."""
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"netlist {netlist} not found")
    text, _ = merge_supplies(path.read_text(), source=str(netlist))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    merged = folder / f"{path.stem}_merged.spice"
    merged.write_text(text)
    return merged


def run(deck, folder, name):
    """Runs one ngspice batch process on one thread; returns its output, raising on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment
        )
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {path}: {_first_error(output)}")
    problem = _first_error(output)
    if problem:
        raise SpiceError(f"ngspice reported an error on {path}: {problem}")
    return output


def _first_error(output):
    for line in output.splitlines():
        if NGSPICE_ERROR.search(line):
            return line.strip()
    return ""


def values(output, prefix):
    """Figures that the deck echoed as 'PREFIX name = number'. Every such line must parse."""
    found = {}
    for line in output.splitlines():
        if not line.startswith(prefix):
            continue
        match = VALUE.match(line[len(prefix):])
        if not match:
            raise SpiceError(f"unparsed result line: {line.strip()}")
        name, text = match.groups()
        try:
            number = float(text)
        except ValueError as error:
            raise SpiceError(f"result {name} is not a number: {text}") from error
        if not math.isfinite(number):
            raise SpiceError(f"result {name} is {text}")
        if name in found:
            raise SpiceError(f"result {name} printed twice")
        found[name] = number
    return found


# DATA FILES
def read_wrdata(path, what="data file"):
    """Header names and rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames. Every line
    must hold one finite number a name; the rows may be none."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{what} {path} not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise SpiceError(f"{what} {path} is not text") from error
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{what} {path} is empty")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise SpiceError(f"{what} {path} has no header of distinct vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise SpiceError(f"{path} line {number} has {len(words)} values for {len(names)} vectors")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SpiceError(f"{path} line {number} is not numeric: {line.strip()[:60]}") from error
    data = np.array(rows).reshape(len(rows), len(names))
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{what} {path} holds a NaN or an infinite value")
    return names, data


def read_raw(path, what="raw file"):
    """Vectors of an ASCII ngspice raw file with one plot, by name; complex plots give complex arrays."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{what} {path} not found")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = lines.index("Variables:")
        end = lines.index("Values:")
    except ValueError:
        raise SpiceError(f"{what} {path} has no Variables or no Values section") from None
    fields = {}
    for line in lines[:start]:
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{what} {path} does not give its number of variables and points") from None
    names = [line.split()[1] for line in lines[start + 1:end] if line.strip()]
    if len(names) != count:
        raise SpiceError(f"{what} {path} lists {len(names)} variables, not {count}")
    complex_ = "complex" in fields.get("Flags", "")
    words = " ".join(lines[end + 1:]).split()
    if len(words) != points * (count + 1):
        raise SpiceError(f"{what} {path} holds {len(words)} values for {points} points of {count} variables")
    try:
        if complex_:
            table = np.array([[complex(*map(float, word.split(","))) for word in words[point * (count + 1) + 1:
                               (point + 1) * (count + 1)]] for point in range(points)])
        else:
            table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise SpiceError(f"{what} {path} holds a value that is not a number: {error}") from None
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{what} {path} holds a NaN or an infinite value")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


# KIT HEADER
# The corners of signoff/dac.toml: process, and the parameter sets of resistors and capacitors.
CORNERS = {"tt": ("tt", "nom", "typical"), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low")}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


def header(corner, temp, vdd, root=None):
    """Model includes of one corner without mismatch, as signoff writes them for its own runs, for the runs that
    the project makes outside signoff (the schematic at a corner)."""
    if corner not in CORNERS:
        raise SpiceError(f"corner {corner} is none of {', '.join(CORNERS)}")
    root = Path(root or kit.kit_root())
    process, parameters, rescap = CORNERS[corner]
    files = [
        root / "continuous" / f"parameters_fet_{process}.spice",
        root / "continuous" / f"parameters_res_{parameters}.spice",
        root / "continuous" / f"parameters_cap_{parameters}.spice",
        *(root / "continuous" / f"{name}.spice" for name in MODEL_FILES),
        root / "corners" / f"{process}.spice",
        root / "corners" / process / "specialized_cells.spice",
        root / "rescap" / f"res_{rescap}__cap_{rescap}.spice",
        root / "rescap" / f"res_{rescap}__cap_{rescap}__lin.spice",
    ]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SpiceError(f"the kit has no {missing[0]}")
    lines = [f"* {corner}"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {path}" for path in files]
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}", ""]
    return "\n".join(lines)
