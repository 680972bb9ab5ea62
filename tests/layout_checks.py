"""Running our layout checks and the kit's DRC deck on written test layouts."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb

import builds

ROOT = Path(__file__).resolve().parent.parent
DECK = builds.KLAYOUT_PATH / "tech" / "drc" / "ihp-sg13g2.drc"
PLACE = re.compile(r"at \((-?[0-9.]+), (-?[0-9.]+)\) um")


def check(name, *paths):
    run = subprocess.run([sys.executable, "-m", f"bostart.checks.{name}", *map(str, paths)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout + run.stderr


def place(output):
    x, y = PLACE.search(output).groups()
    return float(x), float(y)


def near(found, want, within=0.002):
    return abs(found[0] - want[0]) <= within and abs(found[1] - want[1]) <= within


def kit_drc(path, table, rule, scratch):
    """Markers of one rule from the kit's own DRC deck, run on that rule's table alone."""
    scratch.mkdir(parents=True)
    report = scratch / "drc.lyrdb"
    log = scratch / "drc.log"
    switches = {"input": path, "topcell": "TOP", "report": report, "log": log, "tables": table,
                "no_feol": "true", "no_beol": "true", "no_offgrid": "true", "no_angle": "true",
                "no_pin": "true", "no_forbidden": "true", "threads": "1", "run_mode": "deep"}
    words = ["klayout", "-b", "-r", str(DECK)]
    for key, value in switches.items():
        words += ["-rd", f"{key}={value}"]
    run = subprocess.run(words, cwd=scratch, env=builds.environment(scratch / "tmp"),
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"Executing rule {rule}" in log.read_text(), f"the kit's deck did not run {rule}"
    database = rdb.ReportDatabase("kit")
    database.load(str(report))
    counts = {category.name(): category.num_items() for category in database.each_category()}
    assert rule in counts, f"no {rule} category in {report}"
    return counts[rule]
