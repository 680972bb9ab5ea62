"""Writing small test layouts as GDS, with the layer numbers each case file gives."""

import random
from pathlib import Path

import klayout.db as db


def layout():
    made = db.Layout()
    made.dbu = 0.001
    return made


def put(made, cell, layers, name, box):
    cell.shapes(made.layer(*layers[name])).insert(box)


def write(made, folder, name):
    path = Path(folder) / f"{name}.gds"
    made.write(str(path))
    return path


def garbled(folder, name, size, seed):
    """Random bytes in a file named .gds."""
    path = Path(folder) / f"{name}.gds"
    path.write_bytes(random.Random(seed).randbytes(size))
    return path


def truncated(whole, folder, name):
    """A real GDS cut off in the middle."""
    data = Path(whole).read_bytes()
    path = Path(folder) / f"{name}.gds"
    path.write_bytes(data[: len(data) // 2])
    return path
