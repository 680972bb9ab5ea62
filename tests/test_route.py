import klayout.db as db
import pytest

from bostart import kit, route


def shapes(cell, name):
    return list(cell.each_shape(kit.layer(cell.layout(), name)))


@pytest.fixture
def cell():
    layout = kit.new_layout()
    yield layout.create_cell("top")


def test_wires(cell):
    assert route.hwire(cell, "Metal2", 1000, 0, 500, 200) == db.Box(0, 400, 1000, 600)
    assert route.vwire(cell, "Metal3", 500, 1000, 0, 200) == db.Box(400, 0, 600, 1000)
    with pytest.raises(kit.KitError, match="empty"):
        route.box(cell, "Metal1", 0, 0, 0, 100)


def test_cut_positions():
    # three cuts of 160 at a space of 180 need 840 plus the enclosures
    assert route.cut_positions(0, 980, 160, 180, 70) == [150, 490, 830]
    assert len(route.cut_positions(0, 979, 160, 180, 70)) == 2
    assert route.cut_positions(0, 299, 160, 180, 70) == []


def test_contacts(cell):
    xs, ys = route.contacts(cell, db.Box(0, 0, 980, 300))
    assert (xs, ys) == ([150, 490, 830], [150])
    assert len(shapes(cell, "Cont")) == 3
    with pytest.raises(kit.KitError, match="no room"):
        route.contacts(cell, db.Box(0, 0, 299, 300))


def test_via_stack(cell):
    pad = route.via_stack(cell, 0, 0, "Metal1", "Metal3")
    assert pad == db.Box(-145, -145, 145, 145)
    assert len(shapes(cell, "Via1")) == 1 and len(shapes(cell, "Via2")) == 1
    assert not shapes(cell, "Via3")
    for metal in ("Metal1", "Metal2", "Metal3"):
        assert [shape.box for shape in shapes(cell, metal)] == [pad]
    with pytest.raises(kit.KitError, match="goes up"):
        route.via_stack(cell, 0, 0, "Metal3", "Metal2")


def test_via_array(cell):
    route.via_stack(cell, 0, 0, "Metal1", "Metal2", columns=2, rows=3)
    vias = sorted((shape.box.left, shape.box.bottom) for shape in shapes(cell, "Via1"))
    assert len(vias) == 6
    assert vias[1][1] - vias[0][1] == route.VIA + route.VIA_SPACE


def test_label_inside_metal(cell):
    route.hwire(cell, "Metal2", 0, 1000, 0, 200)
    route.label(cell, "Metal2", db.Box(0, -100, 200, 100), "out")
    texts = [shape.text.string for shape in shapes(cell, "Metal2.pin") if shape.is_text()]
    assert texts == ["out"]
    assert [shape.text.string for shape in shapes(cell, "Metal2.text")] == ["out"]


def test_label_outside_metal(cell):
    route.hwire(cell, "Metal2", 0, 1000, 0, 200)
    with pytest.raises(kit.KitError, match="Pin.e"):
        route.label(cell, "Metal2", db.Box(900, -100, 1100, 100), "out")
    with pytest.raises(kit.KitError, match="Pin.e"):
        route.label(cell, "Metal1", db.Box(0, -100, 200, 100), "out")
    assert not shapes(cell, "Metal2.pin")


def test_label_on_poly(cell):
    with pytest.raises(kit.KitError, match="metal"):
        route.label(cell, "GatPoly", db.Box(0, 0, 100, 100), "g")
