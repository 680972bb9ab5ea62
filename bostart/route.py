"""Wires, contact and via stacks, and port labels, all in nm."""

import klayout.db as db

from bostart.kit import METALS, RULES, VIAS, KitError, layer

CONT = RULES["Cnt.a"]
CONT_SPACE = RULES["Cnt.b"]
VIA = RULES["V1.a"]
VIA_SPACE = RULES["V1.b"]
ENDCAP = RULES["V1.c1"]
TRACK = RULES["Mx.a"]


def box(cell, name, left, bottom, right, top):
    if right <= left or top <= bottom:
        raise KitError(f"empty {name} box ({left}, {bottom}, {right}, {top})")
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(left, bottom, right, top))
    return db.Box(left, bottom, right, top)


def hwire(cell, name, x1, x2, y, width):
    """Horizontal wire centred on y."""
    return box(cell, name, min(x1, x2), y - width // 2, max(x1, x2), y + width - width // 2)


def vwire(cell, name, x, y1, y2, width):
    """Vertical wire centred on x."""
    return box(cell, name, x - width // 2, min(y1, y2), x + width - width // 2, max(y1, y2))


def cut_positions(start, stop, size, space, enclosure):
    """Centres of as many cuts as fit in [start, stop] with the given enclosure."""
    room = stop - start - 2 * enclosure
    if room < size:
        return []
    count = 1 + (room - size) // (size + space)
    used = count * size + (count - 1) * space
    first = start + enclosure + (room - used) // 2 + size // 2
    return [first + index * (size + space) for index in range(count)]


def contacts(cell, area, enclosure_x=70, enclosure_y=70, metal=True):
    """Cont array inside area (a db.Box on Activ or GatPoly), with Metal1 over it."""
    xs = cut_positions(area.left, area.right, CONT, CONT_SPACE, enclosure_x)
    ys = cut_positions(area.bottom, area.top, CONT, CONT_SPACE, enclosure_y)
    if not xs or not ys:
        raise KitError(f"no room for a contact in {area}")
    half = CONT // 2
    for x in xs:
        for y in ys:
            box(cell, "Cont", x - half, y - half, x + half, y + half)
    if metal:
        box(cell, "Metal1", xs[0] - half, ys[0] - half, xs[-1] + half, ys[-1] + half)
    return xs, ys


def via_stack(cell, x, y, lower, upper, columns=1, rows=1):
    """Vias from metal lower to metal upper centred on (x, y), with pads on every metal."""
    first, last = METALS.index(lower), METALS.index(upper)
    if last <= first:
        raise KitError(f"a via stack goes up: {lower} to {upper}")
    pitch = VIA + VIA_SPACE
    width = columns * VIA + (columns - 1) * VIA_SPACE
    height = rows * VIA + (rows - 1) * VIA_SPACE
    left, bottom = x - width // 2, y - height // 2
    for level in range(first, last):
        for column in range(columns):
            for row in range(rows):
                vx, vy = left + column * pitch, bottom + row * pitch
                box(cell, VIAS[level], vx, vy, vx + VIA, vy + VIA)
    for level in range(first, last + 1):
        box(cell, METALS[level], left - ENDCAP, bottom - ENDCAP,
            left + width + ENDCAP, bottom + height + ENDCAP)
    return db.Box(left - ENDCAP, bottom - ENDCAP, left + width + ENDCAP, bottom + height + ENDCAP)


def label(cell, metal, area, text):
    """A port: pin shape and text on metal, inside the drawn metal at area."""
    if metal not in METALS:
        raise KitError(f"ports go on metal, not {metal}")
    drawn = db.Region(cell.begin_shapes_rec(layer(cell.layout(), metal)))
    if not (db.Region(area) - drawn).is_empty():
        raise KitError(f"pin {text} at {area} is not inside {metal} (rule Pin.e)")
    cell.shapes(layer(cell.layout(), metal + ".pin")).insert(area)
    centre = area.center()
    for purpose in (".pin", ".text"):
        cell.shapes(layer(cell.layout(), metal + purpose)).insert(db.Text(text, centre.x, centre.y))

