"""Wide-line spacing check: the space beside a wide metal line over a long parallel run."""

import sys
from dataclasses import dataclass

import klayout.db as db

from bostart.checks.gds import CannotCheck, Where, dbu_length, flat, merged, read_layout, run
from bostart.kit import METALS, RULES

NAME = "widespace"


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    space: int      # nm
    width: int      # nm, a line must be wider than this
    run: int        # nm, the parallel run must be longer than this
    outside: str = None   # layer whose area the rule leaves out


def rules():
    found = []
    for number, metal in enumerate(METALS, start=1):
        key = "M1" if number == 1 else "Mx"
        for letter in ("e", "f"):
            found.append(Rule(f"M{number}.{letter}", metal, RULES[f"{key}.{letter}"],
                              RULES[f"{key}.{letter}_w"], RULES[f"{key}.{letter}_cr"]))
    # TM2.bR is not checked inside inductors
    found.append(Rule("TM2.bR", "TopMetal2", RULES["TM2.bR"], RULES["TM2.bR_w"], RULES["TM2.bR_cr"], "IND"))
    return found


RULE_LIST = rules()
NARROWEST = {layer: min(rule.width for rule in RULE_LIST if rule.layer == layer)
             for layer in {rule.layer for rule in RULE_LIST}}


def wide_parts(metal, half):
    """The parts of metal wider than twice half (dbu): the metal opened by half."""
    return merged(metal.sized(-half).sized(half))


@dataclass
class Violation:
    shortfall: int
    rule: Rule
    distance: int
    box: db.Box


def check(path):
    layout, top = read_layout(path)
    where = Where(layout.dbu)
    layers = {name: flat(layout, top, name) for name in [*METALS, "TopMetal2", "IND"]}
    if all(layers[name].is_empty() for name in [*METALS, "TopMetal2"]):
        raise CannotCheck("no shapes on Metal1 to Metal5 or TopMetal2")

    violations = []
    wide_lines = 0
    for rule in RULE_LIST:
        metal = layers[rule.layer]
        if metal.is_empty():
            continue
        judged = merged(metal - layers[rule.outside]) if rule.outside else metal

        # an odd width in dbu rounds the half down, so a line exactly that wide counts as wide
        wide = wide_parts(judged, dbu_length(layout, rule.width / 2, "down"))
        if rule.width == NARROWEST[rule.layer]:
            wide_lines += wide.count()
        if wide.is_empty():
            continue
        space = dbu_length(layout, rule.space, "up")
        longer_than = dbu_length(layout, rule.run, "down")
        pairs = metal.separation_check(wide, space, metrics=db.Metrics.Euclidian,
                                       min_projection=longer_than + 1)
        for pair in pairs.each():
            violations.append(Violation(space - pair.distance(), rule, pair.distance(), pair.bbox()))

    if not violations and not wide_lines:
        return [], "no metal line wide enough for a wide-line rule"
    if not violations:
        return [], f"every space beside the {wide_lines} wide line{'s' if wide_lines != 1 else ''} meets its rule"

    order = {rule.name: index for index, rule in enumerate(RULE_LIST)}
    worst = min(violations, key=lambda violation: (-violation.shortfall, order[violation.rule.name],
                                                   violation.box.bottom, violation.box.left))
    rule = worst.rule
    centre = where.point((worst.box.left + worst.box.right) / 2, (worst.box.bottom + worst.box.top) / 2)
    count = len(violations)
    return [f"{rule.layer} space {worst.distance * layout.dbu:.3f} um beside a line wider than "
            f"{rule.width / 1000:.3f} um at {centre}, under {rule.name} {rule.space / 1000:.3f} um "
            f"({count} space{'s' if count != 1 else ''} under the wide-line rules)"], ""


def main(argv):
    return run(NAME, check, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
