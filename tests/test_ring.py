"""The guard ring check, run as a program on synthetic layouts from tests/cases/ring_cases.py."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import ring_cases as cases  # noqa: E402

PLACE = re.compile(r"near \((-?[0-9.]+), (-?[0-9.]+)\) um")


def ring(*paths):
    run = subprocess.run([sys.executable, "-m", "bostart.checks.ring", *map(str, paths)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout + run.stderr


def places(output, what):
    return [(float(x), float(y)) for line in output.splitlines() if what in line
            for x, y in PLACE.findall(line)[:1]]


def near(found, want, within=0.5):
    return any(abs(x - want[0]) <= within and abs(y - want[1]) <= within for x, y in found)


def test_closed_ptap_ring_passes(tmp_path):
    path, _ = cases.ring_case(tmp_path)
    code, out = ring(path)
    assert code == 0, out
    assert "1 ring closed, 1 gate guarded" in out


def test_closed_ntap_ring_around_pmos_passes(tmp_path):
    path, _ = cases.ring_case(tmp_path, kind="ntap", transistors=2)
    code, out = ring(path)
    assert code == 0, out
    assert "1 ring closed, 2 gates guarded" in out


@pytest.mark.parametrize("width", [500, 1])
def test_gap_fails_at_its_place(tmp_path, width):
    path, gap = cases.ring_case(tmp_path, gap="right", gap_width=width)
    code, out = ring(path)
    assert code == 1, out
    assert near(places(out, "gap in ptap ring on Activ"), gap), (gap, out)


def test_gap_on_metal1_only_fails_and_says_metal1(tmp_path):
    path, gap = cases.ring_case(tmp_path, gap="top", gap_on="Metal1")
    code, out = ring(path)
    assert code == 1, out
    assert near(places(out, "gap in ptap ring on Metal1"), gap), (gap, out)


def test_side_without_contacts_fails(tmp_path):
    path, _ = cases.ring_case(tmp_path, bare_side="left")
    code, out = ring(path)
    assert code == 1, out
    assert near(places(out, "no contacts on ptap ring"), (-0.15, 1.89), within=1.0), out


@pytest.mark.parametrize("as_cells", [False, True], ids=["flat", "cells"])
@pytest.mark.parametrize("open_first", [True, False], ids=["open_first", "open_last"])
def test_two_rings_one_open_fails(tmp_path, open_first, as_cells):
    path, gap = cases.two_rings_case(tmp_path, open_ring="Activ", open_first=open_first, as_cells=as_cells)
    code, out = ring(path)
    assert code == 1, out
    assert near(places(out, "gap in ptap ring on Activ"), gap), (gap, out)


def test_two_closed_rings_pass(tmp_path):
    path, _ = cases.two_rings_case(tmp_path, as_cells=True)
    code, out = ring(path)
    assert code == 0, out
    assert "2 rings closed, 2 gates guarded" in out


def test_nmos_with_no_ring_nearby_fails(tmp_path):
    path, gate = cases.lone_gate_case(tmp_path)
    code, out = ring(path)
    assert code == 1, out
    assert f"no ptap ring around NMOS gate at ({gate[0]:.3f}, {gate[1]:.3f}) um" in out


def test_file_without_ring_fails(tmp_path):
    code, out = ring(cases.no_ring_case(tmp_path))
    assert code == 1, out
    assert "no guard ring" in out


def test_missing_file_fails(tmp_path):
    code, out = ring(tmp_path / "absent.gds")
    assert code == 2, out
    assert "no such file" in out


@pytest.mark.parametrize("make", [cases.garbled_case, cases.truncated_case], ids=["random", "truncated"])
def test_garbled_file_fails(tmp_path, make):
    code, out = ring(make(tmp_path))
    assert code == 2, out
    assert "cannot check" in out


@pytest.mark.parametrize("bad_first", [False, True], ids=["good_bad", "bad_good"])
def test_one_good_one_bad_file_fails(tmp_path, bad_first):
    good, _ = cases.ring_case(tmp_path, name="good")
    bad, _ = cases.ring_case(tmp_path, name="bad", gap="bottom")
    code, out = ring(*([bad, good] if bad_first else [good, bad]))
    assert code == 1, out
    assert f"{good}: 1 ring closed" in out
    assert f"{bad}: gap in ptap ring" in out


# contact reach of 600 nm: a stretch of 1360 nm between contact centres is just covered
def test_contact_stretch_at_reach_passes(tmp_path):
    path, _ = cases.ring_case(tmp_path, missing=3)
    code, out = ring(path)
    assert code == 0, out


def test_contact_stretch_past_reach_fails(tmp_path):
    path, _ = cases.ring_case(tmp_path, missing=3, nudge=5)
    code, out = ring(path)
    assert code == 1, out
    assert "no contacts on ptap ring" in out


# the gap is placed on the nearest tap, whichever comes first in the file
@pytest.mark.parametrize("tap_first", [True, False])
def test_gap_found_beside_farther_tap(tmp_path, tap_first):
    path, gap = cases.ring_and_tap_case(tmp_path, tap_first)
    code, out = ring(path)
    assert code == 1, out
    assert near(places(out, "gap in ptap ring on Activ"), gap), out


# a ring held together by a 1 nm strip, and one just under the band width
def test_one_nm_neck_fails(tmp_path):
    path, gap = cases.ring_case(tmp_path, gap="bottom", neck=True)
    code, out = ring(path)
    assert code == 1, out
    assert near(places(out, "narrower than 0.300 um on Activ"), gap), out


def test_band_just_under_width_fails(tmp_path):
    path, _ = cases.ring_case(tmp_path, band_width=295)
    code, out = ring(path)
    assert code == 1, out
    assert "narrower than 0.300 um" in out
