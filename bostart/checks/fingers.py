"""Finger check: gate fingers drawn in the GDS against the schematic's devices, dummies included."""

import sys
from collections import Counter

import klayout.db as db

from bostart import spicetext
from bostart.checks.gds import CannotCheck, Where, flat, merged, read_layout

NAME = "fingers"

# exit codes: 0 every pair matched, 1 a difference or a gate that is no finger, 2 a pair that could not be checked
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
# resistors have no gate fingers, and LVS compares their merged length
RESISTORS = {"rppd", "rhigh", "rsil"}
# the parameters of the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits
PARAMETERS = {"w", "l", "ng", "m", "mm_ok", "as", "ad", "pd", "ps", "trise", "z1", "z2", "wmin", "rfmode",
              "pre_layout"}


# layout side

def side_strips(box):
    """One database unit outside each side of the box."""
    return {
        "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right + 1, box.top),
        "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, box.top + 1),
    }


def finger_size(polygon, diffusion):
    """(W, L) in dbu of a plain finger, or the reason it is none.

    W runs along the two opposite sides that border source and drain, and L between them.
    """
    if not polygon.is_box():
        return None, "is not a rectangle"
    box = polygon.bbox()
    bordered = [side for side, strip in side_strips(box).items()
                if not (diffusion & db.Region(strip)).is_empty()]
    if bordered == ["left", "right"]:
        return (box.height(), box.width()), None
    if bordered == ["bottom", "top"]:
        return (box.width(), box.height()), None
    sides = ", ".join(bordered) if bordered else "no side"
    return None, f"has source or drain on {sides}, so it is no plain finger"


def layout_fingers(path):
    """Counter of (type, W nm, L nm) and the gates that are no fingers, with the top cell's name."""
    layout, top = read_layout(path)
    where = Where(layout.dbu)
    to_nm = layout.dbu * 1000

    activ = flat(layout, top, "Activ")
    gatpoly = flat(layout, top, "GatPoly")
    psd = flat(layout, top, "pSD")
    nwell = flat(layout, top, "NWell")
    diffusion = merged(activ - gatpoly)
    gates = merged(gatpoly & activ)

    # the kit's LVS takes a PMOS gate from pSD and an NMOS gate from neither pSD nor NWell
    kinds = {
        "pmos": merged(gates & psd & nwell),
        "nmos": merged(gates - psd - nwell),
    }
    problems = []
    for polygon in merged(gates - kinds["pmos"] - kinds["nmos"]).each():
        problems.append(f"gate at {where.centre(db.Region(polygon))} is neither nmos nor pmos "
                        f"(only one of pSD and NWell covers it)")

    counts = Counter()
    for kind, region in kinds.items():
        for polygon in region.each():
            size, reason = finger_size(polygon, diffusion)
            if reason:
                problems.append(f"{kind} gate at {where.centre(db.Region(polygon))} {reason}")
                continue
            width, length = size
            counts[(kind, round(width * to_nm), round(length * to_nm))] += 1
    return top.name, counts, problems


# schematic side

def number(text, where):
    try:
        return spicetext.number(text)
    except ValueError:
        raise CannotCheck(f"{where}: {text!r} is not a plain number") from None


def whole(text, where):
    value = number(text, where)
    if value < 1 or value != int(value):
        raise CannotCheck(f"{where}: {text!r} is not a whole number of at least 1")
    return int(value)


def spice_lines(path):
    """(line number, text) with continuation lines joined and comments dropped."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise CannotCheck("no such file") from None
    except (UnicodeDecodeError, IsADirectoryError) as error:
        raise CannotCheck(f"not a text netlist ({type(error).__name__})") from None
    try:
        return spicetext.logical_lines(text)
    except spicetext.Continuation as error:
        raise CannotCheck(str(error)) from None


def device(tokens, where):
    """(type, W nm, L nm, fingers) of one transistor instance line, None for a resistor."""
    for token in tokens[1:]:
        if token.startswith("=") or token.endswith("="):
            raise CannotCheck(f"{where}: a setting with spaces around '=', which this check does not read")
    words = [token for token in tokens[1:] if "=" not in token]
    settings = [token for token in tokens[1:] if "=" in token]
    if tokens[1:] != words + settings:
        raise CannotCheck(f"{where}: a word after the first key=value setting")
    if len(words) < 2:
        raise CannotCheck(f"{where}: no model name")
    model = words[-1].lower()
    if model in RESISTORS:
        return None
    if model not in MODELS:
        raise CannotCheck(f"{where}: model {words[-1]} is not a transistor this check knows")
    if len(words) != 5:
        raise CannotCheck(f"{where}: {model} with {len(words) - 1} terminals, not 4")

    values = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        key = key.lower()
        if key not in PARAMETERS:
            raise CannotCheck(f"{where}: {model} has no parameter {key!r}")
        if key in values:
            raise CannotCheck(f"{where}: {key}= given twice")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise CannotCheck(f"{where}: no {key}= on {tokens[0]}")

    # ng and m default to 1 in the kit's model
    fingers = whole(values.get("ng", "1"), where)
    multiplier = whole(values.get("m", "1"), where)
    width = number(values["w"], where) * 1e9
    length = number(values["l"], where) * 1e9
    return MODELS[model], round(width / fingers), round(length), fingers * multiplier


def schematic_fingers(path, cell):
    """Counter of (type, W nm, L nm) over the devices of .subckt cell."""
    circuits = {}
    current = None
    for index, line in spice_lines(path):
        where = f"line {index}"
        tokens = line.split()
        card = tokens[0].lower()
        if card == ".subckt":
            if current is not None:
                raise CannotCheck(f"{where}: .subckt inside .subckt {current}")
            if len(tokens) < 2:
                raise CannotCheck(f"{where}: .subckt without a name")
            current = tokens[1].lower()
            if current in circuits:
                raise CannotCheck(f"{where}: .subckt {tokens[1]} twice")
            circuits[current] = Counter()
        elif card == ".ends":
            if current is None:
                raise CannotCheck(f"{where}: .ends outside a .subckt")
            current = None
        elif card == ".end":
            break
        elif card[0] in "xm":
            if current is None:
                raise CannotCheck(f"{where}: {tokens[0]} outside a .subckt")
            found = device(tokens, where)
            if found is None:
                continue
            kind, width, length, count = found
            circuits[current][(kind, width, length)] += count
        else:
            raise CannotCheck(f"{where}: {tokens[0]} is not a line this check reads")
    if current is not None:
        raise CannotCheck(f".subckt {current} has no .ends")
    if cell.lower() not in circuits:
        found = ", ".join(sorted(circuits)) or "none"
        raise CannotCheck(f"no .subckt {cell} for the layout's top cell (found: {found})")
    return circuits[cell.lower()]


# comparison

def size(nm):
    """1000 -> '1.00', 130 -> '0.13', 1002 -> '1.002'."""
    text = f"{nm / 1000:.3f}"
    return text[:-1] if text.endswith("0") else text


def label(key):
    kind, width, length = key
    return f"{kind} W {size(width)} L {size(length)}"


def plural(count):
    return f"{count} finger{'s' if count != 1 else ''}"


def check(layout_path, netlist_path):
    """Problems found in one pair of views (list of text lines) and the summary for a pass."""
    cell, drawn, problems = layout_fingers(layout_path)
    wanted = schematic_fingers(netlist_path, cell)
    if not drawn and not wanted and not problems:
        raise CannotCheck("no transistor finger in the layout or the schematic")

    keys = sorted(set(drawn) | set(wanted), key=lambda key: (key[0], key[2], key[1]))
    for key in keys:
        if drawn[key] != wanted[key]:
            problems.append(f"{label(key)}: layout {plural(drawn[key])}, schematic {wanted[key]}")
    total = sum(drawn.values())
    classes = ", ".join(f"{label(key)}: {drawn[key]}" for key in keys)
    return problems, f"layout and schematic agree on {plural(total)} ({classes})"


def main(argv):
    if not argv or len(argv) % 2:
        print(f"usage: python3 -m bostart.checks.{NAME} CELL.gds CELL.spice [CELL.gds CELL.spice ...]",
              file=sys.stderr)
        return 2
    worst = 0
    for layout_path, netlist_path in zip(argv[0::2], argv[1::2]):
        try:
            problems, summary = check(layout_path, netlist_path)
        except CannotCheck as error:
            print(f"{NAME}: {layout_path}: cannot check against {netlist_path}: {error}", file=sys.stderr)
            worst = 2
            continue
        except Exception as error:  # a crash is never a pass
            print(f"{NAME}: {layout_path}: check crashed: {type(error).__name__}: {error}", file=sys.stderr)
            worst = 2
            continue
        if problems:
            for problem in problems:
                print(f"{NAME}: {layout_path}: {problem}")
            worst = max(worst, 1)
        else:
            print(f"{NAME}: {layout_path}: {summary}")
    return worst


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
