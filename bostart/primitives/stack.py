"""Blocks stacked bottom to top in one cell, the nets they share joined by Metal3 columns on the left."""

import klayout.db as db

from bostart import kit, route
from bostart.primitives.row import HALF_PAD, RISER_PITCH

# ring to ring, enough for an NWell beside a substrate tie
GAP = 2000
# first column clear of the leftmost ring
CLEAR = 700


class Stack:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.parts = []
        self.columns = {}

    def add(self, block):
        """A drawn block, whose own cell goes above the blocks added before it."""
        if block.ring is None:
            raise kit.KitError(f"block in {block.cell.name} is not drawn")
        area = block.cell.bbox()
        if self.parts:
            below = max(part_area.top + offset for _, offset, part_area in self.parts)
            offset = below + GAP - area.bottom
        else:
            offset = -area.bottom
        # a block's box can end off the grid (an implant's edge), and its contents must not follow it there
        offset = -(-offset // kit.GRID_NM) * kit.GRID_NM
        kit.place(self.cell, block.cell, 0, offset)
        self.parts.append((block, offset, area))
        return offset

    def left(self):
        return min(area.left for _, _, area in self.parts)

    def reach(self, block, offset, net):
        """Where a column meets the block on net: (track y, x of the track's left end), in this cell."""
        if net in block.tracks:
            y = min(block.tracks[net])
            xs = list(block.taps.get((net, y), []))
            if net in block.risers:
                xs.append(block.risers[net])
            if net == block.ring_net:
                xs.append(block.ring.left_x)
            return y + offset, min(xs)
        if net == block.ring_net:
            y = block.ring.bottom_y + offset
            route.via_stack(self.cell, block.ring.left_x, y, "Metal1", "Metal2")
            return y, block.ring.left_x
        return None

    def join(self, nets):
        """One Metal3 column per net, tied by Metal2 to a track of every block that carries the net."""
        if not self.parts:
            raise kit.KitError("nothing to join in an empty stack")
        for net in nets:
            if net in self.columns:
                raise kit.KitError(f"net {net} is joined twice")
            x = self.left() - CLEAR - len(self.columns) * RISER_PITCH
            ys = []
            for block, offset, _ in self.parts:
                found = self.reach(block, offset, net)
                if found is None:
                    continue
                y, end = found
                route.hwire(self.cell, "Metal2", x - HALF_PAD, end, y, route.TRACK)
                route.via_stack(self.cell, x, y, "Metal2", "Metal3")
                ys.append(y)
            if len(ys) < 2:
                raise kit.KitError(f"net {net} reaches {len(ys)} block, so there is nothing to join")
            route.vwire(self.cell, "Metal3", x, min(ys), max(ys), route.TRACK)
            self.columns[net] = (x, sorted(ys))

    def port(self, net, name=None):
        """Label net on its column, else on the first block's track or ring that carries it."""
        name = name or net
        if net in self.columns:
            x, ys = self.columns[net]
            route.label(self.cell, "Metal3", db.Box(x - 100, ys[0] - 100, x + 100, ys[0] + 100), name)
            return
        for block, offset, _ in self.parts:
            if net in block.tracks:
                y, x = self.reach(block, offset, net)
                route.label(self.cell, "Metal2", db.Box(x - 100, y - 100, x + 100, y + 100), name)
                return
            if net == block.ring_net:
                x, y = block.ring.left_x, block.ring.bottom_y + offset
                route.label(self.cell, "Metal1", db.Box(x - 100, y - 100, x + 100, y + 100), name)
                return
        raise kit.KitError(f"no block carries net {net}")
