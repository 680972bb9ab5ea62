"""One NMOS in a p-substrate ring."""

from bostart.primitives.row import Block

PORTS = ["d", "g", "s", "vss"]


def build(layout):
    cell = layout.create_cell("ring_nmos")
    block = Block(layout, cell, "nmos", "vss")
    row = block.row("1u", "0.13u", 1, channel=["s", "d"], gate=["g"])
    row.add(0, "M", "s", "d", "g")
    block.draw()
    for net in PORTS:
        block.port(net)
    return cell
