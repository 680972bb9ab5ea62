"""The wide-line spacing check, run as a program on layouts from tests/cases/widespace_cases.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from layout_checks import check, kit_drc, near, place  # noqa: E402
import widespace_cases as cases  # noqa: E402


def widespace(*paths):
    return check("widespace", *paths)


# layer, then (width, space, run) at each limit and one dbu past it
LIMITS = {
    "M1.e space": ("Metal1", (400, 220, 2000), (400, 219, 2000)),
    "M1.e width": ("Metal1", (300, 219, 2000), (301, 219, 2000)),
    "M1.e run": ("Metal1", (400, 219, 1000), (400, 219, 1001)),
    "M1.f space": ("Metal1", (11000, 600, 12000), (11000, 599, 12000)),
    "M1.f width": ("Metal1", (10000, 599, 12000), (10001, 599, 12000)),
    "M1.f run": ("Metal1", (11000, 599, 10000), (11000, 599, 10001)),
    "M2.e space": ("Metal2", (400, 240, 2000), (400, 239, 2000)),
    "M3.e width": ("Metal3", (390, 239, 2000), (391, 239, 2000)),
    "M4.e run": ("Metal4", (400, 239, 1000), (400, 239, 1001)),
    "M5.e space": ("Metal5", (400, 240, 2000), (400, 239, 2000)),
    "M2.f space": ("Metal2", (11000, 600, 12000), (11000, 599, 12000)),
    "M5.f width": ("Metal5", (10000, 599, 12000), (10001, 599, 12000)),
    "M3.f run": ("Metal3", (11000, 599, 10000), (11000, 599, 10001)),
    "TM2.bR space": ("TopMetal2", (6000, 5000, 60000), (6000, 4999, 60000)),
    "TM2.bR width": ("TopMetal2", (5000, 4999, 60000), (5001, 4999, 60000)),
    "TM2.bR run": ("TopMetal2", (6000, 4999, 50000), (6000, 4999, 50001)),
}


@pytest.mark.parametrize("limit", LIMITS)
def test_at_limit_passes(tmp_path, limit):
    layer, (width, space, run), _ = LIMITS[limit]
    path, _ = cases.pair_case(tmp_path, layer, width, space, run)
    code, out = widespace(path)
    assert code == 0, out
    assert " under " not in out


@pytest.mark.parametrize("limit", LIMITS)
def test_past_limit_fails(tmp_path, limit):
    layer, _, (width, space, run) = LIMITS[limit]
    rule = limit.split()[0]
    path, centre = cases.pair_case(tmp_path, layer, width, space, run)
    code, out = widespace(path)
    assert code == 1, out
    assert f"{layer} space {space / 1000:.3f} um" in out
    assert f"under {rule} " in out
    assert near(place(out), centre), out


def test_inductor_area_is_left_out(tmp_path):
    path, _ = cases.pair_case(tmp_path, "TopMetal2", 6000, 4999, 60000, inductor=True)
    code, out = widespace(path)
    assert code == 0, out


@pytest.mark.parametrize("tight_first", [True, False], ids=["tight_first", "tight_last"])
def test_worst_of_two_reported(tmp_path, tight_first):
    path, centre = cases.two_spaces_case(tmp_path, tight_first)
    code, out = widespace(path)
    assert code == 1, out
    assert "Metal1 space 0.200 um" in out
    assert "(2 spaces under the wide-line rules)" in out
    assert near(place(out), centre), out


def test_narrow_lines_pass(tmp_path):
    code, out = widespace(cases.narrow_only_case(tmp_path))
    assert code == 0, out
    assert "no metal line wide enough" in out


def test_no_metal_cannot_check(tmp_path):
    code, out = widespace(cases.activ_only_case(tmp_path))
    assert code == 2, out
    assert "no shapes on Metal1" in out


def test_missing_file_fails(tmp_path):
    code, out = widespace(tmp_path / "absent.gds")
    assert code == 2, out
    assert "no such file" in out


@pytest.mark.parametrize("make", [cases.garbled_case, cases.truncated_case], ids=["random", "truncated"])
def test_garbled_file_fails(tmp_path, make):
    code, out = widespace(make(tmp_path))
    assert code == 2, out
    assert "cannot check" in out


# M1.e with the width and the run each 1 nm past their thresholds, and the space 1 nm under
# the rule or exactly at it
def test_agrees_with_kit_deck(tmp_path):
    meets, _ = cases.pair_case(tmp_path, "Metal1", 301, 220, 1001, name="meets")
    violates, _ = cases.pair_case(tmp_path, "Metal1", 301, 219, 1001, name="violates")
    assert kit_drc(meets, "metal1", "M1.e", tmp_path / "drc_meets") == 0
    assert widespace(meets)[0] == 0
    assert kit_drc(violates, "metal1", "M1.e", tmp_path / "drc_violates") > 0
    assert widespace(violates)[0] == 1
