"""Logical lines of a SPICE netlist."""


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
