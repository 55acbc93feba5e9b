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
