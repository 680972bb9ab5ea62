import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bostart import kit
from bostart.primitives import diffpair, mirror

sys.path.insert(0, str(Path(__file__).resolve().parent))

import builds  # noqa: E402

ROOT = builds.ROOT


def build(tmp_path, cell, klayout_path=builds.KLAYOUT_PATH, source=None):
    out = tmp_path / f"{cell}.gds"
    result = subprocess.run(builds.command(cell, out, source), cwd=ROOT,
                            env=builds.environment(tmp_path / "tmp", klayout_path),
                            capture_output=True, text=True, timeout=120)
    return result, out


# kit name
def test_kit_name():
    kit.require_kit("ihp-sg13g2")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.require_kit("nokit")


# string lengths
@pytest.mark.parametrize("text, nm", [("2u", 2000), ("500n", 500), ("0.13u", 130), ("1.005u", 1005), ("2e-6", 2000)])
def test_lengths(text, nm):
    assert kit.to_nm(text) == nm


@pytest.mark.parametrize("text", ["1.002u", "0.1301u", "2.5n"])
def test_off_grid(text):
    with pytest.raises(kit.KitError, match="grid"):
        kit.check_parameters("nmos", {"w": text, "l": "0.13u"})


@pytest.mark.parametrize("text", ["", "2 um", "u", "2x", "-1u"])
def test_garbled_length(text):
    with pytest.raises(kit.KitError):
        kit.to_nm(text)


def test_number_instead_of_string():
    with pytest.raises(kit.KitError, match="string"):
        kit.check_parameters("nmos", {"w": 2e-6, "l": "0.13u"})


def test_um():
    assert kit.um(1500) == "1.5u"
    assert kit.um(130) == "0.13u"
    assert kit.um(2000) == "2u"


# minimum sizes
def test_minimum():
    kit.check_parameters("nmos", {"w": "0.15u", "l": "0.13u"})
    with pytest.raises(kit.KitError, match="minimum"):
        kit.check_parameters("nmos", {"w": "0.15u", "l": "0.125u"})
    with pytest.raises(kit.KitError, match="minimum"):
        kit.check_parameters("pmos", {"w": "0.145u", "l": "0.13u"})


# finger width, design review R11
def test_finger_limit():
    kit.check_parameters("nmos", {"w": "10u", "l": "0.13u", "ng": "1"})
    kit.check_parameters("pmos", {"w": "20u", "l": "0.13u", "ng": "2"})
    with pytest.raises(kit.KitError, match="wider than 10 um"):
        kit.check_parameters("nmos", {"w": "10.005u", "l": "0.13u", "ng": "1"})
    with pytest.raises(kit.KitError, match="wider than 10 um"):
        kit.check_parameters("pmos", {"w": "20.01u", "l": "0.13u", "ng": "2"})


@pytest.mark.parametrize("fingers", ["0", "two", "-1"])
def test_bad_finger_count(fingers):
    with pytest.raises(kit.KitError, match="ng"):
        kit.check_parameters("nmos", {"w": "1u", "l": "0.13u", "ng": fingers})


def test_unknown_pcell():
    with pytest.raises(kit.KitError, match="no PCell"):
        kit.check_parameters("nokit_fet", {"w": "1u"})


# library missing outside KLayout
def test_library_not_loaded():
    layout = kit.new_layout()
    with pytest.raises(kit.KitError, match="not loaded"):
        kit.pcell(layout, "nmos", w="1u", l="0.13u")


def test_build_without_library_writes_nothing(tmp_path):
    result, out = build(tmp_path, "ring_nmos", klayout_path=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "not loaded" in result.stderr
    assert not out.exists()


def test_build_wide_finger_writes_nothing(tmp_path):
    result, out = build(tmp_path, "wide_finger", source=ROOT / "tests/cases/wide_finger.py")
    assert result.returncode != 0
    assert "wider than 10 um" in result.stderr
    assert not out.exists()
    assert not list(tmp_path.glob("*.gds"))


def test_build_writes_gds(tmp_path):
    result, out = build(tmp_path, "ring_nmos")
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    assert [cell.name for cell in layout.top_cells()] == ["ring_nmos"]


# pair and mirror arguments
@pytest.mark.parametrize("units, rows", [(3, 1), (1, 1), (3, 2), (0, 1)])
def test_pair_odd_count(units, rows):
    layout = kit.new_layout()
    with pytest.raises(kit.KitError, match="common-centroid"):
        diffpair.diffpair(layout, layout.create_cell("pair"), "nmos", "2u", "0.5u", units=units, rows=rows)


def test_pair_rows():
    with pytest.raises(kit.KitError, match="one or two rows"):
        diffpair.patterns(2, 3)


@pytest.mark.parametrize("ratio", [(0, 2), (2, 0), (0, 0)])
def test_mirror_ratio_zero(ratio):
    layout = kit.new_layout()
    with pytest.raises(kit.KitError, match="empty branch"):
        mirror.mirror(layout, layout.create_cell("mirror"), "nmos", "2u", "1u", "2u", "0.5u", ratio=ratio)


@pytest.mark.parametrize("ratio", [(1, 1), (1, 2), (1, 4), (2, 3), (3, 2), (3, 5), (2, 4)])
def test_mirror_pattern(ratio):
    order = mirror.pattern(*ratio)
    assert order == order[::-1]
    reference, output = order.count("A"), order.count("B")
    assert reference * ratio[1] == output * ratio[0]
    for name in "AB":
        places = [index for index, unit in enumerate(order) if unit == name]
        assert sum(places) * 2 == (len(order) - 1) * len(places)


@pytest.mark.parametrize("units, rows", [(2, 1), (4, 1), (2, 2), (6, 2)])
def test_pair_patterns(units, rows):
    patterns = diffpair.patterns(units, rows)
    assert len(patterns) == rows
    for name in "AB":
        places = [(index, row) for row, pattern in enumerate(patterns)
                  for index, unit in enumerate(pattern) if unit == name]
        assert len(places) == units
        width = len(patterns[0]) - 1
        assert sum(index for index, _ in places) * 2 == width * units
        assert sum(row for _, row in places) * 2 == (rows - 1) * units
