"""One PMOS in an n-well ring."""

from bostart.primitives.row import Block

PORTS = ["d", "g", "s", "vdd"]


def build(layout):
    cell = layout.create_cell("ring_pmos")
    block = Block(layout, cell, "pmos", "vdd")
    row = block.row("4u", "0.2u", 2, channel=["s", "d"], gate=["g"])
    row.add(0, "M", "s", "d", "g")
    block.draw()
    for net in PORTS:
        block.port(net)
    return cell
