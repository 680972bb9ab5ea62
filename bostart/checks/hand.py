"""Hand-analysis check: each hand estimate against its ngspice result, within the row's tolerance."""

import csv
import math
import os
import re
import sys
from dataclasses import dataclass

NAME = "hand"
HEADER = ["expression", "corner", "hand", "ngspice", "tolerance", "unit"]
NAME_PATTERN = re.compile(r"[a-z0-9_]+")
MISS_KEY = re.compile(r"bostart:hand:([a-z0-9_]+):([a-z0-9_]+)")
SLACK = 1e-12  # float noise only, so a ratio of exactly 1 + tolerance still agrees
USAGE = f"usage: python3 -m bostart.checks.{NAME} TABLE.csv [--pending signoff/pending]"


class CannotCheck(Exception):
    """The table or the pending list cannot be checked; exit 2."""


@dataclass(frozen=True)
class Row:
    expression: str
    corner: str
    hand: float
    ngspice: float
    tolerance: float
    unit: str

    @property
    def pair(self):
        return (self.expression, self.corner)

    @property
    def ratio(self):
        return self.hand / self.ngspice

    @property
    def misfit(self):
        # a ratio of zero or below means a swapped sign or sense, worse than any positive ratio
        return (self.ratio <= 0, abs(self.ratio - 1))

    @property
    def agrees(self):
        return self.ratio > 0 and abs(self.ratio - 1) <= self.tolerance + SLACK


def finite(text, where, column):
    try:
        value = float(text)
    except ValueError:
        raise CannotCheck(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CannotCheck(f"{where}: {column} {text!r} is not finite")
    return value


def parse_row(fields, where):
    if len(fields) != len(HEADER):
        raise CannotCheck(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
    expression, corner, hand, ngspice, tolerance, unit = fields
    for column, name in (("expression", expression), ("corner", corner)):
        if not NAME_PATTERN.fullmatch(name):
            raise CannotCheck(f"{where}: {column} {name!r} is not lower-case letters, digits and underscores")
    row = Row(expression, corner, finite(hand, where, "hand"), finite(ngspice, where, "ngspice"),
              finite(tolerance, where, "tolerance"), unit.strip())
    if row.ngspice == 0:
        raise CannotCheck(f"{where}: ngspice is zero, so there is no ratio")
    if not 0 < row.tolerance < 1:
        raise CannotCheck(f"{where}: tolerance {tolerance} is not a fraction between 0 and 1")
    if not row.unit:
        raise CannotCheck(f"{where}: no unit")
    return row


def read_table(path):
    if not os.path.isfile(path):
        raise CannotCheck(f"{path}: no such file")
    rows, seen = [], {}
    with open(path, newline="", encoding="utf-8-sig") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None:
            raise CannotCheck(f"{path}: empty file")
        if header != HEADER:
            raise CannotCheck(f"{path}:1: header {','.join(header)!r}, expected {','.join(HEADER)!r}")
        for fields in reader:
            where = f"{path}:{reader.line_num}"
            row = parse_row(fields, where)
            if row.pair in seen:
                raise CannotCheck(f"{where}: {row.expression} at {row.corner} repeats line {seen[row.pair]}")
            seen[row.pair] = reader.line_num
            rows.append(row)
    if not rows:
        raise CannotCheck(f"{path}: header only, no rows")
    return rows


def pending_misses(path):
    """Study keys of the pending list, as (expression, corner) mapped to their line number."""
    if not os.path.isfile(path):
        raise CannotCheck(f"{path}: no such file")
    listed = {}
    with open(path, encoding="utf-8") as stream:
        for line_number, line in enumerate(stream, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            key = text.split()[0]
            if not key.startswith("bostart:hand:"):
                continue
            # refuse a listed-miss key we cannot read rather than drop it
            match = MISS_KEY.fullmatch(key)
            if not match:
                raise CannotCheck(f"{path}:{line_number}: {key} is not bostart:hand:EXPRESSION:CORNER")
            listed.setdefault(match.groups(), line_number)
    return listed


def listed_misses(pending_path):
    return set(pending_misses(pending_path))


def parse_args(argv):
    table, pending = None, None
    args = list(argv)
    while args:
        arg = args.pop(0)
        if arg == "--pending" and args:
            pending = args.pop(0)
        elif arg.startswith("-") or table is not None:
            raise CannotCheck(f"unexpected argument {arg!r}; {USAGE}")
        else:
            table = arg
    if table is None:
        raise CannotCheck(USAGE)
    return table, pending


def run(argv):
    table, pending = parse_args(argv)
    rows = read_table(table)
    listed = pending_misses(pending) if pending else {}
    for (expression, corner), line_number in listed.items():
        if (expression, corner) not in {row.pair for row in rows}:
            raise CannotCheck(f"{pending}:{line_number}: bostart:hand:{expression}:{corner} "
                              f"names no row of {table}")

    # one aligned line per row
    cells = [[row.expression, row.corner, f"{row.hand:g}", f"{row.ngspice:g}", f"{row.ratio:.4f}",
              ("agreed" if row.agrees else "missed") + (" (listed)" if row.pair in listed else "")]
             for row in rows]
    widths = [max(len(line[i]) for line in cells) for i in range(5)]
    for line in cells:
        print("  ".join([cell.ljust(width) for cell, width in zip(line, widths)] + line[5:]))

    # listed rows that agree now
    stale = [row for row in rows if row.agrees and row.pair in listed]
    for row in stale:
        print(f"{NAME}: bostart:hand:{row.expression}:{row.corner} agrees now, "
              f"so its pending row must be removed")

    missed = [row for row in rows if not row.agrees]
    expected = [row for row in missed if row.pair in listed]
    worst = max(rows, key=lambda row: row.misfit)
    print(f"{NAME}: {len(rows) - len(missed)} agreed, {len(missed)} missed ({len(expected)} listed); "
          f"worst {worst.expression} at {worst.corner}, ratio {worst.ratio:.4f}")
    return 1 if stale or len(expected) < len(missed) else 0


def main(argv):
    try:
        return run(argv)
    except CannotCheck as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 2
    except Exception as error:  # a crash is never a pass
        print(f"{NAME}: check crashed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
