"""PMOS pair, crossed over two rows."""

from bostart.primitives.diffpair import diffpair

PORTS = ["da", "db", "ga", "gb", "s", "vdd"]


def build(layout):
    cell = layout.create_cell("pair_cross")
    block = diffpair(layout, cell, "pmos", w="3u", l="0.3u", ng=2, units=2, rows=2, bulk="vdd")
    for net in PORTS:
        block.port(net)
    return cell
