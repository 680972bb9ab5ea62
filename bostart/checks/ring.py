"""Guard-ring check: every gate inside a closed tap ring of its own kind."""

import math
import sys

import klayout.db as db

from bostart.checks.gds import Where, dbu_length, flat, merged, polygons, read_layout, run
from bostart.kit import RULES

NAME = "ring"

# exit codes: 0 every file passed, 1 a gap or an unguarded gate, 2 a file that could not be checked
CONTACT_REACH_NM = 600          # every part of a band lies within this of one of its contacts
NEAR_NM = RULES["LU.b"]         # a tap farther than this from a gate is not "near" it
BAND_NM = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]  # a band must hold a contact with its Activ enclosure


def min_thickness(component):
    """Smallest width of a tap component, in dbu."""
    box = component.bbox()
    reach = max(box.width(), box.height()) + 1
    pairs = component.width_check(reach, metrics=db.Metrics.Projection)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        return min(box.width(), box.height())
    return min(distances)


def frame_of(component):
    """The bounding box of a component minus that box shrunk by the component's band width."""
    box = component.bbox()
    width = min_thickness(component)
    outer = db.Region(box)
    return outer - outer.sized(-width)


def distance(a, b):
    """Smallest distance in dbu between the polygons of region a and of region b (0 if they meet)."""
    if not (a & b).is_empty() or not a.inside(b).is_empty() or not b.inside(a).is_empty():
        return 0.0
    best = math.inf
    edges_a = [edge for polygon in a.each() for edge in polygon.each_edge()]
    edges_b = [edge for polygon in b.each() for edge in polygon.each_edge()]
    for ea in edges_a:
        for eb in edges_b:
            for point, edge in ((ea.p1, eb), (ea.p2, eb), (eb.p1, ea), (eb.p2, ea)):
                best = min(best, edge.euclidian_distance(point))
    return best


class Ring:
    def __init__(self, kind, band, metal1, contacts, reach, width):
        self.kind = kind
        self.band = band
        self.holes = merged(band.holes())
        self.band_metal1 = merged(metal1 & band)
        self.metal1_closed = self._metal1_around_hole()
        own = contacts.inside(band)
        self.bare = merged(band - own.sized(reach)) if not own.is_empty() else band.dup()

        # a loop that hangs together by a sliver is no ring
        self.narrow = {}
        for layer, region in (("Activ", band), ("Metal1", self.band_metal1)):
            pinch = region.width_check(width, metrics=db.Metrics.Projection).polygons()
            if not pinch.is_empty():
                self.narrow[layer] = merged(pinch)
        self.closed = self.metal1_closed and self.bare.is_empty() and not self.narrow

    def _metal1_around_hole(self):
        """True if Metal1 over the band encloses every hole of the band."""
        if self.band_metal1.is_empty():
            return False
        metal_holes = merged(self.band_metal1.holes())
        return (self.holes - metal_holes).is_empty()


def tap_layers(layout, top):
    activ = flat(layout, top, "Activ")
    gatpoly = flat(layout, top, "GatPoly")
    psd = flat(layout, top, "pSD")
    nwell = flat(layout, top, "NWell")
    diffusion = activ - gatpoly
    taps = {
        "ptap": merged((diffusion & psd) - nwell),
        "ntap": merged((diffusion & nwell) - psd),
    }
    gates = merged(gatpoly & activ)
    gate_kinds = {
        "NMOS": ("ptap", merged(gates - nwell)),
        "PMOS": ("ntap", merged(gates & nwell)),
    }
    return taps, gate_kinds


def check(path):
    """Problems found in one file (list of text lines) and the summary for a pass."""
    layout, top = read_layout(path)
    where = Where(layout.dbu)
    reach = dbu_length(layout, CONTACT_REACH_NM, "down")
    near = dbu_length(layout, NEAR_NM, "up")
    width = dbu_length(layout, BAND_NM, "up")
    taps, gate_kinds = tap_layers(layout, top)
    metal1 = flat(layout, top, "Metal1")
    contacts = flat(layout, top, "Cont")

    problems = []
    rings = []
    for kind, tap in taps.items():
        for component in polygons(tap.with_holes(1, None)):
            ring = Ring(kind, component, metal1, contacts, reach, width)
            rings.append(ring)
            if not ring.metal1_closed:
                gaps = polygons((ring.band & frame_of(ring.band)) - metal1)
                if not gaps:
                    gaps = polygons(ring.band - ring.band_metal1)
                for gap in gaps:
                    problems.append(f"gap in {kind} ring on Metal1 near {where.centre(gap)}")
                if not gaps:
                    problems.append(f"{kind} ring around {where.centre(ring.band)} is not closed "
                                    f"on Metal1 (gap not located)")
            for layer, pinch in ring.narrow.items():
                for place in polygons(pinch):
                    problems.append(f"{kind} ring narrower than {BAND_NM / 1000:.3f} um on {layer} "
                                    f"near {where.centre(place)}")
            for stretch in polygons(ring.bare):
                problems.append(f"no contacts on {kind} ring near {where.centre(stretch)} "
                                f"(contact-free stretch {where.span(stretch)})")

    gates_total = 0
    for gate_kind, (kind, gates) in gate_kinds.items():
        closed_holes = db.Region()
        for ring in rings:
            if ring.kind == kind and ring.closed:
                closed_holes += ring.holes
        gates_total += gates.count()
        unguarded = gates.not_inside(closed_holes)
        for gate in polygons(unguarded):
            problems.extend(locate(where, kind, gate_kind, gate, taps[kind], rings, near))

    closed = [ring for ring in rings if ring.closed]
    if not rings:
        problems.append("no guard ring (no ptap or ntap shape forms a closed loop)")
    elif not closed and not problems:
        problems.append("no closed guard ring")
    summary = (f"{len(closed)} ring{'s' if len(closed) != 1 else ''} closed, "
               f"{gates_total} gate{'s' if gates_total != 1 else ''} guarded")
    return problems, summary


def locate(where, kind, gate_kind, gate, tap, rings, near):
    """Messages placing the gap that leaves this gate unguarded."""
    around = [ring for ring in rings if ring.kind == kind and not gate.inside(ring.holes).is_empty()]
    if around:
        # its rings are loops on Activ; their Metal1 and contact faults are reported with the ring
        return [f"{gate_kind} gate at {where.centre(gate)} is inside a {kind} ring that is not "
                f"closed on Metal1 or lacks contacts"]
    candidates = polygons(tap.interacting(gate.sized(near)))
    scored = sorted(((distance(gate, c), i, c) for i, c in enumerate(candidates)), key=lambda t: t[:2])
    scored = [entry for entry in scored if entry[0] <= near]
    if not scored:
        return [f"no {kind} ring around {gate_kind} gate at {where.centre(gate)}"]
    component = scored[0][2]
    gaps = polygons(frame_of(component) - component)
    if not gaps:
        return [f"no {kind} ring around {gate_kind} gate at {where.centre(gate)} (nearest {kind} "
                f"at {where.centre(component)} does not enclose it)"]
    return [f"gap in {kind} ring on Activ near {where.centre(gap)} (unguarded {gate_kind} gate at "
            f"{where.centre(gate)})" for gap in gaps]


def main(argv):
    return run(NAME, check, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
