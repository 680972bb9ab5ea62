"""PMOS cascode mirror, 2:3."""

from bostart.primitives.mirror import mirror

PORTS = ["in", "out", "cas", "vdd"]


def build(layout):
    cell = layout.create_cell("mirror_2to3")
    block = mirror(layout, cell, "pmos", w="2u", l="1u", cascode_w="2u", cascode_l="0.5u",
                   ratio=(2, 3), rail="vdd")
    for net in PORTS:
        block.port(net)
    return cell
