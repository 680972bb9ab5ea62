"""The hand-analysis check, run on small tables built in each test."""

import subprocess
import sys
from pathlib import Path

import pytest

from bostart.checks.hand import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "hand"
HEADER = "expression,corner,hand,ngspice,tolerance,unit\n"


def table(tmp_path, *rows, header=HEADER):
    path = tmp_path / "hand.csv"
    path.write_text(header + "".join(row + "\n" for row in rows))
    return path


def pending(tmp_path, *keys):
    path = tmp_path / "pending"
    lines = ["# open items", "", "ota:spec:dm_gain  not built"] + [f"{key}  known miss" for key in keys]
    path.write_text("\n".join(lines) + "\n")
    return path


def hand(capsys, *args):
    code = main([str(arg) for arg in args])
    out = capsys.readouterr()
    return code, out.out + out.err


def test_agreeing_table_passes_as_a_program():
    run = subprocess.run([sys.executable, "-m", "bostart.checks.hand", str(CASES / "agree.csv")],
                         cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "hand: 3 agreed, 0 missed (0 listed)" in run.stdout


@pytest.mark.parametrize("tolerance, ngspice, agreed", [
    (0.25, 1.25, True), (0.25, 1.2501, False), (0.25, 0.75, True), (0.25, 0.7499, False),
    (0.02, 1.02, True), (0.02, 1.0201, False), (0.02, 0.98, True), (0.02, 0.9799, False),
])
def test_tolerance_edge(tmp_path, capsys, tolerance, ngspice, agreed):
    code, out = hand(capsys, table(tmp_path, f"gain,tt,{ngspice},1,{tolerance},V/V"))
    assert (code, "agreed" in out.splitlines()[0]) == (0 if agreed else 1, agreed), out


@pytest.mark.parametrize("hand_value, ngspice", [(-40, 40), (80, 40), (40, 80)],
                         ids=["swapped_sign", "ratio_2", "ratio_0.5"])
def test_swap_misses(tmp_path, capsys, hand_value, ngspice):
    code, out = hand(capsys, table(tmp_path, f"gain,tt,{hand_value},{ngspice},0.25,V/V"))
    assert code == 1, out
    assert "missed" in out.splitlines()[0]


@pytest.mark.parametrize("order", [1, -1], ids=["small_first", "large_first"])
def test_worst_row_named(tmp_path, capsys, order):
    rows = ["gain,tt,1.3,1,0.25,V/V", "swing,ss_cold_low,1.6,1,0.25,V"][::order]
    code, out = hand(capsys, table(tmp_path, *rows))
    assert code == 1, out
    assert "worst swing at ss_cold_low, ratio 1.6000" in out


def test_negative_ratio_is_worst(tmp_path, capsys):
    code, out = hand(capsys, table(tmp_path, "swing,tt,3,1,0.25,V", "gain,tt,-0.9,1,0.25,V/V"))
    assert "worst gain at tt" in out, out


def test_listed_miss_passes(tmp_path, capsys):
    path = table(tmp_path, "gain,tt,1,1,0.25,V/V", "swing,ss_cold_low,2,1,0.25,V")
    code, out = hand(capsys, path, "--pending", pending(tmp_path, "bostart:hand:swing:ss_cold_low"))
    assert code == 0, out
    assert "missed (listed)" in out
    assert "1 agreed, 1 missed (1 listed)" in out


def test_listed_row_that_agrees_fails(tmp_path, capsys):
    path = table(tmp_path, "gain,tt,1,1,0.25,V/V")
    code, out = hand(capsys, path, "--pending", pending(tmp_path, "bostart:hand:gain:tt"))
    assert code == 1, out
    assert "agreed (listed)" in out
    assert "bostart:hand:gain:tt agrees now, so its pending row must be removed" in out


def test_project_pending_file_with_other_keys(capsys):
    code, out = hand(capsys, CASES / "agree.csv", "--pending", CASES / "pending")
    assert code == 1, out
    assert "bostart:hand:amp_cm_gain:ss_hot_low agrees now" in out


@pytest.mark.parametrize("rows, message", [
    (["gain,tt,1,1,0.25"], ":2: 5 fields, expected 6"),
    (["gain,tt,about 40,1,0.25,V/V"], ":2: hand 'about 40' is not a number"),
    (["gain,tt,1,nan,0.25,V/V"], ":2: ngspice 'nan' is not finite"),
    (["gain,tt,1,0,0.25,V/V"], ":2: ngspice is zero"),
    (["gain,tt,1,1,0,V/V"], ":2: tolerance 0 is not a fraction"),
    (["gain,tt,1,1,1.5,V/V"], ":2: tolerance 1.5 is not a fraction"),
    (["gain,tt,1,1,0.25,V/V", "gain,tt,2,2,0.25,V/V"], ":3: gain at tt repeats line 2"),
    (["Gain,tt,1,1,0.25,V/V"], ":2: expression 'Gain' is not"),
    ([], ": header only"),
])
def test_bad_table_cannot_check(tmp_path, capsys, rows, message):
    code, out = hand(capsys, table(tmp_path, *rows))
    assert code == 2, out
    assert out.startswith("hand: ") and message in out


@pytest.mark.parametrize("text, message", [
    ("", ": empty file"),
    ("expression,corner,hand,ngspice,tolerance\n", ":1: header"),
])
def test_bad_header_cannot_check(tmp_path, capsys, text, message):
    code, out = hand(capsys, table(tmp_path, header=text))
    assert code == 2, out
    assert message in out


def test_missing_table_cannot_check(tmp_path, capsys):
    code, out = hand(capsys, tmp_path / "absent.csv")
    assert code == 2, out
    assert "absent.csv: no such file" in out


def test_missing_pending_cannot_check(tmp_path, capsys):
    code, out = hand(capsys, CASES / "agree.csv", "--pending", tmp_path / "absent")
    assert code == 2, out
    assert "absent: no such file" in out


def test_pending_key_without_row_cannot_check(tmp_path, capsys):
    code, out = hand(capsys, CASES / "agree.csv", "--pending", pending(tmp_path, "bostart:hand:gain:ff"))
    assert code == 2, out
    assert "pending:4: bostart:hand:gain:ff names no row" in out
