"""Logical lines of a SPICE netlist."""

import re


class Continuation(ValueError):
    """A '+' line with no line before it to continue."""

    def __init__(self, line):
        super().__init__(f"line {line}: continuation with nothing to continue")
        self.line = line


def logical_lines(text):
    """(line number, text) with continuation lines joined and comments and blank lines dropped."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Continuation(index)
            start, previous = lines[-1]
            lines[-1] = (start, previous + " " + line[1:].strip())
            continue
        lines.append((index, line))
    return lines


NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    """The value of a SPICE number such as 0.5p or 2meg; ValueError for anything else."""
    match = NUMBER.fullmatch(str(text))
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value, scale = match.groups()
    return float(value) * (SCALE[scale.lower()] if scale else 1.0)
