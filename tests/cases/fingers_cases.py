"""Synthetic layouts and netlists for the finger check, written into a given folder."""

import random
from pathlib import Path

import klayout.db as db

# written out here, not taken from bostart.kit, so a wrong number in kit.py shows up as a failure
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0)}

DIFFUSION = 400
ENDCAP = 180
PSD_OVER_ACTIV = 180
NWELL_OVER_ACTIV = 310
UNIT_SPACE = 1500

# the base cell: two nmos units and a dummy at L 0.5 um, two pmos units at L 1 um, two fingers each
BASE_UNITS = [("nmos", 1000, 500, 2)] * 3 + [("pmos", 1000, 1000, 2)] * 2
BASE_DEVICES = [
    "XMA a g s vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1",
    "XMB b g s vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1",
    "XMD vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1",
    "XMP1 a p vdd vdd sg13_lv_pmos w=2u l=1u ng=2 m=1",
    "XMP2 b p vdd vdd sg13_lv_pmos w=2u l=1u ng=2 m=1",
]


def _put(layout, cell, name, region):
    cell.shapes(layout.layer(*LAYERS[name])).insert(region)


def draw_unit(layout, cell, kind, x, width, length, fingers, vertical=False, implant="both"):
    """One Activ island at (x, 0) with fingers of width x length nm; returns its right edge.

    vertical: the channel runs up instead of across, so the poly lies horizontally.
    implant for a pmos: "both" (pSD and NWell), "psd" or "nwell" only.
    """
    span = DIFFUSION + fingers * (length + DIFFUSION)
    stripes = [DIFFUSION + index * (length + DIFFUSION) for index in range(fingers)]
    if vertical:
        activ = db.Box(x, 0, x + width, span)
        poly = [db.Box(x - ENDCAP, y, x + width + ENDCAP, y + length) for y in stripes]
    else:
        activ = db.Box(x, 0, x + span, width)
        poly = [db.Box(x + left, -ENDCAP, x + left + length, width + ENDCAP) for left in stripes]
    _put(layout, cell, "Activ", db.Region(activ))
    for box in poly:
        _put(layout, cell, "GatPoly", db.Region(box))
    if kind == "pmos":
        if implant in ("both", "psd"):
            _put(layout, cell, "pSD", db.Region(activ.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV)))
        if implant in ("both", "nwell"):
            _put(layout, cell, "NWell", db.Region(activ.enlarged(NWELL_OVER_ACTIV, NWELL_OVER_ACTIV)))
    return activ.right


def write_layout(folder, units, name="cell", top_name=None, vertical=False, implant="both",
                 short_poly=False, as_cells=False):
    """units: (kind, W nm, L nm, fingers) from left to right.

    short_poly: the first finger of the first unit stops half way across its Activ.
    as_cells: every unit is its own child cell, placed in the top cell.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name or name)
    x = 0
    for index, (kind, width, length, fingers) in enumerate(units):
        if as_cells:
            child = layout.create_cell(f"UNIT{index}")
            right = draw_unit(layout, child, kind, 0, width, length, fingers, vertical, implant)
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(x, 0))))
            x += right
        else:
            x = draw_unit(layout, top, kind, x, width, length, fingers, vertical, implant)
        x += UNIT_SPACE
    if short_poly:
        kind, width, length, _ = units[0]
        notch = db.Box(DIFFUSION, width // 2, DIFFUSION + length, width + ENDCAP)
        region = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"]))) - db.Region(notch)
        top.shapes(layout.layer(*LAYERS["GatPoly"])).clear()
        _put(layout, top, "GatPoly", region)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def write_netlist(folder, devices, name="cell", subckt=None, text=None):
    """A netlist as xschem writes it, with devices as instance lines; text replaces the whole file."""
    path = Path(folder) / f"{name}.spice"
    if text is None:
        lines = [f"** sch_path: /tmp/{name}.sch", f".subckt {subckt or name} a b g p s vss vdd",
                 "*.PININFO a:B b:B g:I p:I s:B vss:B vdd:B", *devices, ".ends"]
        text = "\n".join(lines) + "\n"
    path.write_text(text)
    return path


def case(folder, units=BASE_UNITS, devices=BASE_DEVICES, name="cell", **options):
    """(GDS, netlist) of one cell; options go to write_layout."""
    return write_layout(folder, units, name=name, **options), write_netlist(folder, devices, name=name)


def garbled_gds(folder, name="garbled", size=4096, seed=1):
    path = Path(folder) / f"{name}.gds"
    path.write_bytes(random.Random(seed).randbytes(size))
    return path


def truncated_gds(folder, name="truncated"):
    whole = write_layout(folder, BASE_UNITS, name=f"{name}_whole")
    data = whole.read_bytes()
    path = Path(folder) / f"{name}.gds"
    path.write_bytes(data[: len(data) // 2])
    return path


def binary_netlist(folder, name="cell", size=512, seed=2):
    path = Path(folder) / f"{name}.spice"
    path.write_bytes(b"\xff\xfe" + random.Random(seed).randbytes(size))
    return path
