"""Synthetic guard-ring layouts for the ring check, written as GDS into a given folder."""

import klayout.db as db

import gds_writer

# written out here, not taken from bostart.kit, so a wrong number in kit.py shows up as a failure
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0)}

BAND = 300
CONT = 160
PITCH = 340
HOLE_W = 15 * PITCH - BAND    # 4800: centre line sides are whole multiples of the pitch
HOLE_H = 12 * PITCH - BAND    # 3780
PSD_OVER_PTAP = 30
NWELL_OVER_NTAP = 240


def _layout():
    return gds_writer.layout()


def _put(layout, cell, name, region):
    gds_writer.put(layout, cell, LAYERS, name, region)


def _write(layout, folder, name):
    return gds_writer.write(layout, folder, name)


def _gap_box(side, x, y, width):
    """A box cutting straight across the middle of one side of the ring, width nm long."""
    left, bottom, right, top = x - BAND, y - BAND, x + HOLE_W + BAND, y + HOLE_H + BAND
    mid_x, mid_y = (left + right) // 2, (bottom + top) // 2
    lo = -(width // 2)
    hi = lo + width
    return {
        "bottom": db.Box(mid_x + lo, bottom, mid_x + hi, y),
        "top": db.Box(mid_x + lo, y + HOLE_H, mid_x + hi, top),
        "left": db.Box(left, mid_y + lo, x, mid_y + hi),
        "right": db.Box(x + HOLE_W, mid_y + lo, right, mid_y + hi),
    }[side]


def _contact_centres(x, y):
    """Centres on the band's centre line, PITCH apart, corners included, with the side they sit on."""
    x0, y0, x1, y1 = x - BAND // 2, y - BAND // 2, x + HOLE_W + BAND // 2, y + HOLE_H + BAND // 2
    centres = {}
    for i in range((x1 - x0) // PITCH + 1):
        centres.setdefault((x0 + i * PITCH, y0), "bottom")
        centres.setdefault((x0 + i * PITCH, y1), "top")
    for j in range((y1 - y0) // PITCH + 1):
        centres.setdefault((x0, y0 + j * PITCH), "left")
        centres.setdefault((x1, y0 + j * PITCH), "right")
    return centres


def draw_ring(layout, cell, kind="ptap", x=0, y=0, gap=None, gap_width=500, gap_on="Activ",
              bare_side=None, transistors=1, missing=0, nudge=0, neck=False, band_width=BAND):
    """One ring with its transistors in cell; returns the gap's centre in um, or None.

    gap: side to cut ("bottom", "right", "top", "left"); gap_on "Activ" cuts Activ and Metal1,
    "Metal1" cuts Metal1 only. bare_side: side whose contacts are left out (corners stay).
    missing: contacts left out in the middle of the bottom side; nudge moves the next one along
    the side by that many nm, to widen the contact-free stretch a little. neck: the gap keeps a
    1 nm strip of its side along the outer edge, so the ring hangs together by a thread.
    band_width: a narrower band, with the contacts still on the centre line of a full one.
    """
    assert kind in ("ptap", "ntap") and gap_on in ("Activ", "Metal1")
    hole = db.Box(x, y, x + HOLE_W, y + HOLE_H)
    band = db.Region(hole.enlarged(band_width, band_width)) - db.Region(hole)
    cut = db.Region(_gap_box(gap, x, y, gap_width)) if gap else db.Region()
    if neck:
        strip = cut.bbox()
        cut -= db.Region(db.Box(strip.left, strip.bottom, strip.right, strip.bottom + 1))
    activ = band - cut if gap_on == "Activ" else band
    metal1 = band - cut
    _put(layout, cell, "Activ", activ)
    _put(layout, cell, "Metal1", metal1)
    if kind == "ptap":
        _put(layout, cell, "pSD", activ.sized(PSD_OVER_PTAP))
    else:
        _put(layout, cell, "NWell", db.Region(hole.enlarged(BAND + NWELL_OVER_NTAP, BAND + NWELL_OVER_NTAP)))
    centres = _contact_centres(x, y)
    bottom = sorted(centre for centre, side in centres.items() if side == "bottom")
    first = len(bottom) // 2 - missing // 2
    for centre in bottom[first:first + missing]:
        del centres[centre]
    if missing and nudge:
        after = bottom[first + missing]
        del centres[after]
        centres[(after[0] + nudge, after[1])] = "bottom"
    contacts = db.Region()
    for (cx, cy), side in centres.items():
        corner = (cx in (x - BAND // 2, x + HOLE_W + BAND // 2)
                  and cy in (y - BAND // 2, y + HOLE_H + BAND // 2))
        if side == bare_side and not corner:
            continue
        contacts.insert(db.Box(cx - CONT // 2, cy - CONT // 2, cx + CONT // 2, cy + CONT // 2))
    _put(layout, cell, "Cont", contacts.not_overlapping(cut))
    for i in range(transistors):
        draw_transistor(layout, cell, "nmos" if kind == "ptap" else "pmos", x + 1000 + 2000 * i, y + 1000)
    if not gap:
        return None
    centre = _gap_box(gap, x, y, gap_width).center()
    return (centre.x / 1000, centre.y / 1000)


def draw_transistor(layout, cell, device, x, y, w=1000, length=130):
    """Activ w x 1000 nm at (x, y) with a GatPoly stripe across it; pSD over a pmos."""
    activ = db.Box(x, y, x + 1000, y + w)
    mid = x + 500
    _put(layout, cell, "Activ", db.Region(activ))
    stripe = db.Box(mid - length // 2, y - 180, mid + length // 2, y + w + 180)
    _put(layout, cell, "GatPoly", db.Region(stripe))
    if device == "pmos":
        _put(layout, cell, "pSD", db.Region(activ.enlarged(180, 180)))


def ring_case(folder, name="ring", **options):
    """A file with one ring (options as draw_ring); returns (path, gap centre in um or None)."""
    layout = _layout()
    top = layout.create_cell("TOP")
    gap = draw_ring(layout, top, **options)
    return _write(layout, folder, name), gap


def two_rings_case(folder, name="two_rings", open_ring=None, open_first=True, as_cells=False):
    """Two ptap rings side by side; open_ring "Activ" or "Metal1" cuts one of them.

    open_first: the open ring's shapes (or its child cell and instance) go into the file first.
    as_cells: each ring is its own child cell placed in TOP; otherwise both are flat in TOP.
    Returns (path, gap centre in um or None).
    """
    layout = _layout()
    top = layout.create_cell("TOP")
    left, right = 0, HOLE_W + 2 * BAND + 3000
    order = [("open", left), ("closed", right)] if open_first else [("closed", left), ("open", right)]
    gap = None
    for role, x in order:
        cut = {"gap": "bottom", "gap_on": open_ring} if role == "open" and open_ring else {}
        if as_cells:
            child = layout.create_cell(f"RING_{role.upper()}")
            found = draw_ring(layout, child, x=0, **cut)
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(x, 0))))
            if found:
                found = (found[0] + x / 1000, found[1])
        else:
            found = draw_ring(layout, top, x=x, **cut)
        gap = gap or found
    return _write(layout, folder, name), gap


def lone_gate_case(folder, name="lone_gate"):
    """A closed ptap ring, and an NMOS 55 um away from any tap."""
    layout = _layout()
    top = layout.create_cell("TOP")
    draw_ring(layout, top)
    draw_transistor(layout, top, "nmos", 60000, 0)
    return _write(layout, folder, name), (60.5, 0.5)


def no_ring_case(folder, name="no_ring"):
    """One NMOS and one plain tap square, no ring."""
    layout = _layout()
    top = layout.create_cell("TOP")
    draw_transistor(layout, top, "nmos", 0, 0)
    tap = db.Region(db.Box(3000, 0, 3300, 300))
    _put(layout, top, "Activ", tap)
    _put(layout, top, "pSD", tap.sized(PSD_OVER_PTAP))
    return _write(layout, folder, name)


def garbled_case(folder, name="garbled", size=4096, seed=1):
    return gds_writer.garbled(folder, name, size, seed)


def truncated_case(folder, name="truncated"):
    good, _ = ring_case(folder, name=f"{name}_whole")
    return gds_writer.truncated(good, folder, name)


def ring_and_tap_case(folder, tap_first, name="ring_and_tap"):
    """An open ptap ring and a lone tap square 3 um outside it, in either order in the file."""
    layout = _layout()
    top = layout.create_cell("TOP")
    tap = db.Region(db.Box(HOLE_W + BAND + 3000, 0, HOLE_W + BAND + 3300, 300))
    if tap_first:
        _put(layout, top, "Activ", tap)
        _put(layout, top, "pSD", tap.sized(PSD_OVER_PTAP))
    gap = draw_ring(layout, top, gap="left")
    if not tap_first:
        _put(layout, top, "Activ", tap)
        _put(layout, top, "pSD", tap.sized(PSD_OVER_PTAP))
    return _write(layout, folder, name), gap
