"""Writes one cell's GDS; runs as klayout -zz -r bostart/build.py -rd cell=NAME -rd out=FILE."""

import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bostart import kit  # noqa: E402


def main(name, out):
    module = importlib.import_module(f"bostart.cells.{name}")
    layout = kit.new_layout()
    top = module.build(layout)
    top.name = name
    partial = out + ".partial.gds"
    layout.write(partial)
    os.replace(partial, out)


try:
    main(cell, out)  # noqa: F821 (set by -rd)
except kit.KitError as error:
    print(f"bostart: {error}", file=sys.stderr)
    sys.exit(1)
