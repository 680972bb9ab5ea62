"""Substrate ties and N+ Activ for the latch-up check, written as GDS into a given folder."""


import klayout.db as db

import gds_writer

# written out here, not taken from bostart.kit, so a wrong number in kit.py shows up as a failure
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0)}

SIDE = 1000
PSD_OVER_PTAP = 30
NWELL_OVER_NTAP = 310


def _layout():
    return gds_writer.layout()


def _put(layout, cell, name, box):
    gds_writer.put(layout, cell, LAYERS, name, box)


def _write(layout, folder, name):
    return gds_writer.write(layout, folder, name)


def tie(layout, cell, x, y):
    """A ptap square with its lower left corner at (x, y)."""
    box = db.Box(x, y, x + SIDE, y + SIDE)
    _put(layout, cell, "Activ", box)
    _put(layout, cell, "pSD", box.enlarged(PSD_OVER_PTAP, PSD_OVER_PTAP))


def nplus(layout, cell, x, y, width=SIDE, height=SIDE):
    _put(layout, cell, "Activ", db.Box(x, y, x + width, y + height))


def distance_case(folder, distance, name="distance"):
    """A tie at the origin and an N+ square to its right whose far side is distance nm from the tie.

    Returns (path, centre of that far side in um).
    """
    layout = _layout()
    top = layout.create_cell("TOP")
    tie(layout, top, 0, 0)
    nplus(layout, top, distance, 0)
    return _write(layout, folder, name), ((SIDE + distance) / 1000, SIDE / 2000)


def strip_case(folder, gap, name="strip"):
    """Two ties gap nm apart with an N+ strip between them, 500 nm short of each.

    The farthest part of the strip is its middle, gap / 2 from both ties; its corners are close.
    Returns (path, middle of the strip in um).
    """
    layout = _layout()
    top = layout.create_cell("TOP")
    tie(layout, top, 0, 0)
    tie(layout, top, SIDE + gap, 0)
    nplus(layout, top, SIDE + 500, 0, gap - 1000, SIDE)
    return _write(layout, folder, name), ((SIDE + gap / 2) / 1000, SIDE / 2000)


def two_islands_case(folder, far_first, name="two_islands"):
    """A tie with one N+ square 25 um to its right and one 30 um above it, in either order in the file.

    Returns (path, centre of the top side of the farther square in um).
    """
    layout = _layout()
    top = layout.create_cell("TOP")
    tie(layout, top, 0, 0)
    near = (25000, 0)
    far = (0, 30000)
    for x, y in ([far, near] if far_first else [near, far]):
        nplus(layout, top, x, y)
    return _write(layout, folder, name), (SIDE / 2000, (SIDE + 30000) / 1000)


def well_case(folder, name="well"):
    """A tie, and 50 um away an N+ tap in its NWell and a P+ square in the substrate, neither judged."""
    layout = _layout()
    top = layout.create_cell("TOP")
    tie(layout, top, 0, 0)
    nplus(layout, top, 50000, 0)
    _put(layout, top, "NWell", db.Box(50000, 0, 51000, 1000).enlarged(NWELL_OVER_NTAP, NWELL_OVER_NTAP))
    tie(layout, top, 0, 50000)
    return _write(layout, folder, name)


def no_tie_case(folder, name="no_tie"):
    layout = _layout()
    top = layout.create_cell("TOP")
    nplus(layout, top, 0, 0)
    return _write(layout, folder, name)


def pmos_only_case(folder, name="pmos_only"):
    """P+ Activ in an NWell and no N+ outside it."""
    layout = _layout()
    top = layout.create_cell("TOP")
    box = db.Box(0, 0, SIDE, SIDE)
    _put(layout, top, "Activ", box)
    _put(layout, top, "pSD", box.enlarged(180, 180))
    _put(layout, top, "NWell", box.enlarged(NWELL_OVER_NTAP, NWELL_OVER_NTAP))
    return _write(layout, folder, name)


def metal_only_case(folder, name="metal_only"):
    layout = _layout()
    top = layout.create_cell("TOP")
    _put(layout, top, "Metal1", db.Box(0, 0, SIDE, SIDE))
    return _write(layout, folder, name)


def garbled_case(folder, name="garbled", size=4096, seed=2):
    return gds_writer.garbled(folder, name, size, seed)


def truncated_case(folder, name="truncated"):
    good, _ = distance_case(folder, 5000, name=f"{name}_whole")
    return gds_writer.truncated(good, folder, name)
