"""Writes one cell's GDS: klayout -zz -r bostart/build.py -rd cell=NAME -rd out=FILE [-rd source=FILE.py]."""

import importlib
import importlib.util
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bostart import kit  # noqa: E402


def generator(name, source):
    if not source:
        return importlib.import_module(f"bostart.cells.{name}")
    spec = importlib.util.spec_from_file_location(name, source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(name, out, source):
    module = generator(name, source)
    layout = kit.new_layout()
    top = module.build(layout)
    top.name = name

    # write beside the target and rename, so a failed build leaves no GDS behind
    partial = out + ".partial.gds"
    layout.write(partial)
    os.replace(partial, out)


try:
    main(cell, out, globals().get("source"))  # noqa: F821 (cell and out come from -rd)
except kit.KitError as error:
    print(f"bostart: {error}", file=sys.stderr)
    sys.exit(1)
