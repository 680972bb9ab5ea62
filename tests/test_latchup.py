"""The latch-up check, run as a program on layouts from tests/cases/latchup_cases.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from layout_checks import check, kit_drc, near, place  # noqa: E402
import latchup_cases as cases  # noqa: E402


def latchup(*paths):
    return check("latchup", *paths)


# LU.b of 20 um, along an axis
def test_at_limit_passes(tmp_path):
    path, far_side = cases.distance_case(tmp_path, 20000)
    code, out = latchup(path)
    assert code == 0, out
    assert "worst N+ Activ 20.000 um" in out
    assert near(place(out), far_side), out


def test_past_limit_fails(tmp_path):
    path, far_side = cases.distance_case(tmp_path, 20001)
    code, out = latchup(path)
    assert code == 1, out
    assert "N+ Activ 20.001 um from the nearest substrate tie" in out
    assert near(place(out), far_side), out


# the worst part is the middle of a strip whose corners are all close to a tie
@pytest.mark.parametrize("gap, code", [(40000, 0), (40002, 1)])
def test_middle_of_strip(tmp_path, gap, code):
    path, middle = cases.strip_case(tmp_path, gap)
    found, out = latchup(path)
    assert found == code, out
    assert f" {gap / 2000:.3f} um" in out
    assert near(place(out), middle), out


@pytest.mark.parametrize("far_first", [True, False], ids=["far_first", "near_first"])
def test_worst_of_two_reported(tmp_path, far_first):
    path, far_side = cases.two_islands_case(tmp_path, far_first)
    code, out = latchup(path)
    assert code == 1, out
    assert "N+ Activ 30.000 um" in out
    assert "(2 areas past it)" in out
    assert near(place(out), far_side), out


def test_ntap_and_ptap_are_not_judged(tmp_path):
    code, out = latchup(cases.well_case(tmp_path))
    assert code == 0, out
    assert "no N+ Activ outside NWell" in out


def test_no_tie_fails(tmp_path):
    code, out = latchup(cases.no_tie_case(tmp_path))
    assert code == 1, out
    assert "no substrate tie" in out


def test_pmos_only_passes(tmp_path):
    code, out = latchup(cases.pmos_only_case(tmp_path))
    assert code == 0, out


def test_no_activ_cannot_check(tmp_path):
    code, out = latchup(cases.metal_only_case(tmp_path))
    assert code == 2, out
    assert "no Activ shapes" in out


def test_missing_file_fails(tmp_path):
    code, out = latchup(tmp_path / "absent.gds")
    assert code == 2, out
    assert "no such file" in out


@pytest.mark.parametrize("make", [cases.garbled_case, cases.truncated_case], ids=["random", "truncated"])
def test_garbled_file_fails(tmp_path, make):
    code, out = latchup(make(tmp_path))
    assert code == 2, out
    assert "cannot check" in out


def test_one_line_per_file(tmp_path):
    good, _ = cases.distance_case(tmp_path, 5000, name="good")
    bad, _ = cases.distance_case(tmp_path, 25000, name="bad")
    code, out = latchup(bad, good)
    assert code == 1, out
    assert len(out.splitlines()) == 2, out


# The kit's deck flags N+ Activ that does not touch the ties grown by 20 um, so the meeting
# layout keeps its whole square inside 20 um and the violating one starts 1 nm past it.
def test_agrees_with_kit_deck(tmp_path):
    meets, _ = cases.distance_case(tmp_path, 20000, name="meets")
    violates, _ = cases.distance_case(tmp_path, 21001, name="violates")
    assert kit_drc(meets, "latchup", "LU.b", tmp_path / "drc_meets") == 0
    assert latchup(meets)[0] == 0
    assert kit_drc(violates, "latchup", "LU.b", tmp_path / "drc_violates") > 0
    assert latchup(violates)[0] == 1
