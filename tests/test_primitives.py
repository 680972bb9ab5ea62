"""Geometry of the primitive test cells, read back from freshly built GDS."""

import functools
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import builds  # noqa: E402
from bostart.kit import GRID_NM, layer  # noqa: E402
from layout_read import figures, load  # noqa: E402

# bulk net, and gate length and finger width in nm of every row, bottom row first
CELLS = {
    "pair_abba": {"bulk": "vss", "rows": [(500, 1000)]},
    "pair_cross": {"bulk": "vdd", "rows": [(300, 1500), (300, 1500)]},
    "mirror_1to2": {"bulk": "vss", "rows": [(1000, 1000), (500, 1000)], "ratio": (1, 2)},
    "mirror_2to3": {"bulk": "vdd", "rows": [(1000, 1000), (500, 1000)], "ratio": (2, 3)},
    "ring_nmos": {"bulk": "vss", "rows": [(130, 1000)]},
    "ring_pmos": {"bulk": "vdd", "rows": [(200, 2000)]},
}
PAIRS = ["pair_abba", "pair_cross"]
MIRRORS = ["mirror_1to2", "mirror_2to3"]
ARRAYS = PAIRS + MIRRORS


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell built once into the session's own folder, in parallel."""
    folder = tmp_path_factory.mktemp("gds")
    runs = {}
    for name in CELLS:
        path = folder / f"{name}.gds"
        scratch = tmp_path_factory.mktemp(f"tmp_{name}")
        runs[name] = path, subprocess.Popen(builds.command(name, path), cwd=ROOT,
                                            env=builds.environment(scratch), text=True,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    results = {}
    for name, (path, run) in runs.items():
        try:
            output, _ = run.communicate(timeout=600)
        except subprocess.TimeoutExpired:
            run.kill()
            output, _ = run.communicate()
        if run.returncode or not path.is_file():
            results[name] = f"klayout exit {run.returncode}: {output.strip()}"
        else:
            results[name] = path
    return results


def gds(built, name):
    result = built[name]
    if isinstance(result, str):
        pytest.fail(f"{name} did not build: {result}")
    return result


@functools.cache
def measure(path):
    return figures(path)


# derived figures

def offset(first, second):
    return tuple(abs(a - b) for a, b in zip(first["centroid"], second["centroid"]))


def pair_figures(measured):
    a, b = measured["by_gate"]["ga"], measured["by_gate"]["gb"]
    return offset(a, b), (a["area"], b["area"])


def end_gates(row):
    return row["units"][0]["gates"], row["units"][-1]["gates"]


def step_spread(row):
    return max(row["steps"]) - min(row["steps"])


def branches(measured, bulk):
    """Units, area and centroid of the in and out branches in each row, bottom row first.

    The cascode row is grouped by its drain nets. The bottom row drains are unnamed, so each takes
    the name of the cascode branch whose source it feeds.
    """
    bottom, cascode = measured["rows"]
    feeds = {}
    for unit in cascode["units"]:
        if unit["drain"] in ("in", "out"):
            feeds.setdefault(unit["source"], set()).add(unit["drain"])
    named = {}
    for net, group in bottom["by_drain"].items():
        if net == bulk:
            continue
        branch = "/".join(sorted(feeds.get(net, {net})))
        if branch in named:
            branch = f"{branch} ({net})"
        named[branch] = group
    return [named, {net: cascode["by_drain"][net] for net in ("in", "out") if net in cascode["by_drain"]}]


def within_grid(distances):
    return all(distance < GRID_NM for distance in distances)


# pairs

@pytest.mark.parametrize("name", PAIRS)
def test_pair_devices_share_centroid_and_area(built, name):
    distances, (area_a, area_b) = pair_figures(measure(gds(built, name)))
    assert within_grid(distances), f"ga and gb centroids differ by {distances} nm"
    assert area_a == area_b


def test_pair_cut_gate_moves_centroid_and_area(built, tmp_path):
    path = gds(built, "pair_abba")
    unit = next(unit for unit in measure(path)["rows"][0]["units"] if unit["gates"] == {"ga"})
    layout, top = load(path)
    activ = instance_of(top, unit).bbox(layer(layout, "Activ"))

    # the gate track of pair_abba runs above its row
    via = [shape for shape in top.shapes(layer(layout, "Via1")).each()
           if shape.bbox().center().x == activ.center().x and shape.bbox().bottom > activ.top]
    assert len(via) == 1, via
    top.shapes(layer(layout, "Via1")).erase(via[0])

    distances, (area_a, area_b) = pair_figures(figures(write(layout, tmp_path)))
    assert not within_grid(distances)
    assert area_a < area_b


@pytest.mark.parametrize("name", PAIRS)
def test_pair_shifted_unit_moves_centroid(built, tmp_path, name):
    path = gds(built, name)
    unit = next(unit for unit in measure(path)["rows"][0]["units"] if unit["gates"] == {"ga"})
    layout, top = load(path)
    shift(instance_of(top, unit), 100)

    distances, (area_a, area_b) = pair_figures(figures(write(layout, tmp_path)))
    assert not within_grid(distances)
    assert area_a == area_b


# dummies

@pytest.mark.parametrize("name", ARRAYS)
def test_rows_end_in_dummies_at_pitch(built, name):
    bulk = CELLS[name]["bulk"]
    for index, row in enumerate(measure(gds(built, name))["rows"]):
        assert end_gates(row) == ({bulk}, {bulk}), f"row {index}"
        assert step_spread(row) < GRID_NM, f"row {index} steps {row['steps']}"


def test_missing_dummy_leaves_device_at_row_end(built, tmp_path):
    path = gds(built, "pair_abba")
    last = measure(path)["rows"][0]["units"][-1]
    layout, top = load(path)
    instance_of(top, last).delete()

    first, last = end_gates(figures(write(layout, tmp_path))["rows"][0])
    assert first == {"vss"} and last != {"vss"}


@pytest.mark.parametrize("name", ARRAYS)
def test_moved_dummy_breaks_pitch(built, tmp_path, name):
    path = gds(built, name)
    first = measure(path)["rows"][-1]["units"][0]
    layout, top = load(path)
    shift(instance_of(top, first), -100)

    row = figures(write(layout, tmp_path))["rows"][-1]
    assert step_spread(row) >= GRID_NM


# mirrors

@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_ratio_and_centroid(built, name):
    reference, output = CELLS[name]["ratio"]
    for index, row in enumerate(branches(measure(gds(built, name)), CELLS[name]["bulk"])):
        assert sorted(row) == ["in", "out"], f"row {index} branches {sorted(row)}"
        assert (row["in"]["units"], row["out"]["units"]) == (reference, output), f"row {index}"
        distances = offset(row["in"], row["out"])
        assert within_grid(distances), f"row {index} branch centroids differ by {distances} nm"


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_missing_output_unit_breaks_ratio(built, tmp_path, name):
    path = gds(built, name)
    cascode = measure(path)["rows"][1]["units"]
    unit = next(unit for unit in cascode if unit["drain"] == "out")
    layout, top = load(path)
    instance_of(top, unit).delete()

    row = branches(figures(write(layout, tmp_path)), CELLS[name]["bulk"])[1]
    reference, output = CELLS[name]["ratio"]
    assert (row["in"]["units"], row["out"]["units"]) == (reference, output - 1)
    assert not within_grid(offset(row["in"], row["out"]))


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_shifted_bottom_unit_moves_centroid(built, tmp_path, name):
    path = gds(built, name)
    beside_dummy = measure(path)["rows"][0]["units"][1]
    layout, top = load(path)
    shift(instance_of(top, beside_dummy), 100)

    row = branches(figures(write(layout, tmp_path)), CELLS[name]["bulk"])[0]
    assert not within_grid(offset(row["in"], row["out"]))


# guard ring

@pytest.mark.parametrize("name", CELLS)
def test_ring_encloses_every_transistor(built, name):
    assert measure(gds(built, name))["outside_ring"] == []


@pytest.mark.parametrize("name", ["ring_nmos", "ring_pmos"])
def test_ring_gap_leaves_transistors_outside(built, tmp_path, name):
    path = gds(built, name)
    units = [unit for row in measure(path)["rows"] for unit in row["units"]]
    layout, top = load(path)

    # the top cell's own Activ is the ring alone, the units' is in their PCells
    activ = top.shapes(layer(layout, "Activ"))
    ring = db.Region(activ)
    outer = ring.bbox()
    middle = outer.center().y
    gap = db.Box(outer.right - 1000, middle - 250, outer.right, middle + 250)
    activ.clear()
    activ.insert(ring - db.Region(gap))

    assert len(figures(write(layout, tmp_path))["outside_ring"]) == len(units)


# gate length and finger width

@pytest.mark.parametrize("name", CELLS)
def test_gate_length_and_finger_width(built, name):
    rows = measure(gds(built, name))["rows"]
    assert [(row["lengths"], row["fingers"]) for row in rows] == \
        [({length}, {finger}) for length, finger in CELLS[name]["rows"]]


@pytest.mark.parametrize("grow", ["length", "finger"])
def test_grown_unit_changes_length_or_finger(built, tmp_path, grow):
    path = gds(built, "pair_abba")
    layout, top = load(path)
    unit = layout.cell("nmos")
    name, dx, dy = ("GatPoly", 10, 0) if grow == "length" else ("Activ", 0, 50)
    shapes = unit.shapes(layer(layout, name))
    # give the mode, or sized(dx, dy) is taken as sized(d, mode)
    grown = db.Region(shapes).sized(dx, dy, 2)
    shapes.clear()
    shapes.insert(grown)

    row = figures(write(layout, tmp_path))["rows"][0]
    length, finger = CELLS["pair_abba"]["rows"][0]
    assert (row["lengths"], row["fingers"]) == ({length + 2 * dx}, {finger + 2 * dy})


# editing a copy

def instance_of(top, unit):
    """The PCell instance that draws unit."""
    activ = layer(top.layout(), "Activ")
    corner = unit["left"], unit["bottom"]
    found = [instance for instance in top.each_inst() if instance.bbox(activ).p1 == db.Point(*corner)]
    assert len(found) == 1, f"{len(found)} units at {corner}"
    return found[0]


def shift(instance, dx):
    instance.transform(db.Trans(db.Vector(dx, 0)))


def write(layout, folder):
    path = Path(folder) / "edited.gds"
    layout.write(str(path))
    return path
