from pathlib import Path

from crumbcap import files
from crumbcap.netlist import spice_text

GENERATOR = "python -m crumbcap cells"


def schematics():
    """Every cell that sign-off reads, as (cell name, Hdl21 module), built from the same parameters as its layout."""
    from crumbcap.prims.mim import MimArrayParams, MimUnitArray

    yield "unitarray", MimUnitArray(MimArrayParams(name="unitarray")).module()
    yield "unitarray_7x8", MimUnitArray(MimArrayParams(rows=7, name="unitarray_7x8")).module()


def write_all(folder):
    folder = Path(folder)
    written = []
    for name, module in schematics():
        path = folder / f"{name}.spice"
        temporary = files.prepare(path)
        temporary.write_text(spice_text(module, GENERATOR))
        files.commit([(temporary, path)])
        written.append(path)
    return written
