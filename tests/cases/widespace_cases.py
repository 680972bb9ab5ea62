"""Wide metal lines and their neighbours for the wide-line spacing check, written as GDS."""

import klayout.db as db

import gds_writer

# written out here, not taken from bostart.kit, so a wrong number in kit.py shows up as a failure
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0), "IND": (27, 0), "Activ": (1, 0)}

# a neighbour at its layer's minimum width
NARROW = {"Metal1": 160, "TopMetal2": 2000}
NARROW_DEFAULT = 200
OVERHANG = 1000   # the wide line runs on this far past each end of its neighbour


def _layout():
    return gds_writer.layout()


def _put(layout, cell, name, box):
    gds_writer.put(layout, cell, LAYERS, name, box)


def _write(layout, folder, name):
    return gds_writer.write(layout, folder, name)


def pair(layout, cell, layer, width, space, run):
    """A line width nm wide and a neighbour space nm to its right over a parallel run of run nm.

    Returns the centre of the space between them in um.
    """
    narrow = NARROW.get(layer, NARROW_DEFAULT)
    length = run + 2 * OVERHANG
    _put(layout, cell, layer, db.Box(0, 0, width, length))
    _put(layout, cell, layer, db.Box(width + space, OVERHANG, width + space + narrow, OVERHANG + run))
    return ((width + space / 2) / 1000, length / 2000)


def pair_case(folder, layer, width, space, run, name="pair", inductor=False):
    """One line and its neighbour; inductor covers both with IND. Returns (path, centre of the space)."""
    layout = _layout()
    top = layout.create_cell("TOP")
    centre = pair(layout, top, layer, width, space, run)
    if inductor:
        _put(layout, top, "IND", top.bbox().enlarged(1000, 1000))
    return _write(layout, folder, name), centre


def two_spaces_case(folder, tight_first, name="two_spaces"):
    """A 0.4 um Metal1 line with neighbours 0.20 um to its left and 0.21 um to its right.

    tight_first puts the 0.20 um neighbour first in the file. Returns (path, centre of that space).
    """
    layout = _layout()
    top = layout.create_cell("TOP")
    width, run = 400, 2000
    narrow = NARROW["Metal1"]
    length = run + 2 * OVERHANG
    tight = db.Box(-200 - narrow, OVERHANG, -200, OVERHANG + run)
    loose = db.Box(width + 210, OVERHANG, width + 210 + narrow, OVERHANG + run)
    _put(layout, top, "Metal1", db.Box(0, 0, width, length))
    for box in ([tight, loose] if tight_first else [loose, tight]):
        _put(layout, top, "Metal1", box)
    return _write(layout, folder, name), (-0.1, length / 2000)


def narrow_only_case(folder, name="narrow_only"):
    """Two minimum Metal2 lines at minimum space: nothing is wide."""
    layout = _layout()
    top = layout.create_cell("TOP")
    pair(layout, top, "Metal2", 200, 210, 5000)
    return _write(layout, folder, name)


def activ_only_case(folder, name="activ_only"):
    layout = _layout()
    top = layout.create_cell("TOP")
    _put(layout, top, "Activ", db.Box(0, 0, 1000, 1000))
    return _write(layout, folder, name)


def garbled_case(folder, name="garbled", size=4096, seed=3):
    return gds_writer.garbled(folder, name, size, seed)


def truncated_case(folder, name="truncated"):
    good, _ = pair_case(folder, "Metal1", 400, 300, 2000, name=f"{name}_whole")
    return gds_writer.truncated(good, folder, name)
