"""Building one cell with KLayout from the tests."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def command(cell, out, source=None):
    words = ["klayout", "-zz", "-r", "bostart/build.py", "-rd", f"cell={cell}", "-rd", f"out={out}"]
    if source:
        words += ["-rd", f"source={source}"]
    return words


def environment(scratch, klayout_path=KLAYOUT_PATH):
    # The kit's PCell library writes and deletes fixed-name files in TMPDIR while it loads, so
    # every KLayout run gets its own scratch folder.
    Path(scratch).mkdir(parents=True, exist_ok=True)
    return dict(os.environ, KLAYOUT_PATH=str(klayout_path), TMPDIR=str(scratch))
