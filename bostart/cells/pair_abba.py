"""NMOS pair, ABBA in one row."""

from bostart.primitives.diffpair import diffpair

PORTS = ["da", "db", "ga", "gb", "s", "vss"]


def build(layout):
    cell = layout.create_cell("pair_abba")
    block = diffpair(layout, cell, "nmos", w="2u", l="0.5u", ng=2, units=2, rows=1, bulk="vss")
    for net in PORTS:
        block.port(net)
    return cell
