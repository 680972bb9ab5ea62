"""The lines bench: each line's DC source resistance, against an AC run of the same deck, and its worst pick."""

import re
from pathlib import Path

import pytest

from bostart.sim import runner
from bostart.sizing import spice

DATASHEET = runner.ROOT / "cace" / "bias.yaml"
BENCH = runner.XSCHEM / "tb" / "lines.sch"
LINES = ("nbias", "pbias", "ncas", "pcas", "pref")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lines")
    assert runner.main(["lines", "--corner", "tt", "--datasheet", str(DATASHEET), "--folder", str(folder)]) == 0
    return folder, runner.parse((folder / "ngspice.out").read_text(), folder)


def test_dc_resistance_agrees_with_the_ac_impedance(run):
    """The same deck with each test source driven at 1 Hz: |v| per ampere is the line's small-signal source
    impedance. The 1 uA step is not small against a diode of a few uA, so the two may differ by a few
    percent (nbias 14.2 against 13.5 kOhm at tt before the lines were stiffened); 10 % still catches a
    wrong scale or a line read at the wrong step."""
    folder, printed = run
    # the operating point of the running cell, which converges on the schematic at tt
    deck = (folder / "lines.sp").read_text().replace("pwl(0 0 0.1n {vdd})", "dc {vdd}")
    assert "dc {vdd}" in deck
    control = [f"Iac{line} {line} 0 dc 0 ac 0" for line in LINES] + [".control", "op"]
    for line in LINES:
        control += [f"alter iac{line} acmag=1", "ac lin 1 1 1", f"let z_{line}_kohm = abs(v({line})) / 1e3",
                    f"print z_{line}_kohm", f"alter iac{line} acmag=0"]
    control.append(".endc")
    deck = re.sub(r"\.control.*?\.endc", lambda _: "\n".join(control), deck, flags=re.DOTALL)
    found = spice.values(spice.run(deck, folder / "ac", name="ac.sp"))
    for line in LINES:
        assert found[f"z_{line}_kohm"] == pytest.approx(printed[f"r_{line}_kohm"], rel=0.10), line


def test_worst_line_is_the_highest(run):
    _, printed = run
    assert printed["line_kohm"] == pytest.approx(max(printed[f"r_{line}_kohm"] for line in LINES))


def test_drift_of_the_worst_line_is_printed(run):
    _, printed = run
    assert 0 <= printed["drift_pct"] <= runner.SETTLED["drift_pct"]


def worst(values, folder):
    """The bench's own lines for the highest resistance, run on the values given."""
    text = BENCH.read_text().replace("\\{", "{").replace("\\}", "}")
    formulas = re.findall(r"^let (worse_[abc]|line_kohm) = (.*)$", text, re.MULTILINE)
    assert [name for name, _ in formulas] == ["worse_a", "worse_b", "worse_c", "line_kohm"]
    deck = ["worst line", "r1 a 0 1", "v1 a 0 1", ".control", "op"]
    deck += [f"let r_{line}_kohm = {value}" for line, value in zip(LINES, values)]
    for name, formula in formulas:
        deck.append(f"let {name} = " + re.sub(r"\{\$\w+_run\}\.", "", formula))
    deck += ["print line_kohm", ".endc", ".end", ""]
    return spice.values(spice.run("\n".join(deck), folder))["line_kohm"]


@pytest.mark.parametrize("values", [(12, 3, 4, 5, 6), (3, 4, 5, 6, 12), (3, 4, 12, 5, 6), (3, 12, 4, 5, 6)])
def test_worst_pick_in_any_position(tmp_path, values):
    assert worst(values, tmp_path) == pytest.approx(12)
