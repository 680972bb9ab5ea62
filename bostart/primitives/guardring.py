"""Closed tap rings: ptap on the substrate around NMOS, ntap in an NWell around PMOS."""

from dataclasses import dataclass

import klayout.db as db

from bostart import kit, route

BAND = 300


@dataclass
class Ring:
    kind: str
    outer: db.Box
    inner: db.Box

    @property
    def left_x(self):
        return self.outer.left + BAND // 2

    @property
    def right_x(self):
        return self.outer.right - BAND // 2

    @property
    def bottom_y(self):
        return self.outer.bottom + BAND // 2

    @property
    def top_y(self):
        return self.outer.top - BAND // 2


def sides(outer):
    """The four bands of a ring, bottom and top at full length."""
    inner = outer.enlarged(-BAND)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def guardring(cell, kind, inner):
    """A ring whose inside edge encloses inner; kind is 'ptap' or 'ntap'."""
    if kind not in ("ptap", "ntap"):
        raise kit.KitError(f"guard ring kind {kind!r} is neither ptap nor ntap")
    if inner.width() < BAND or inner.height() < BAND:
        raise kit.KitError(f"guard ring around {inner} is too small")
    outer = inner.enlarged(BAND)
    bands = sides(outer)
    ring = db.Region()
    for band in bands:
        ring.insert(band)
    ring.merge()
    layout = cell.layout()
    cell.shapes(kit.layer(layout, "Activ")).insert(ring)
    cell.shapes(kit.layer(layout, "Metal1")).insert(ring)
    if kind == "ptap":
        enclosure = kit.RULES["pSD.c1"]
        cell.shapes(kit.layer(layout, "pSD")).insert(
            db.Region(outer.enlarged(enclosure)) - db.Region(inner.enlarged(-enclosure)))
    else:
        cell.shapes(kit.layer(layout, "NWell")).insert(outer.enlarged(kit.RULES["NW.e"]))

    half = route.CONT // 2
    space = route.CONT_SPACE
    for index, band in enumerate(bands):
        across = (band.bottom + band.top) // 2 if index < 2 else (band.left + band.right) // 2
        if index < 2:
            places = route.cut_positions(band.left, band.right, route.CONT, space, kit.RULES["Cnt.c"])
            spots = [(x, across) for x in places]
        else:
            end = space - (BAND // 2 - half)
            places = route.cut_positions(band.bottom, band.top, route.CONT, space, end)
            spots = [(across, y) for y in places]
        for x, y in spots:
            route.box(cell, "Cont", x - half, y - half, x + half, y + half)
    return Ring(kind, outer, inner)
