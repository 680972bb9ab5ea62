"""The paper study in its short form: tt and the four extreme corners."""

import pytest

from bostart.checks import hand
from bostart.sizing import amplifier, ota, study, swing

EXPRESSIONS = amplifier.EXPRESSIONS + swing.EXPRESSIONS + ota.EXPRESSIONS
LISTED = hand.listed_misses(study.PENDING)


def case(expression, corner):
    if (expression, corner) in LISTED:
        return pytest.param(expression, corner, marks=pytest.mark.xfail(
            strict=True, reason=f"listed miss bostart:hand:{expression}:{corner}"))
    return pytest.param(expression, corner)


@pytest.fixture(scope="module")
def comparisons(tmp_path_factory):
    found = study.collect(list(study.SHORT), tmp_path_factory.mktemp("study"))
    return {(row["expression"], row["corner"]): row for row in found}


@pytest.mark.parametrize("expression, corner",
                         [case(expression, corner) for expression in EXPRESSIONS for corner in study.SHORT])
def test_hand_agrees_with_ngspice(comparisons, expression, corner):
    row = comparisons[(expression, corner)]
    ratio = row["hand"] / row["ngspice"]
    assert ratio > 0 and abs(ratio - 1) <= row["tolerance"], f"hand {row['hand']:.4g}, ngspice {row['ngspice']:.4g}"


def test_study_table_passes_the_hand_check(comparisons, tmp_path):
    table = study.write(comparisons.values(), tmp_path / "study.csv")
    short = [line for line in study.PENDING.read_text().splitlines()
             if not line.startswith("bostart:hand:") or line.split()[0].split(":")[3] in study.SHORT]
    pending = tmp_path / "pending"
    pending.write_text("\n".join(short) + "\n")
    assert hand.main([str(table), "--pending", str(pending)]) == 0
