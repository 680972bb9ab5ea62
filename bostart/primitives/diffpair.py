"""Common-centroid differential pair: ABBA in one row, or a cross over two rows."""

from bostart import kit
from bostart.primitives.row import Block

GAP = 400
DUMMY_STEP = 1


def patterns(units, rows):
    if units < 1 or units % 2:
        raise kit.KitError(f"{units} units per device cannot be common-centroid: give an even count")
    if rows == 1:
        return ["ABBA" * (units // 2)]
    if rows == 2:
        half = units // 2
        return ["AB" * half, "BA" * half]
    raise kit.KitError(f"a pair is drawn in one or two rows, not {rows}")


def diffpair(layout, cell, kind, w, l, ng=2, units=2, rows=1, bulk="vss"):
    """Devices A (da, ga) and B (db, gb) with a common source s; dummies tie to bulk."""
    nets = {
        "A": ("s", "da", "ga"),
        "B": ("s", "db", "gb"),
        "D": (bulk, bulk, bulk),
    }
    block = Block(layout, cell, kind, bulk)
    for index, pattern in enumerate(patterns(units, rows)):
        facing = "down" if index == 0 else "up"
        row = block.row(w, l, ng, channel=["s", "da", "db", bulk], gate=["ga", "gb", bulk], facing=facing)
        pitch = row.width + GAP
        for position, name in enumerate(pattern):
            row.add(position * pitch, name, *nets[name])
        dummy = DUMMY_STEP * pitch
        row.add(-dummy, "D", *nets["D"])
        row.add((len(pattern) - 1) * pitch + dummy, "D", *nets["D"])
    block.draw()
    return block
