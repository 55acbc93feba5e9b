from pathlib import Path

from crumbcap import files
from crumbcap.netlist import spice_text

GENERATOR = "python -m crumbcap cells"


def library():
    """Every cell that sign-off reads, as (cell name, generator). Each generator gives .module() and .cell(layout)
    from one parameter set, so schematic and layout cannot drift apart. A generator without .cell has no layout
    yet."""
    from crumbcap.dac.array import side_array
    from crumbcap.dac.dac import Dac3Level, Dac3LevelParams
    from crumbcap.dac.sw3 import Sw3, Sw3Params
    from crumbcap.dac.sizing import UNIT_SIDE_UM
    from crumbcap.prims.guardring import GuardRing, GuardRingParams
    from crumbcap.prims.mim import MimTrim, MimUnit, MimUnitParams, TrimParams
    from crumbcap.prims.mimarray import MimUnitArray
    from crumbcap.prims.mirror import Mirror, MirrorParams
    from crumbcap.prims.mos import Mos, MosParams
    from crumbcap.prims.pair import MatchedPair, PairParams

    mos_p = Mos(MosParams(kind="p", w=2.0, l=0.5, fingers=4, name="mos_p"))
    yield "unitarray", MimUnitArray(side_array("unitarray"))
    yield "unitarray_7x8", MimUnitArray(side_array("unitarray_7x8", rows=7))
    yield "mim_unit", MimUnit(MimUnitParams(UNIT_SIDE_UM, name="mim_unit"))
    yield "mim_trim", MimTrim(TrimParams(name="mim_trim"))
    yield "trimcaps", MimTrim(TrimParams(copies=(1, 2, 4), nodes=("t1", "t2", "t4"), top="x", name="trimcaps"))
    yield "guardring_psub", GuardRing(GuardRingParams("psub", MimUnitArray(side_array("unitarray")), name="guardring_psub"))
    yield "guardring_nwell", GuardRing(GuardRingParams("nwell", mos_p, name="guardring_nwell"))
    yield "mos_n", Mos(MosParams(kind="n", w=2.0, l=0.5, fingers=4, name="mos_n"))
    yield "mos_p", mos_p
    yield "matchedpair_n", MatchedPair(PairParams(kind="n"))
    yield "mirror_p", Mirror(MirrorParams(kind="p", ratio=4))
    yield "sw3_msb", Sw3(Sw3Params(units=16, name="sw3_msb"))
    yield "sw3_lsb", Sw3(Sw3Params(units=1, name="sw3_lsb"))
    yield "dac", Dac3Level(Dac3LevelParams())


def write_all(folder, gds_folder=None):
    import klayout.db as db

    folder = Path(folder)
    written = []
    for name, generator in library():
        path = folder / f"{name}.spice"
        temporary = files.prepare(path)
        temporary.write_text(spice_text(generator.module(), GENERATOR))
        outputs = [(temporary, path)]
        if gds_folder is not None and hasattr(generator, "cell"):
            layout = db.Layout()
            layout.dbu = 0.001
            top = generator.cell(layout)
            if top.name != name:
                raise ValueError(f"generator for {name} drew a cell named {top.name}")
            gds = Path(gds_folder) / f"{name}.gds"
            gds_temporary = files.prepare(gds)
            options = db.SaveLayoutOptions()
            options.format = "GDS2"
            layout.write(str(gds_temporary), options)
            outputs.append((gds_temporary, gds))
        files.commit(outputs)
        written.extend(path for _, path in outputs)
    return written
