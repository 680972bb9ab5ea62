"""Latch-up check: every part of N+ Activ outside NWell within LU.b of a substrate tie."""

import math
import sys

import klayout.db as db

from bostart.checks.gds import CannotCheck, Where, flat, merged, polygons, read_layout, run
from bostart.checks.ring import tap_layers
from bostart.kit import RULES

NAME = "latchup"
LIMIT_NM = RULES["LU.b"]

# The reach of a tie is its Minkowski sum with a disk, drawn as a polygon of this many corners
# with each corner rounded towards the centre. Along the axes the reach is exact, and off the axes
# it falls short by less than 2 nm at the LU.b distance, so the check can only err on the strict side.
DISK_CORNERS = 1024


def hull(points):
    """Convex hull, counter-clockwise from the lowest point, without collinear corners."""
    points = sorted(set(points))
    if len(points) < 3:
        return points

    def turn(o, a, b):
        return (a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0])

    lower, upper = [], []
    for point in points:
        while len(lower) >= 2 and turn(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and turn(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    ring = lower[:-1] + upper[:-1]
    start = min(range(len(ring)), key=lambda index: (ring[index][1], ring[index][0]))
    return ring[start:] + ring[:start]


def disk(radius):
    return hull((int(radius * math.cos(2 * math.pi * step / DISK_CORNERS)),
                 int(radius * math.sin(2 * math.pi * step / DISK_CORNERS)))
                for step in range(DISK_CORNERS))


def convex_sum(first, second):
    """Minkowski sum of two convex hulls as given by hull(), by merging their edges by angle."""
    if len(first) < 3 or len(second) < 3:
        return hull((a[0] + b[0], a[1] + b[1]) for a in first for b in second)
    result = []
    i = j = 0
    while i < len(first) or j < len(second):
        a, b = first[i % len(first)], second[j % len(second)]
        result.append((a[0] + b[0], a[1] + b[1]))
        next_a, next_b = first[(i + 1) % len(first)], second[(j + 1) % len(second)]
        cross = (next_a[0] - a[0]) * (next_b[1] - b[1]) - (next_a[1] - a[1]) * (next_b[0] - b[0])
        if cross >= 0 and i < len(first):
            i += 1
        if cross <= 0 and j < len(second):
            j += 1
    return result


def convex_pieces(region):
    """The region cut into convex pieces, each as a hull (KLayout's own Minkowski sum is slow here)."""
    pieces = []
    for polygon in region.each():
        for piece in polygon.decompose_convex():
            pieces.append(hull((point.x, point.y) for point in piece.each_point()))
    return pieces


def uncovered(nplus, ties, pieces, radius):
    """The parts of nplus farther than radius (dbu) from every tie."""
    if radius == 0:
        return merged(nplus - ties)
    circle = disk(radius)
    reach = db.Region()
    for piece in pieces:
        reach.insert(db.Polygon([db.Point(x, y) for x, y in convex_sum(piece, circle)]))
    return merged(nplus - merged(reach))


def worst_distance(nplus, ties, pieces):
    """Smallest radius in dbu that leaves no part of nplus uncovered, and the parts just outside it."""
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 2
    if uncovered(nplus, ties, pieces, low).is_empty():
        return 0, db.Region()
    if not uncovered(nplus, ties, pieces, high).is_empty():
        raise CannotCheck("ties grown across the whole layout still leave N+ Activ uncovered")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, pieces, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(nplus, ties, pieces, low)


def farthest_place(where, parts):
    # several parts can tie for the worst; take the lowest, then leftmost, so the answer
    # does not depend on the order of shapes in the file
    pieces = sorted(polygons(parts), key=lambda piece: (piece.bbox().bottom, piece.bbox().left))
    return where.centre(pieces[0])


def check(path):
    layout, top = read_layout(path)
    where = Where(layout.dbu)
    limit = LIMIT_NM / (layout.dbu * 1000)

    activ = flat(layout, top, "Activ")
    if activ.is_empty():
        raise CannotCheck("no Activ shapes")
    gatpoly = flat(layout, top, "GatPoly")
    psd = flat(layout, top, "pSD")
    nwell = flat(layout, top, "NWell")
    nplus = merged(activ - gatpoly - psd - nwell)
    taps, _ = tap_layers(layout, top)
    ties = taps["ptap"]

    if nplus.is_empty():
        return [], "no N+ Activ outside NWell"
    if ties.is_empty():
        first = polygons(nplus)[0]
        return [f"no substrate tie (ptap) for the N+ Activ at {where.centre(first)}"], ""

    pieces = convex_pieces(ties)
    distance, parts = worst_distance(nplus, ties, pieces)
    um = distance * layout.dbu
    place = farthest_place(where, parts) if not parts.is_empty() else where.centre(nplus)
    if distance > limit:
        count = len(polygons(uncovered(nplus, ties, pieces, math.floor(limit))))
        return [f"N+ Activ {um:.3f} um from the nearest substrate tie at {place}, past LU.b "
                f"{LIMIT_NM / 1000:.3f} um ({count} area{'s' if count != 1 else ''} past it)"], ""
    return [], (f"worst N+ Activ {um:.3f} um from a substrate tie at {place}, "
                f"within LU.b {LIMIT_NM / 1000:.3f} um")


def main(argv):
    return run(NAME, check, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
