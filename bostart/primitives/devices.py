"""Transistors of one kind from a device list, finger by finger in common-centroid rows inside one ring."""

from bostart import kit
from bostart.primitives.row import Block

# finger to finger in a row, on top of the finger's own width
SPACE = 600
RAILS = {"nmos": "vss", "pmos": "vdd"}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
GRID = kit.GRID_NM / 1000


def microns(value):
    return f"{value:g}u"


def centroid_order(counts):
    """Names repeated by their counts, in an order that mirrors about the middle.

    Half of every device's fingers go left in turns, largest count first, the odd ones in the
    middle, and the right half is the left half reversed, so every device's centroid is the row's.
    """
    for name, count in counts.items():
        if not isinstance(count, int) or count < 1:
            raise kit.KitError(f"{name} has {count} fingers")
    left = []
    remaining = {name: count // 2 for name, count in counts.items()}
    while any(remaining.values()):
        for name in sorted(remaining, key=lambda key: (-remaining[key], list(counts).index(key))):
            if remaining[name]:
                left.append(name)
                remaining[name] -= 1
    middle = [name for name, count in counts.items() if count % 2]
    return left + middle + left[::-1]


def finger(device):
    width = device["w"] / device["ng"]
    if abs(round(width / GRID) * GRID - width) > 1e-9:
        raise kit.KitError(f"{device['name']}: a finger of {width:g} um is off the 5 nm grid")
    return round(width, 3)


def device_block(layout, cell, kind, devices, most=None):
    """A Block with one row per finger geometry (w per finger, l), every device split into its fingers.

    Each device is a dict as in design/sizes.json: name, model, pins (d, g, s, b), w and l in um, ng.
    The bulk must be the ring's rail. LVS merges the fingers back into the device. With most given,
    a geometry of more fingers than that continues in further rows.
    """
    rail = RAILS[kind]
    groups = {}
    for device in devices:
        if MODELS.get(device["model"]) != kind:
            raise kit.KitError(f"{device['name']} is a {device['model']}, not {kind}")
        if device["pins"]["b"] != rail:
            raise kit.KitError(f"{device['name']} has its bulk on {device['pins']['b']}, not the ring's {rail}")
        groups.setdefault((finger(device), device["l"]), []).append(device)
    if not groups:
        raise kit.KitError(f"no {kind} device for {cell.name}")

    block = Block(layout, cell, kind, rail)
    rows = 0
    for (width, length), members in groups.items():
        by_name = {device["name"]: device for device in members}
        order = centroid_order({device["name"]: device["ng"] for device in members})
        size = most or len(order)
        for start in range(0, len(order), size):
            chunk = order[start:start + size]
            channel, gate = [], []
            for device in members:
                if device["name"] not in chunk:
                    continue
                for pin, nets in (("s", channel), ("d", channel), ("g", gate)):
                    if device["pins"][pin] not in nets:
                        nets.append(device["pins"][pin])
            row = block.row(microns(width), microns(length), 1, channel=channel, gate=gate,
                            facing="up" if rows % 2 == 0 else "down")
            rows += 1
            pitch = row.width + SPACE
            for position, name in enumerate(chunk):
                pins = by_name[name]["pins"]
                row.add(position * pitch, name, pins["s"], pins["d"], pins["g"])
    block.draw()
    return block
