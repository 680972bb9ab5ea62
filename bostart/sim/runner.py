"""Plain runner of the OTA benches: netlists a bench with xschem, runs it in ngspice, prints its figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

from bostart import spicetext
from bostart.sim import measure, probe, wake
from bostart.sizing import corners, spice

ROOT = Path(__file__).resolve().parents[2]
DATASHEET = ROOT / "cace" / "ota.yaml"
XSCHEM = ROOT / "xschem"
NETLISTS = ROOT / "build" / "netlist"
CELLS = NETLISTS / "ota.spice"
RUNS = ROOT / "build" / "bench"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"

DUT = "ota"
SENSE = {"outp": "sensep", "outn": "sensen"}
CONDITIONS = ("vdd", "cload", "vicm", "vref")
# a loop whose phase at 1 Hz is further than this from 0 deg is not negative feedback
DC_PHASE_LIMIT = 45.0
# least values of what a bench printed to show that it ran where it should (mV per output)
REACHED = {"reached_mv": 195.0, "high_reached_mv": 195.0, "low_reached_mv": 195.0}
# greatest values of what a bench printed to show that its figures had settled (percent)
SETTLED = {"drift_pct": 2.0}
# drive levels that a bench printed at each end of a sweep, as a sign of the datasheet's drive_level
DRIVES = {"high_drive_v": 1.0, "low_drive_v": -1.0}
DRIVE_TOLERANCE = 1e-3


class BenchError(RuntimeError):
    pass


class StimulusError(BenchError):
    """The run went through, but its stimulus is not the datasheet's, so none of its figures stands."""


# datasheet

def load_datasheet(path=DATASHEET):
    """Bench name -> template, printed figures and default conditions, from the CACE datasheet."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no datasheet at {path}")
    try:
        sheet = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise BenchError(f"{path}: not YAML: {error}") from error
    if not isinstance(sheet, dict) or not isinstance(sheet.get("parameters"), dict):
        raise BenchError(f"{path}: no parameters")
    cell = sheet.get("name")
    if not isinstance(cell, str) or not cell:
        raise BenchError(f"{path}: no name for the cell it describes")
    defaults = {name: entry.get("typical") for name, entry in (sheet.get("default_conditions") or {}).items()}
    benches = {}
    for name, parameter in sheet["parameters"].items():
        tool = (parameter.get("tool") or {}).get("ngspice") if isinstance(parameter, dict) else None
        if not isinstance(tool, dict) or "template" not in tool:
            continue
        figures = tool.get("variables") or []
        if not figures or not all(isinstance(figure, str) for figure in figures):
            raise BenchError(f"{path}: parameter {name} names no variables")
        conditions = dict(defaults)
        own = parameter.get("conditions") or {}
        for condition, entry in own.items():
            conditions[condition] = entry.get("typical", conditions.get(condition))
        benches[name] = {"template": tool["template"], "figures": list(figures), "conditions": conditions,
                         "own": [condition for condition in own if condition not in CONDITIONS], "cell": cell}
    if not benches:
        raise BenchError(f"{path}: no parameter runs ngspice")
    return benches


def bench_entry(name, path=DATASHEET):
    benches = load_datasheet(path)
    if name not in benches:
        raise BenchError(f"bench {name} is not in {path}; it has {', '.join(benches)}")
    return benches[name]


# netlists

def netlist_bench(template, folder):
    """The bench as xschem netlists it, run from the schematic folder so that symbols resolve."""
    schematic = XSCHEM / "tb" / template
    if not schematic.is_file():
        raise BenchError(f"no bench schematic {schematic}")
    if shutil.which("xschem") is None:
        raise BenchError("xschem is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / (schematic.stem + ".xschem.spice")
    out.unlink(missing_ok=True)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
         "--tcl", "set top_is_subckt 0; set undo_type memory",
         "-o", str(folder.resolve()), "-N", out.name, str(schematic.relative_to(XSCHEM))],
        cwd=XSCHEM, env=dict(os.environ, PDK="ihp-sg13g2", HOME=str(home.resolve())),
        capture_output=True, text=True)
    if result.returncode != 0 or not out.is_file():
        raise BenchError(f"xschem could not netlist {schematic}: {spice.last_lines(result.stdout + result.stderr)}")
    return out.read_text()


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


def defined(text):
    return {match.group(1).lower() for line in text.splitlines() if (match := SUBCKT.match(line))}


def strip_subckts(text, names):
    """The bench text without the definitions of the named subcircuits, which the cells netlist brings."""
    names = {name.lower() for name in names}
    kept, skipping = [], None
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if skipping is None and match and match.group(1).lower() in names:
            skipping = match.group(1)
            continue
        if skipping is not None:
            if ENDS.match(line):
                skipping = None
            continue
        if END.match(line):
            continue
        kept.append(line)
    if skipping is not None:
        raise BenchError(f"the bench netlist ends inside subcircuit {skipping}")
    return "\n".join(kept) + "\n"


def instances_of(text, model):
    """Instance lines of the bench's top level that call the model."""
    found = []
    depth = 0
    for _, line in spicetext.logical_lines(text):
        if SUBCKT.match(line):
            depth += 1
        elif ENDS.match(line):
            depth -= 1
        elif depth == 0 and line[:1].lower() == "x" and line.split()[-1].lower() == model:
            found.append(line)
    return found


def opened_cells(cells_text, cell=DUT):
    """The cells netlist with the sensing gates of the cell on their own ports (the CM loop's break)."""
    try:
        text, moved = probe.open_gates(cells_text, cell, SENSE)
    except ValueError as error:
        raise BenchError(f"cannot open the CM loop: {error}") from error
    return text, moved


# decks

def own_header(corner_name, conditions):
    """The header that signoff would write, for runs outside signoff."""
    corner = corners.pick([corner_name])[0]
    values = dict(conditions, vdd=corner.vdd)
    missing = [name for name in CONDITIONS if values.get(name) is None]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return "\n".join([
        f"* {corner.name}",
        corner.libraries(resistors=True, capacitors=True),
        *[f".param {name}={values[name]}" for name in CONDITIONS],
    ]) + "\n"


PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE | re.MULTILINE)


def missing_conditions(header_text, conditions, own=()):
    """.param lines for the datasheet's conditions that the header leaves out.

    signoff's header carries only the conditions that a row names, so a bench whose rows name
    none (bias_start) or some (supply) still needs the rest, at the datasheet's typical values.
    A bench's own conditions (own) follow the common ones.
    """
    given = {name.lower() for name in PARAM.findall(header_text)}
    lines = []
    for name in (*CONDITIONS, *own):
        if name in given:
            continue
        if conditions.get(name) is None:
            raise BenchError(f"no value for {name} in the header or the datasheet")
        lines.append(f".param {name}={conditions[name]}")
    return "\n".join(lines) + "\n"


def header_conditions(header_text):
    """The .param values of a header, as the text that follows each name."""
    found = {}
    for line in header_text.splitlines():
        match = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            found[match.group(1).lower()] = match.group(2)
    return found


def deck(name, bench_text, header, cells, cell=DUT, defaults=None):
    return "\n".join([
        f"{name} bench of the {cell}",
        f".include {header}",
        *([f".include {defaults}"] if defaults else []),
        f".include {cells}",
        bench_text.rstrip("\n"),
        ".end",
        "",
    ])


# figures

def judge(printed, figures, where, absent=None, conditions=None):
    """The figures a bench printed, after the checks that make them mean something.

    absent names the figures that a reading found to have no value, each with its reason; any
    other figure that is missing fails the run.
    """
    absent = absent or {}
    for name, value in printed.items():
        if name.endswith("dc_phase_deg") and not abs(value) < DC_PHASE_LIMIT:
            raise BenchError(f"{where}: the loop is not negative feedback at DC ({name} = {value:.1f} deg)")
        if name in REACHED and not value >= REACHED[name]:
            raise StimulusError(f"{where}: {name} = {value:.1f}, short of {REACHED[name]:g}")
        if name in SETTLED and not value <= SETTLED[name]:
            raise StimulusError(f"{where}: {name} = {value:.2f}, past {SETTLED[name]:g}: the figures had not settled")
    level = (conditions or {}).get("drive_level")
    if level is not None:
        for name, sign in DRIVES.items():
            if name not in printed:
                raise StimulusError(f"{where}: the bench printed no {name} to show its drive level")
            if abs(printed[name] - sign * float(level)) > DRIVE_TOLERANCE:
                raise StimulusError(f"{where}: {name} = {printed[name]:.4f} V, not the datasheet's "
                                 f"{sign * float(level):g} V")
    found = {}
    for figure in figures:
        if figure not in printed:
            if figure in absent:
                continue
            raise BenchError(f"{where}: the bench printed no {figure}")
        value = printed[figure]
        if not math.isfinite(value):
            raise BenchError(f"{where}: {figure} = {value}")
        found[figure] = value
    return found


def parse(output, where):
    """The 'name = number' lines of an ngspice run; an unreadable value line fails."""
    printed = {}
    for line in output.splitlines():
        if "=" not in line or line.lstrip().startswith(("*", "Note", "Warning", "warning")):
            continue
        name, _, value = line.partition("=")
        name = name.strip().lower()
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            continue
        try:
            printed[name] = float(value.split()[0])
        except (ValueError, IndexError) as error:
            raise BenchError(f"{where}: cannot read the value of {name}: {line.strip()}") from error
    return printed


def run(name, folder, header, cells, datasheet=DATASHEET):
    """Netlist, run and judge one bench with the corner that its header sets.

    Returns its figures and, for each figure that a reading found to have no value, the reason.
    """
    entry = bench_entry(name, datasheet)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = Path(cells)
    if not cells.is_file():
        raise BenchError(f"no cells netlist at {cells}")
    if not Path(header).is_file():
        raise BenchError(f"no header at {header}")
    cell = entry["cell"]
    bench_text = netlist_bench(entry["template"], folder)
    cells_text = cells.read_text()
    if cell not in defined(cells_text):
        raise BenchError(f"{cells} defines no subcircuit {cell}")
    bench_text = strip_subckts(bench_text, defined(cells_text))
    if instances_of(bench_text, cell + "_open"):
        text, moved = opened_cells(cells_text, cell)
        cells = folder / "cells_open.spice"
        cells.write_text(text)
        (folder / "opened.txt").write_text("\n".join(moved) + "\n")
    elif not instances_of(bench_text, cell):
        raise BenchError(f"bench {name} instantiates neither {cell} nor {cell}_open")
    defaults = folder / "conditions.spice"
    defaults.write_text(missing_conditions(Path(header).read_text(), entry["conditions"], entry["own"]))
    text = deck(name, bench_text, Path(header).resolve(), cells.resolve(), cell, defaults.resolve())
    try:
        output = spice.run(text, folder, name=f"{name}.sp")
    except spice.SimulationError as error:
        raise BenchError(str(error)) from error
    printed = parse(output, folder)
    absent = {}
    if name in POST:
        conditions = dict(entry["conditions"], **header_conditions(Path(header).read_text()))
        try:
            figures, absent = POST[name](folder, conditions)
        except measure.StimulusError as error:
            raise StimulusError(f"{folder}: {error}") from error
        except measure.MeasureError as error:
            raise BenchError(f"{folder}: {error}") from error
        printed.update(figures)
    return judge(printed, entry["figures"], folder, absent, entry["conditions"]), absent


# the bias lines as the bias_start bench writes them, after its enable and supply
START_LINES = ["nbias", "pbias", "ncas", "pcas", "pref"]
START_COLUMNS = ["en_bias", "vddb", *START_LINES]
START_TIMES = ("first", "power_down", "second", "window")
START_BAND = 0.01
STOP_SLACK = 1e-12
START_HOLD = 50e-9
# a line below a tenth of its 3 uA, or below 50 mV, has not started
START_FLOORS = {"nbias": 0.3e-6, "pbias": 0.3e-6, "ncas": 0.05, "pcas": 0.05, "pref": 0.05}


def startup(folder, conditions):
    """The later of the two wakes' start-up times: every line within 1 % of its final value.

    The enable's edges are read back from the waveform and must lie within 0.5 ns of the datasheet's.
    """
    missing = [name for name in START_TIMES if conditions.get(name) is None]
    if missing:
        raise measure.MeasureError(f"the datasheet gives no {', '.join(missing)} for bias_start")
    first, power_down, second, span = (float(conditions[name]) * 1e-9 for name in START_TIMES)
    times, columns = measure.read_columns(Path(folder) / "lines.data", START_COLUMNS)
    measure.check_edges(times, columns["en_bias"], columns["vddb"] / 2, [(first, 1), (power_down, -1), (second, 1)],
                        wake.EDGE_TOLERANCE, "en_bias")
    # the run's last sample may fall a rounding error short of the window's end
    if times[-1] < second + span - STOP_SLACK:
        raise measure.StimulusError(f"the transient stops at {times[-1] * 1e9:.2f} ns, before the second "
                                    f"window ends at {(second + span) * 1e9:.2f} ns")
    lines = {name: columns[name] for name in START_LINES}
    found = [measure.worst_settle(times, lines, edge, min(edge + span, times[-1]), START_BAND, START_HOLD,
                                  START_FLOORS)[1]
             for edge in (first, second)]
    return {"startup_ns": 1e9 * max(found)}, {}


def wake_figures(folder, conditions):
    try:
        cload = spicetext.number(conditions.get("cload"))
    except ValueError as error:
        raise measure.MeasureError(f"cload: {error}") from error
    return wake.read(Path(folder) / "wake.data", conditions, cload)


POST = {"bias_start": startup, "wake": wake_figures, "wake_reversed": wake_figures}


def printed_lines(figures):
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def limits(path=DATASHEET):
    """(bench, figure) -> (minimum, maximum) from the datasheet's spec entries."""
    sheet = yaml.safe_load(Path(path).read_text())
    found = {}
    for bench, parameter in sheet["parameters"].items():
        for figure, entry in (parameter.get("spec") or {}).items():
            found[(bench, figure)] = tuple((entry.get(side) or {}).get("value") for side in ("minimum", "maximum"))
    return found


def datasheet(corner_name, folder=RUNS, path=DATASHEET, cells=CELLS):
    """Every bench of the datasheet at one corner, as a table with the limits; misses are marked."""
    rows = [("bench", "figure", "value", "limit", "")]
    bounds = limits(path)
    for name, entry in load_datasheet(path).items():
        run_folder = Path(folder) / name / corner_name
        run_folder.mkdir(parents=True, exist_ok=True)
        header = run_folder / "header.spice"
        header.write_text(own_header(corner_name, entry["conditions"]))
        figures, absent = run(name, run_folder, header, cells, path)
        for figure in entry["figures"]:
            least, most = bounds.get((name, figure), (None, None))
            limit = " ".join(text for text in (least is not None and f"at least {least:g}",
                                               most is not None and f"at most {most:g}") if text)
            if figure in absent:
                bounded = least is not None or most is not None
                rows.append((name, figure, "none", limit or "none", ("missed: " if bounded else "") + absent[figure]))
                continue
            value = figures[figure]
            missed = (least is not None and value < least) or (most is not None and value > most)
            rows.append((name, figure, f"{value:.4g}", limit or "none", "missed" if missed else ""))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bostart.sim.runner",
                                     description="Run one bench of the datasheet and print its figures.")
    parser.add_argument("bench", help="a bench of the datasheet, or all for the datasheet table")
    parser.add_argument("--corner", help="run outside signoff at this corner of the specification")
    parser.add_argument("--netlist", help="cells netlist outside signoff (build/netlist/CELL.spice)")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE", help="a condition")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    args = parser.parse_args(argv)
    try:
        if args.bench == "all":
            if not args.corner:
                raise BenchError("all needs --corner")
            cells = Path(args.netlist or CELLS)
            print(f"datasheet of the {DUT} at {args.corner} (schematic, {os.path.relpath(cells, ROOT)})")
            print(datasheet(args.corner, Path(args.folder or RUNS), args.datasheet, cells))
            return 0
        if args.corner:
            entry = bench_entry(args.bench, args.datasheet)
            conditions = dict(entry["conditions"])
            for item in args.at:
                key, _, value = item.partition("=")
                conditions[key.strip()] = value.strip()
            folder = Path(args.folder or RUNS / args.bench / args.corner)
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(own_header(args.corner, conditions))
            cells = args.netlist or NETLISTS / f"{entry['cell']}.spice"
            figures, absent = run(args.bench, folder, header, cells, args.datasheet)
        else:
            missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
                       if not os.environ.get(key)]
            if missing:
                raise BenchError(f"give --corner, or run under signoff ({', '.join(missing)} not set)")
            figures, absent = run(args.bench, os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                  os.environ["SIGNOFF_NETLIST"], args.datasheet)
    except StimulusError as error:
        # signoff counts a command that exits non-zero as a crash, not as a failed row, so under
        # signoff a run with the wrong stimulus exits 0 and prints no figure, and its rows fail
        print(f"runner: {error}; no figure is printed", file=sys.stderr)
        return 1 if args.corner or args.bench == "all" else 0
    except (BenchError, ValueError) as error:
        print(f"runner: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed_lines(figures)))
    for figure, reason in absent.items():
        print(f"runner: no {figure}: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
