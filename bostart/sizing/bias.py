"""Sizing of the bias cell: its devices, and its operating point alone and driving ota_core."""

import argparse
import sys
from pathlib import Path

from bostart.sizing import corners, ota, spice

ROOT = corners.ROOT
OUT = ROOT / "build" / "bias"
PORTS = ["vdd", "vss", "en_bias", "nbias", "pbias", "ncas", "pcas", "pref"]
LINES = ("nbias", "pbias", "ncas", "pcas", "pref")
CURRENT_LINES = ("nbias", "pbias")
VOLTAGE_LINES = ("ncas", "pcas", "pref")

UNIT = ota.UNIT
NMOS_FINGER = ota.NMOS_FINGER
PMOS_FINGER = ota.PMOS_FINGER

# unit fingers of each branch; the nbias, ncas and pref branches carry several units so that each
# line's DC source resistance stays under 11 kOhm (the lines bench)
UNITS = {"pbias": 2, "nbias": 4, "reference": 1, "shift": 1, "ncas": 6, "pref": 6}

# W and L in um; the triode stacks give W, L and the number of fingers in series
GEOMETRY = {
    "reference": (1.2, 2.0),
    "follower": (4.0, 1.0),
    "pcascode": (2.0, 0.5),
    "nbias_cascode": (1.2, 0.5),
    "ncas_diode": (1.0, 0.5),
    "ncas_triode": (1.0, 0.5, 10),
    "pref_triode": (2.2, 0.5, 6),
    # the layout's rows need a finger wide enough for a contact, so the pull-up is twice as wide and long
    "pullup": (0.3, 16.0),
    "startup": (0.5, 2.0),
    "kick_switch": (0.3, 0.5),
    "off_n": (0.5, 0.13),
    "off_p": (1.0, 0.13),
    "inverter_n": (0.5, 0.5),
    "inverter_p": (1.0, 0.13),
}
RESISTOR = {"reference": 33e3, "shift": 31e3}

# the drain voltages of ota_core's unit sources, at which a line's current is read
DRAIN = {"nbias": 0.3, "pbias": 0.25}

# line current over the design value: the bounds the budgets of ota_core allow
WINDOW = {"tt": (None, 1.13), "ss_cold_low": (0.93, None), "ss_hot_low": (0.92, None),
          "fs_cold_low": (0.78, None), "ff_hot_high": (None, 1.51)}
# the supply of ota_core at ff_hot_high at tt's line currents, with the harness's two line diodes,
# over which the bias cell's own current is taken off the upper bound there
SUPPLY_AT_FF = 251e-6
POWER_DOWN_BUDGET = 30e-9


def switch_width(kind, current):
    """Width of a switch at the current density of ota_core's own switches."""
    if kind == "n":
        return ota.GEOMETRY["switch_tail"][0] * current / ota.CURRENT["tail"]
    return ota.GEOMETRY["switch_fold"][0] * current / (ota.CURRENT["fixed"] + ota.CURRENT["section"])


def on_grid(width):
    """width rounded so that each of its fingers is a whole number of 10 nm.

    The kit's PCell centres its contacts in the finger, so a finger of an odd number of 5 nm
    steps (9.335 um) put them off the 5 nm grid.
    """
    count = ota.fingers(width)
    return round(round(width / count / 0.01) * 0.01 * count, 3)


def units(finger, count):
    return finger[0] * count, finger[1], count


def stack(cell, kind, prefix, drain, source, gate, geometry, parallel=1):
    """count devices in series on one gate, each of parallel fingers of the geometry's width."""
    width, length, count = geometry
    chain = [drain] + [f"{prefix.lower()}{index}" for index in range(1, count)] + [source]
    for index in range(count):
        getattr(cell, kind)(f"{prefix}{index + 1}", chain[index], gate, chain[index + 1], width * parallel, length,
                            parallel)


def build():
    """The bias cell as a list of devices."""
    cell = ota.Cell()
    g = GEOMETRY
    u = UNITS
    pmos_units = u["pbias"] + u["nbias"] + u["reference"] + u["shift"] + u["ncas"]

    # en_bias inverse
    cell.pmos("MSLEEPP", "sleep", "en_bias", "vdd", *g["inverter_p"])
    cell.nmos("MSLEEPN", "sleep", "en_bias", "vss", *g["inverter_n"])

    # source-leg switches
    cell.pmos("MSWP", "top", "sleep", "vdd", on_grid(switch_width("p", pmos_units * UNIT)), 0.13)
    cell.nmos("MSWN", "foot", "en_bias", "vss", on_grid(switch_width("n", (u["nbias"] + u["pref"]) * UNIT)), 0.13)

    # reference: the follower puts VGS of MREF, less the shift current's drop in RSHIFT, across RREF
    cell.pmos("MPD", "pdrain", "pbias", "top", *units(PMOS_FINGER, u["pbias"]))
    cell.pmos("MPDC", "pbias", "pcas", "pdrain", *units(g["pcascode"], 2 * u["pbias"]))
    cell.nmos("MFOL", "pbias", "refgate", "refsource", *g["follower"])
    cell.rppd("RREF", "refsource", "vss", RESISTOR["reference"])
    cell.rppd("RSHIFT", "reference", "refsource", RESISTOR["shift"])
    cell.pmos("MSHIFT", "reference", "pbias", "top", *units(PMOS_FINGER, u["shift"]))
    cell.pmos("MREFF", "refgate", "pbias", "top", *units(PMOS_FINGER, u["reference"]))
    cell.nmos("MREF", "refgate", "reference", "vss", *g["reference"])

    # nbias diode, fed by cascoded pbias fingers
    cell.pmos("MNF", "nfeed", "pbias", "top", *units(PMOS_FINGER, u["nbias"]))
    cell.pmos("MNFC", "nbias", "pcas", "nfeed", *units(g["pcascode"], 2 * u["nbias"]))
    cell.nmos("MNDC", "nbias", "ncas", "ndrain", *units(g["nbias_cascode"], u["nbias"]))
    cell.nmos("MND", "ndrain", "nbias", "foot", *units(NMOS_FINGER, u["nbias"]))

    # ncas: a cascode-density diode over a triode stack on the same gate
    cell.pmos("MCF", "ncas", "pbias", "top", *units(PMOS_FINGER, u["ncas"]))
    cell.nmos("MCD", "ncas", "ncas", "ncasdrop", *units(g["ncas_diode"], u["ncas"]))
    stack(cell, "nmos", "MCT", "ncasdrop", "vss", "ncas", g["ncas_triode"], u["ncas"])

    # pref and pcas: a triode stack from vdd, then a boost-cascode-density diode, pulled by a copy of
    # MREF and, once the cell runs, by nbias fingers. Six copies of MREF instead put so much Miller
    # capacitance on the reference's gate that the cell oscillated with a period of about 250 ns,
    # and five of them under a cascode on ncas left it unable to start.
    stack(cell, "pmos", "MPT", "pref", "vdd", "pcas", g["pref_triode"], u["pref"])
    cell.pmos("MPB", "pcas", "pcas", "pref", *units(g["pcascode"], 2 * u["pref"]))
    cell.nmos("MPG", "pcas", "reference", "vss", *g["reference"])
    cell.nmos("MPGN", "pcas", "nbias", "foot", *units(NMOS_FINGER, u["pref"] - 1))

    # start-up: MSTART lifts refgate until the sensor on nbias takes the pull-up's current
    # We kick refgate and not pbias because MREF then absorbs the kick, so the follower's current
    # stays near its final value. A hard pull on pbias overshot, and the loop then collapsed for 60 ns.
    cell.pmos("MSUP", "startup", "sleep", "vdd", *g["pullup"])
    cell.nmos("MSUS", "startup", "nbias", "foot", *NMOS_FINGER)
    cell.pmos("MKICKP", "kick", "startup", "top", *g["inverter_p"])
    cell.nmos("MKICKN", "kick", "startup", "vss", *g["inverter_n"])
    # MSTART is on through power-down, so it draws from a small switch of its own. On top it
    # pulled MSWP's drain low and raised the leakage at ff_hot_high from 85 to 140 nA.
    cell.pmos("MKICKSW", "kicktop", "sleep", "vdd", *g["kick_switch"])
    cell.pmos("MSTART", "refgate", "kick", "kicktop", *g["startup"])

    # power-down: start-up nodes and lines to their off rails
    # startup is precharged high, so the kick starts at the wake and not after the weak pull-up
    # has charged the node (60 ns at ss_cold_low on the extracted layout).
    cell.pmos("MOFFSU", "startup", "en_bias", "vdd", *g["off_p"])
    cell.nmos("MOFFREF", "refgate", "sleep", "vss", *g["off_n"])
    cell.pmos("MOFFPB", "pbias", "en_bias", "vdd", *g["off_p"])
    cell.pmos("MOFFPC", "pcas", "en_bias", "vdd", *g["off_p"])
    cell.nmos("MOFFNB", "nbias", "sleep", "vss", *g["off_n"])
    cell.nmos("MOFFNC", "ncas", "sleep", "vss", *g["off_n"])
    cell.nmos("MOFFPR", "pref", "sleep", "vss", *g["off_n"])
    return cell.devices


def subcircuit(devices, name="bias", ports=PORTS):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        lines.append(ota.instance(device))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def probe(device, instance="x1"):
    return f"@n.{instance}.x{device['name'].lower()}.n{device['model']}"


# Switches, resets, the inverter, the start-up branch and the triode stacks are off or in triode by
# design. So are the cascodes of the two line diodes, each of which runs at the diode's VGS less its
# finger's drain voltage, as the harness's diodes did.
UNCHECKED = ("MSW", "MSLEEP", "MOFF", "MSUP", "MSUS", "MKICK", "MSTART", "MCT", "MPT", "MNDC", "MPDC")
MARGIN = ota.MARGIN


def transistors(devices):
    return [device for device in devices if device["model"] != "rppd"]


def checked(devices):
    return [device for device in transistors(devices) if not device["name"].startswith(UNCHECKED)]


def nets(devices):
    found = {net for device in devices for net in device["pins"].values()}
    return sorted(found - set(PORTS))


def probes(corner):
    """One unit finger per current line behind a switch copy, its drain held at ota_core's drain voltage."""
    return [
        f"Vprobe vprobe 0 {corner.vdd:g}",
        f"XPN pndrain nbias pnswitch 0 sg13_lv_nmos w={NMOS_FINGER[0]:g}u l={NMOS_FINGER[1]:g}u ng=1",
        f"XPNS pnswitch vprobe 0 0 sg13_lv_nmos w={switch_width('n', UNIT):.3f}u l=0.13u ng=1",
        f"Vpn pndrain 0 {DRAIN['nbias']:g}",
        f"XPP ppdrain pbias ppswitch vprobe sg13_lv_pmos w={PMOS_FINGER[0]:g}u l={PMOS_FINGER[1]:g}u ng=1",
        f"XPPS ppswitch 0 vprobe vprobe sg13_lv_pmos w={switch_width('p', UNIT):.3f}u l=0.13u ng=1",
        f"Vpp ppdrain 0 {corner.vdd - DRAIN['pbias']:g}",
    ]


def alone_deck(corner, netlist, devices, enable):
    names = [f"{probe(device)}[{name}]" for device in transistors(devices) for name in ("vds", "vdss", "ids")]
    voltages = [f"v({port})" for port in PORTS] + [f"v(x1.{net})" for net in nets(devices)]
    return "\n".join([
        f"bias cell alone at {corner.name}",
        corner.libraries(resistors=True),
        f".include {netlist}",
        f"Vdd vdd 0 {corner.vdd:g}",
        "Vss vss 0 0",
        f"Ven en_bias 0 {enable:g}",
        *probes(corner),
        "X1 " + " ".join(PORTS) + " bias",
        ".control",
        "op",
        "let supply = -i(Vdd)",
        "let nline = -i(Vpn)",
        "let pline = i(Vpp)",
        "print supply nline pline",
        *[f"print {name}" for name in voltages + names],
        ".endc",
        ".end",
        "",
    ])


def read_alone(corner, output, devices, where):
    printed = spice.values(output)
    missing = [name for name in ("supply", "nline", "pline") if name not in printed]
    if missing:
        raise spice.SimulationError(f"{where}: the operating point printed no {', '.join(missing)}")
    voltages = {}
    for net in PORTS + nets(devices):
        key = f"v({net})" if net in PORTS else f"v(x1.{net})"
        if key not in printed:
            raise spice.SimulationError(f"{where}: no voltage printed for {net}")
        voltages[net] = printed[key]
    figures = {}
    for device in transistors(devices):
        values = [printed.get(f"{probe(device)}[{name}]") for name in ("vds", "vdss", "ids")]
        if None in values:
            raise spice.SimulationError(f"{where}: no VDS, VDSsat or current printed for {device['name']}")
        figures[device["name"]] = values
    margins = {name: abs(vds) - abs(vdss) - MARGIN for name, (vds, vdss, _) in figures.items()}
    watched = [device["name"] for device in checked(devices)]
    worst = min(watched, key=margins.get)
    return {"corner": corner.name, "supply": printed["supply"], "nbias": printed["nline"],
            "pbias": printed["pline"], **{line: voltages[line] for line in VOLTAGE_LINES},
            "voltages": voltages, "currents": {name: values[2] for name, values in figures.items()},
            "margins": margins, "least": (worst, margins[worst])}


def alone(corner_names=None, folder=OUT / "alone", enable=None):
    """The bias cell alone at each corner, with en_bias high unless an enable voltage is given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = build()
    netlist = folder / "bias.spice"
    netlist.write_text(subcircuit(devices))
    chosen = corners.pick(corner_names)
    decks = [(alone_deck(corner, netlist.resolve(), devices, corner.vdd if enable is None else enable),
              folder / corner.name) for corner in chosen]
    return [read_alone(corner, output, devices, where)
            for corner, output, (_, where) in zip(chosen, spice.run_many(decks), decks)]


def power_down(corner_names=("tt", "ff_hot_high"), folder=OUT / "power_down"):
    """The bias cell alone with en_bias low."""
    return alone(list(corner_names), folder, enable=0.0)


# rails that each net must sit at with en_bias low
OFF_RAIL = {"nbias": "vss", "ncas": "vss", "pref": "vss", "startup": "vdd", "kick": "vss", "refgate": "vss",
            "pbias": "vdd", "pcas": "vdd", "sleep": "vdd"}
OFF_GATE = 0.1


def open_paths(row, devices):
    """Chains of conducting devices from vdd to vss in a power-down operating point.

    A transistor counts as off when its gate sits within OFF_GATE of its source, whichever of
    its two channel ends is the source; a resistor always conducts.
    """
    voltages = row["voltages"]
    links = []
    for device in devices:
        pins = device["pins"]
        if device["model"] == "rppd":
            links.append((pins["p"], pins["n"], device["name"]))
            continue
        ends = [voltages[pins["d"]], voltages[pins["s"]]]
        gate = voltages[pins["g"]]
        if device["model"] == "sg13_lv_nmos":
            drive = gate - min(ends)
        else:
            drive = max(ends) - gate
        if drive > OFF_GATE:
            links.append((pins["d"], pins["s"], device["name"]))
    paths, pending = [], [("vdd", ["vdd"], [])]
    while pending:
        net, seen, through = pending.pop()
        for one, other, name in links:
            for here, there in ((one, other), (other, one)):
                if here == net and there not in seen:
                    if there == "vss":
                        paths.append(through + [name])
                    else:
                        pending.append((there, seen + [there], through + [name]))
    return paths


# harness lines that the bias cell replaces
HARNESS_LINES = ("Inbias", "XDN", "XDNS", "XDNC", "Vndiode", "Ipbias", "XDP", "XDPS", "XDPC", "Vpdiode",
                 "Vncas", "Vpcas", "Vpref")


def driven_deck(corner, core, cell, enable=None):
    """ota_core's harness with the bias cell on the lines, on a supply source of its own.

    Both enables sit at vdd unless an enable voltage is given.
    """
    enable = corner.vdd if enable is None else enable
    lines = ota.harness(corner, core, ota.line_voltages(corner), ota.build()).splitlines()
    kept = [f"Ven en 0 {enable:g}" if line.startswith("Ven ") else line
            for line in lines if line.split(" ")[0] not in HARNESS_LINES]
    at = kept.index(".control")
    kept[at:at] = [f".include {cell}", f"Vddb vddb 0 {corner.vdd:g}", f"Ven_bias en_bias 0 {enable:g}",
                   "X2 vddb vss en_bias nbias pbias ncas pcas pref bias"]
    at = kept.index("op") + 1
    kept[at:at] = ["let bias_supply = -i(Vddb)", "print bias_supply " + " ".join(f"v({line})" for line in LINES)]
    return "\n".join(kept) + "\n"


def core_points(corner_names=None, folder=OUT / "core", driven=True):
    """ota_core's operating points with its lines from the bias cell, or from the harness.

    The supply is ota_core's own either way: the harness's two line currents are taken off,
    and the bias cell draws from a source of its own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    core = folder / "ota_core.spice"
    core.write_text(subcircuit(ota.build(), "ota_core", ota.PORTS))
    cell = folder / "bias.spice"
    cell.write_text(subcircuit(build()))
    chosen = corners.pick(corner_names)
    decks = []
    for corner in chosen:
        if driven:
            deck = driven_deck(corner, core.resolve(), cell.resolve())
        else:
            deck = ota.harness(corner, core.resolve(), ota.line_voltages(corner), ota.build())
        decks.append((deck, folder / ("driven" if driven else "harness") / corner.name))
    found = []
    for corner, output, (_, where) in zip(chosen, spice.run_many(decks), decks):
        point = ota.operating_point(corner, output, where)
        if driven:
            printed = spice.values(output)
            if "bias_supply" not in printed:
                raise spice.SimulationError(f"{where}: the operating point printed no bias_supply")
            point["bias_supply"] = printed["bias_supply"]
        else:
            point["supply"] -= 2 * UNIT
            point["bias_supply"] = 0.0
        found.append(point)
    return found


def block_power_down(corner_name="tt", folder=OUT / "block_power_down"):
    """Supply current of ota_core and the bias cell with en and en_bias low."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corners.pick([corner_name])[0]
    core = folder / "ota_core.spice"
    core.write_text(subcircuit(ota.build(), "ota_core", ota.PORTS))
    cell = folder / "bias.spice"
    cell.write_text(subcircuit(build()))
    deck = driven_deck(corner, core.resolve(), cell.resolve(), enable=0.0).splitlines()
    at = deck.index("op") + 1
    deck[at:at] = ["let block_supply = -i(Vdd) - i(Vddb)", "print block_supply"]
    printed = spice.values(spice.run("\n".join(deck) + "\n", folder / corner.name))
    if "block_supply" not in printed:
        raise spice.SimulationError(f"{folder / corner.name}: the operating point printed no block_supply")
    return printed["block_supply"]


def window(corner_name, bias_supply=None):
    """The (lowest, highest) line current over the design value at a corner, either bound may be None."""
    low, high = WINDOW.get(corner_name, (None, None))
    if corner_name == "ff_hot_high":
        if bias_supply is None:
            raise ValueError("the upper bound at ff_hot_high needs the bias cell's own supply there")
        high -= bias_supply / SUPPLY_AT_FF
    return low, high


def outside(row, line):
    low, high = window(row["corner"], row["supply"])
    ratio = row[line] / UNIT
    return (low is not None and ratio < low) or (high is not None and ratio > high)


def line_table(found):
    tt = next(row for row in found if row["corner"] == "tt")
    lines = [f"{'corner':13} {'nbias':>16} {'pbias':>16} {'allowed':>12}   {'ncas':>11} {'pcas':>11} {'pref':>11} "
             f"{'supply':>8}  {'least margin':>17}",
             f"{'':13} {'uA  x tt  x 3uA':>16} {'uA  x tt  x 3uA':>16} {'x 3 uA':>12}   "
             f"{'V, off by mV':>11}"]
    for row in found:
        corner = corners.pick([row["corner"]])[0]
        wanted = ota.line_voltages(corner)
        low, high = window(row["corner"], row["supply"])
        allowed = f"at least {low:.2f}" if low else f"at most {high:.2f}" if high else ""
        currents = " ".join(f"{row[line] * 1e6:4.2f} {row[line] / tt[line]:5.3f} {row[line] / UNIT:5.3f}"
                            + ("!" if outside(row, line) else " ") for line in CURRENT_LINES)
        voltages = " ".join(f"{row[line]:5.3f} {(row[line] - wanted[line]) * 1e3:+4.0f}" for line in VOLTAGE_LINES)
        name, margin = row["least"]
        lines.append(f"{row['corner']:13} {currents} {allowed:>12}   {voltages} {row['supply'] * 1e6:5.1f} uA "
                     f"{margin * 1e3:5.0f} mV {name}")
    return "\n".join(lines)


def core_table(harness, driven):
    lines = [f"{'corner':13} {'CM error':>19} {'ota_core supply':>19} {'block':>7}  "
             + "  ".join(f"{'least margin, ' + part:>27}" for part in ota.GROUPS),
             f"{'':13} {'harness   bias':>19} {'harness   bias':>19}"]
    for plain, fed in zip(harness, driven):
        margins = "  ".join(f"{plain['least'][part][1] * 1e3:5.0f} {fed['least'][part][1] * 1e3:5.0f} mV "
                            f"{fed['least'][part][0]:>10}" for part in ota.GROUPS)
        lines.append(f"{fed['corner']:13} {plain['cm_error'] * 1e3:+7.2f} {fed['cm_error'] * 1e3:+7.2f} mV "
                     f"{plain['supply'] * 1e6:6.1f} {fed['supply'] * 1e6:6.1f} uA "
                     f"{(fed['supply'] + fed['bias_supply']) * 1e6:4.0f} uA  {margins}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bostart.sizing.bias")
    parser.add_argument("--corners", help="comma-separated corners (default: every corner)")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--no-core", action="store_true", help="leave out ota_core's operating points")
    options = parser.parse_args(argv)
    names = options.corners.split(",") if options.corners else None
    out = Path(options.out)
    try:
        found = alone(names, out / "alone")
        print(line_table(found))
        devices = build()
        for row in power_down(folder=out / "power_down"):
            paths = open_paths(row, devices)
            print(f"power-down at {row['corner']}: {row['supply'] * 1e9:.2f} nA, "
                  f"{len(paths)} paths from vdd to vss without an off device")
        if not options.no_core:
            print(core_table(core_points(names, out / "core", driven=False), core_points(names, out / "core")))
    except (spice.SimulationError, ValueError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
