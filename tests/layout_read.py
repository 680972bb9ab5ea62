"""Reads a built cell back from its GDS: transistor units, their gates and nets, and the guard ring."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bostart.kit import LAYERS

# contact and metal stack, bottom to top
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
PINS = ["Metal1.pin", "Metal2.pin", "Metal3.pin"]


class Unreadable(Exception):
    pass


@dataclass
class Gate:
    box: db.Box
    area: int
    net: str


@dataclass
class Unit:
    kind: str
    activ: db.Box
    gates: list
    pieces: list

    @property
    def gate_nets(self):
        return {gate.net for gate in self.gates}

    # source and drain alternate from the left, source first, as the rows draw them
    @property
    def source(self):
        return set(self.pieces[0::2])

    @property
    def drain(self):
        return set(self.pieces[1::2])


def load(path):
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}") from None
    # figures are in database units, which must be 1 nm
    if abs(layout.dbu - 0.001) > 1e-9:
        raise Unreadable(f"{path}: database unit {layout.dbu} um, not 1 nm")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells")
    return layout, tops[0]


def flat(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def read(path):
    """Units left to right, bottom row first, and the holes of the ptap (nmos) and ntap (pmos) rings."""
    layout, top = load(path)
    layout.flatten(top.cell_index(), -1, True)

    activ = flat(layout, top, "Activ")
    poly = flat(layout, top, "GatPoly")
    psd = flat(layout, top, "pSD")
    nwell = flat(layout, top, "NWell")
    diffusion = activ - poly
    taps = {"nmos": ((diffusion & psd) - nwell).merged(), "pmos": ((diffusion & nwell) - psd).merged()}

    # connectivity
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {"GatPoly": l2n.make_layer(layout.layer(*LAYERS["GatPoly"]), "GatPoly")}
    layers["Activ"] = l2n.make_layer(layout.layer(*LAYERS["Activ"]), "Activ")
    layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
    l2n.register(layers["diffusion"], "diffusion")
    for name in STACK:
        layers[name] = l2n.make_layer(layout.layer(*LAYERS[name]), name)
    for name in ["GatPoly", "diffusion"] + STACK:
        l2n.connect(layers[name])
    l2n.connect(layers["GatPoly"], layers["Cont"])
    l2n.connect(layers["diffusion"], layers["Cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    for pin in PINS:
        texts = l2n.make_text_layer(layout.layer(*LAYERS[pin]), pin)
        l2n.connect(layers[pin.split(".")[0]], texts)
    l2n.extract_netlist()

    def net(layer, polygon):
        probe = l2n.probe_net(layers[layer], point_in(polygon))
        if probe is None:
            raise Unreadable(f"{path}: no net on {layer} at {polygon.bbox()}")
        return probe.expanded_name()

    units = []
    for island in activ.not_interacting(taps["nmos"] + taps["pmos"]).each():
        area = db.Region(island)
        kind = "nmos" if area.inside(nwell).is_empty() else "pmos"
        gates = sorted(((area & poly).merged().each()), key=lambda gate: gate.bbox().left)
        pieces = sorted(((area - poly).merged().each()), key=lambda piece: piece.bbox().left)
        units.append(Unit(kind, island.bbox(),
                          [Gate(gate.bbox(), gate.area(), net("GatPoly", gate)) for gate in gates],
                          [net("diffusion", piece) for piece in pieces]))
    if not units:
        raise Unreadable(f"{path}: no transistor")

    rows = {}
    for unit in units:
        rows.setdefault(unit.activ.bottom, []).append(unit)
    rows = [sorted(rows[y], key=lambda unit: unit.activ.left) for y in sorted(rows)]
    holes = {kind: tap.holes() for kind, tap in taps.items()}
    return rows, holes


def point_in(polygon):
    """A point strictly inside polygon, so probing never lands on an edge."""
    if polygon.is_box():
        return polygon.bbox().center()
    for trapezoid in db.Region(polygon).decompose_trapezoids().each():
        return trapezoid.bbox().center()
    raise Unreadable(f"no inside point in {polygon.bbox()}")


def centroid(gates):
    total = sum(gate.area for gate in gates)
    x = sum(gate.area * gate.box.center().x for gate in gates) / total
    y = sum(gate.area * gate.box.center().y for gate in gates) / total
    return x, y


def groups(units, key):
    """Gate count, area and centroid of units grouped by key(unit), a net name."""
    found = {}
    for unit in units:
        found.setdefault(key(unit), []).append(unit)
    figures = {}
    for name, members in found.items():
        gates = [gate for unit in members for gate in unit.gates]
        figures[name] = {"units": len(members), "area": sum(gate.area for gate in gates),
                         "centroid": centroid(gates)}
    return figures


def name_of(nets):
    """The net, or the names of several nets joined by a slash."""
    return "/".join(sorted(nets))


def figures(path):
    """The measurements the tests compare, from one GDS; lengths in nm, areas in nm2."""
    rows, holes = read(path)
    units = [unit for row in rows for unit in row]

    measured = {
        "by_gate": groups(units, lambda unit: name_of(unit.gate_nets)),
        "outside_ring": [unit.activ for unit in units
                         if db.Region(unit.activ).inside(holes[unit.kind]).is_empty()],
        "rows": [],
    }
    for row in rows:
        lefts = [unit.activ.left for unit in row]
        measured["rows"].append({
            "units": [{"left": unit.activ.left, "bottom": unit.activ.bottom, "gates": unit.gate_nets,
                       "source": name_of(unit.source), "drain": name_of(unit.drain)} for unit in row],
            "steps": [b - a for a, b in zip(lefts, lefts[1:])],
            "by_drain": groups(row, lambda unit: name_of(unit.drain)),
            "lengths": {gate.box.width() for unit in row for gate in unit.gates},
            "fingers": {gate.box.height() for unit in row for gate in unit.gates},
        })
    return measured
