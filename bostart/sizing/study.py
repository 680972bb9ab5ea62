"""The paper study: every hand expression against ngspice, judged by the hand check."""

import argparse
import csv
import sys
import time
from pathlib import Path

from bostart.checks import hand as hand_check
from bostart.sizing import amplifier, corners, ota, spice, swing, tables

ROOT = corners.ROOT
OUT = ROOT / "build" / "study"
PENDING = ROOT / "signoff" / "pending"
SHORT = amplifier.CORNERS


def collect(corner_names=None, folder=OUT):
    every = [corner.name for corner in corners.pick(corner_names)]
    gains = [name for name in every if name in amplifier.CORNERS]
    found = []
    if gains:
        found += amplifier.rows(gains, Path(folder) / "amplifier")
    found += swing.rows(every, Path(folder) / "swing")
    gm_rows, points = ota.rows(every, Path(folder) / "ota")
    print(ota.table(points))
    print(ota.headroom_table(every)[0])
    pulls = ota.pull_up(every, Path(folder) / "pull_up")
    pushes = ota.pull_down(every, Path(folder) / "pull_down")
    print(ota.pull_up_table(pulls))
    print(ota.pull_down_table(pushes))
    print(ota.cm_loop_table(ota.cm_loop(every, Path(folder) / "cm_loop")))
    print(ota.cm_loop_table(ota.dm_loop(every, Path(folder) / "dm_loop"), kind="DM"))
    budgeted = [name for name in every if name in ota.BUDGET_CORNERS]
    if budgeted:
        print(ota.phase_budget_table(ota.phase_budget(budgeted, Path(folder) / "phase_budget")))
    print(ota.cascode_headroom_table(ota.cascode_headroom(every, Path(folder) / "cascode_headroom")))
    loops = ota.cm_loop(every, Path(folder) / "cm_loop_budget", load=ota.LOAD + ota.WIRING)
    print(ota.budget_table(ota.budgets(points, pulls, pushes, loops)))
    print(ota.line_table(points, pulls))
    print(ota.residue_table(ota.residue(every, Path(folder) / "residue"),
                            ota.residue(every, Path(folder) / "residue", ideal=True)))
    woken = [name for name in every if name in ota.WAKE_CORNERS]
    if woken:
        print(ota.wake_table(ota.wake(woken, Path(folder) / "wake")))
    return found + gm_rows


def write(found, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(hand_check.HEADER)
        for row in found:
            writer.writerow([row["expression"], row["corner"], repr(float(row["hand"])),
                             repr(float(row["ngspice"])), row["tolerance"], row["unit"]])
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bostart.sizing.study")
    parser.add_argument("--corners", help="comma-separated corners (default: every corner)")
    parser.add_argument("--short", action="store_true", help=f"only {', '.join(SHORT)}")
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(argv)
    names = list(SHORT) if options.short else (options.corners.split(",") if options.corners else None)
    started = time.monotonic()
    try:
        found = collect(names, options.out)
    except (spice.SimulationError, tables.MissingTable, ValueError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 2
    table = write(found, Path(options.out) / "study.csv")
    print(f"study: {len(found)} comparisons in {time.monotonic() - started:.0f} s, written to {table}")
    return hand_check.main([str(table), "--pending", str(PENDING)])


if __name__ == "__main__":
    sys.exit(main())
