"""The bias cell, drawn from its devices in design/sizes.json: NMOS, resistors and PMOS stacked."""

import json
import math
from pathlib import Path

from bostart import kit
from bostart.primitives.devices import GRID, MODELS, device_block
from bostart.primitives.resistors import Resistors
from bostart.primitives.stack import Stack

SIZES = Path(__file__).resolve().parents[2] / "design" / "sizes.json"
# longest rppd unit; longer resistors are drawn as an even number of units in series
LONGEST = 16.0
GENERATORS = {"nmos": (("MCD", "MCT"), "ncas"), "pmos": (("MPT", "MPB"), "pref")}
GENERATOR_ROW = 12


def load(path=SIZES):
    cell = json.loads(Path(path).read_text())["cells"]["bias"]
    return cell["ports"], cell["devices"]


def pieces(length):
    """An even number of unit lengths on the 5 nm grid that add up to length."""
    count = 2 * math.ceil(length / LONGEST / 2)
    steps = round(length / GRID)
    base, extra = divmod(steps, count)
    return [round((base + (1 if index < extra else 0)) * GRID, 3) for index in range(count)]


def resistor_row(layout, cell, resistors):
    """Every resistor as units in series, both of its ends on the bottom tracks."""
    widths = {device["w"] for device in resistors}
    if len(widths) != 1:
        raise kit.KitError(f"resistors of {len(widths)} widths; one row takes one width")
    row = Resistors(layout, cell, w=f"{widths.pop():g}u", l=f"{LONGEST:g}u")
    for device in resistors:
        if device.get("b", 0) != 0 or device["pins"]["bn"] != "vss":
            raise kit.KitError(f"{device['name']}: only straight resistors on the substrate are drawn")
        lengths = pieces(device["l"])
        nodes = [device["pins"]["p"]] + [f"{device['name'].lower()}_{index}" for index in range(1, len(lengths))]
        nodes.append(device["pins"]["n"])
        for index, length in enumerate(lengths):
            first, second = nodes[index], nodes[index + 1]
            bottom, top = (first, second) if index % 2 == 0 else (second, first)
            row.add(bottom, top, f"{length:g}u")
    return row.draw()


def build(layout, path=SIZES):
    ports, devices = load(path)
    cell = layout.create_cell("bias")
    blocks = []
    for kind in ("nmos", "pmos"):
        members = [device for device in devices if MODELS.get(device["model"]) == kind]
        # The ncas and pref generators get blocks of their own, folded into short rows, because
        # their long rows left the middle of the NMOS and PMOS blocks more than 20 um from the
        # rings (LU.b and LU.a).
        generator, name = GENERATORS[kind]
        own = [device for device in members if device["name"].startswith(generator)]
        members = [device for device in members if device not in own]
        if own:
            blocks.append(device_block(layout, layout.create_cell(f"bias_{name}"), kind, own, most=GENERATOR_ROW))
        blocks.append(device_block(layout, layout.create_cell(f"bias_{kind}"), kind, members))
    # the resistors go below, so that the nets between the NMOS and PMOS blocks stay short
    resistors = [device for device in devices if device["model"] == "rppd"]
    if resistors:
        blocks.insert(0, resistor_row(layout, layout.create_cell("bias_rppd"), resistors))

    stack = Stack(layout, cell)
    for block in blocks:
        stack.add(block)
    counts = {}
    for block in blocks:
        for net in set(block.tracks) | {block.ring_net}:
            counts[net] = counts.get(net, 0) + 1
    stack.join(sorted(net for net, count in counts.items() if count > 1))
    for net in ports:
        stack.port(net)
    return cell
