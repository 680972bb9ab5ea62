"""Reading a built GDS for our own layout checks, and the loop that runs a check over files."""

import math
import os
import sys

import klayout.db as db

from bostart.kit import LAYERS

GDS_MAGIC = b"\x00\x06\x00\x02"  # first record of a GDS stream: HEADER, 6 bytes long


class CannotCheck(Exception):
    """The file cannot be checked; exit 2."""


def dbu_length(layout, nm, stricter):
    """nm as a whole number of database units; off the grid, round towards the stricter side."""
    units = nm / (layout.dbu * 1000)
    nearest = round(units)
    if abs(units - nearest) < 1e-9:
        return int(nearest)
    return math.floor(units) if stricter == "down" else math.ceil(units)


def read_layout(path):
    if not os.path.isfile(path):
        raise CannotCheck("no such file")
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_MAGIC))
    if head != GDS_MAGIC:
        raise CannotCheck("not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotCheck(f"KLayout cannot read it: {str(error).strip()}") from None
    tops = layout.top_cells()
    if not tops:
        raise CannotCheck("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CannotCheck(f"{len(tops)} top cells ({names}); the check wants exactly one")
    return layout, tops[0]


def flat(layout, top, name, layers=LAYERS):
    """The layer, flattened from the top cell and merged; corner-touching polygons stay apart."""
    number, datatype = layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged(True, 0)


def merged(region):
    return region.merged(True, 0)


def polygons(region):
    return [db.Region(polygon) for polygon in merged(region).each()]


class Where:
    def __init__(self, dbu):
        self.dbu = dbu

    def point(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f}) um"

    def centre(self, region):
        box = region.bbox()
        return self.point((box.left + box.right) / 2, (box.bottom + box.top) / 2)

    def span(self, region):
        box = region.bbox()
        return f"{self.point(box.left, box.bottom)} to {self.point(box.right, box.top)}"


def run(name, check, argv):
    """Exit code over all files: 0 every file passed, 1 a violation, 2 a file that could not be checked."""
    if not argv:
        print(f"usage: python3 -m bostart.checks.{name} FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    worst = 0
    for path in argv:
        try:
            problems, summary = check(path)
        except CannotCheck as error:
            print(f"{name}: {path}: cannot check: {error}", file=sys.stderr)
            worst = 2
            continue
        except Exception as error:  # a crash is never a pass
            print(f"{name}: {path}: check crashed: {type(error).__name__}: {error}", file=sys.stderr)
            worst = 2
            continue
        if problems:
            for problem in dict.fromkeys(problems):
                print(f"{name}: {path}: {problem}")
            worst = max(worst, 1)
        else:
            print(f"{name}: {path}: {summary}")
    return worst
