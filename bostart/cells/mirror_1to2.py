"""NMOS cascode mirror, 1:2."""

from bostart.primitives.mirror import mirror

PORTS = ["in", "out", "cas", "vss"]


def build(layout):
    cell = layout.create_cell("mirror_1to2")
    block = mirror(layout, cell, "nmos", w="2u", l="1u", cascode_w="2u", cascode_l="0.5u",
                   ratio=(1, 2), rail="vss")
    for net in PORTS:
        block.port(net)
    return cell
