"""Netlist check: xschem's netlist of a generated schematic against its cell in design/sizes.json."""

import argparse
import sys
from decimal import Decimal
from pathlib import Path

from bostart import spicetext
from bostart.sizing.schematic import MODELS, SIZES, BadSizes, read_cell

NAME = "netlist_check"

# exit codes: 0 every device and port agrees, 1 a difference, 2 nothing could be checked
EXPONENT = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
LENGTHS = {"w", "l"}
COUNTS = {"ng", "m", "b"}


class CannotCheck(Exception):
    """The netlist or the sizes file cannot be checked; exit 2."""


def number(text, where, exponent=0):
    """The value of a SPICE number, in units of 10**exponent."""
    match = spicetext.NUMBER.fullmatch(text)
    if not match:
        raise CannotCheck(f"{where}: {text!r} is not a plain number")
    value, scale = match.groups()
    return Decimal(value).scaleb(EXPONENT[scale.lower()] - exponent if scale else -exponent)


def logical_lines(path):
    """(line number, text) with continuation lines joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise CannotCheck(f"{path}: no such file")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise CannotCheck(f"{path}: not a text netlist") from None
    try:
        return spicetext.logical_lines(text)
    except spicetext.Continuation as error:
        raise CannotCheck(f"{path}:{error.line}: continuation with nothing to continue") from None


def instance(tokens, where):
    """Name, nodes, model and settings of one element line."""
    settings = {}
    words = []
    for token in tokens:
        if "=" not in token:
            if settings:
                raise CannotCheck(f"{where}: {token!r} after the first key=value setting")
            words.append(token)
            continue
        key, _, value = token.partition("=")
        if not key or not value:
            raise CannotCheck(f"{where}: setting {token!r} is not key=value")
        if key.lower() in settings:
            raise CannotCheck(f"{where}: {key}= given twice")
        settings[key.lower()] = value
    if len(words) < 3:
        raise CannotCheck(f"{where}: {tokens[0]} has no nodes and model")
    return words[0], words[1:-1], words[-1], settings


def read_netlist(path, cell):
    """Ports and element lines of .subckt cell, as xschem writes them."""
    ports, elements, names = None, [], {}
    current = None
    for index, line in logical_lines(path):
        where = f"{path}:{index}"
        tokens = line.split()
        card = tokens[0].lower()
        if card == ".subckt":
            if current is not None:
                raise CannotCheck(f"{where}: .subckt inside .subckt {current}")
            if len(tokens) < 2:
                raise CannotCheck(f"{where}: .subckt without a name")
            current = tokens[1]
            if current == cell:
                if ports is not None:
                    raise CannotCheck(f"{where}: .subckt {cell} twice")
                if any("=" in token for token in tokens[2:]):
                    raise CannotCheck(f"{where}: .subckt {cell} has parameters, which this check does not read")
                ports = tokens[2:]
        elif card == ".ends":
            if current is None:
                raise CannotCheck(f"{where}: .ends outside a .subckt")
            current = None
        elif card == ".end":
            break
        elif current is None:
            raise CannotCheck(f"{where}: {tokens[0]} outside a .subckt")
        elif current != cell:
            continue
        elif card[0].isalpha():
            elements.append((where, *instance(tokens, where)))
        else:
            raise CannotCheck(f"{where}: {tokens[0]} is not a line this check reads")
    if current is not None:
        raise CannotCheck(f"{path}: .subckt {current} has no .ends")
    if ports is None:
        raise CannotCheck(f"{path}: no .subckt {cell}")
    return ports, elements


def compare_device(item, where, nodes, model, settings):
    differences = []
    name = item.name
    if model != item.model:
        differences.append(f"{name}: model {model} in the netlist, {item.model} in sizes")
    pins = MODELS[item.model].pins
    if len(nodes) != len(pins):
        differences.append(f"{name}: {len(nodes)} nodes in the netlist, {len(pins)} in sizes ({' '.join(pins)})")
    else:
        for pin, node in zip(pins, nodes):
            if node != item.pins[pin]:
                differences.append(f"{name}: pin {pin} on {node} in the netlist, {item.pins[pin]} in sizes")

    expected = {"w": item.w, "l": item.l, "m": 1}
    if item.ng is not None:
        expected["ng"] = item.ng
    if item.b is not None:
        expected["b"] = item.b
    for key, value in expected.items():
        if key not in settings:
            unit = " um" if key in LENGTHS else ""
            differences.append(f"{name}: no {key}= in the netlist, {value}{unit} in sizes")
            continue
        text = settings[key]
        if key in LENGTHS:
            if number(text, where, -6) != value:
                differences.append(f"{name}: {key}={text} in the netlist, {value} um in sizes")
        elif number(text, where) != value:
            differences.append(f"{name}: {key}={text} in the netlist, {value} in sizes")
    for key in sorted(set(settings) - set(expected)):
        differences.append(f"{name}: {key}={settings[key]} in the netlist, no {key} in sizes")
    return differences


def compare(netlist, sizes, cell_name):
    cell = read_cell(sizes, cell_name)
    ports, elements = read_netlist(netlist, cell_name)
    differences = []
    if ports != cell.ports:
        differences.append(f".subckt ports {' '.join(ports)} in the netlist, {' '.join(cell.ports)} in sizes")

    # xschem writes each instance as its spiceprefix X followed by the device name
    found = {}
    for where, label, nodes, model, settings in elements:
        if label[0] not in "Xx" or len(label) < 2:
            differences.append(f"{label}: not an X instance, so no device of sizes")
            continue
        name = label[1:]
        if name in found:
            differences.append(f"{label}: twice in the netlist")
            continue
        found[name] = (where, nodes, model, settings)

    wanted = {item.name for item in cell.devices}
    for item in cell.devices:
        if item.name not in found:
            differences.append(f"{item.name}: in sizes, not in the netlist")
            continue
        differences += compare_device(item, *found[item.name])
    for name in found:
        if name not in wanted:
            differences.append(f"X{name}: in the netlist, not in sizes")
    return cell, differences


def parse_args(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m bostart.sizing.{NAME}",
                                     description="Compare xschem's netlist of a cell with the sizes file.")
    parser.add_argument("netlist")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--cell", default="ota_core")
    return parser.parse_args(argv)


def run(argv):
    args = parse_args(argv)
    cell, differences = compare(args.netlist, args.sizes, args.cell)
    for difference in differences:
        print(f"{NAME}: {difference}")
    if differences:
        print(f"{NAME}: {cell.name}: {len(differences)} differences between {args.netlist} and {args.sizes}")
        return 1
    print(f"{NAME}: {cell.name}: {len(cell.devices)} devices and {len(cell.ports)} ports of {args.netlist} "
          f"agree with {args.sizes}")
    return 0


def main(argv):
    try:
        return run(argv)
    except (CannotCheck, BadSizes) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 2
    except Exception as error:  # a crash is never a pass
        print(f"{NAME}: check crashed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
