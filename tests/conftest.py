import klayout.db as db

from crumbcap.cells import library


def write_cell(folder, name):
    """The GDS of one cell of the library, as the cells command draws it."""
    layout = db.Layout()
    layout.dbu = 0.001
    dict(library())[name].cell(layout)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def femto(word):
    """A capacitance as Magic writes it (0.45f) or as signoff does (4.5e-16), in fF."""
    scale = {"f": 1.0, "a": 1e-3, "p": 1e3}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word) * 1e15
