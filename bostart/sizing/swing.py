"""Output swing of the conventional and the proposed CMFB, expressions (9) and (10) against ngspice."""

import argparse
import math
import sys
from pathlib import Path

from scipy.optimize import brentq

from bostart.sizing import corners, spice, tables

CIRCUITS = Path(__file__).resolve().parent / "circuits"
CORNERS = ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high", "ff_hot_high", "sf_cold_low", "fs_cold_low")
KINDS = ("conventional", "proposed")
EXPRESSIONS = ("swing_conventional", "swing_proposed", "swing_proposed_full")
TOLERANCE = 0.25

# the swing definition
STEP = 0.01
MARGIN = 0.05
GAIN_FRACTION = 0.25

# one sizing for both; widths and lengths in um
AMPLIFIER = {"wtail": 4, "ltail": 1, "winput": 10, "linput": 0.35, "nginput": 2,
             "wfix": 8, "lfix": 0.5, "ngfix": 2, "wsect": 6, "lsect": 0.5, "ngsect": 1,
             "wpcas": 8, "lpcas": 0.35, "ngpcas": 2, "wncas": 8, "lncas": 0.35, "ngncas": 2,
             "wsink": 2, "lsink": 1, "ngsink": 1}
CONVENTIONAL = {"wpair": 8, "lpair": 0.5, "wtail": 8, "ltail": 1, "wdiode": 3, "ldiode": 0.5}
PROPOSED = {"wnpair": 8, "lnpair": 0.5, "wntail": 8, "lntail": 1, "wppair": 16, "lppair": 0.5, "ngppair": 2,
            "wptail": 16, "lptail": 1, "ngptail": 2, "wnmirror": 4, "lnmirror": 0.5, "wpmirror": 2, "lpmirror": 0.5}
LOADS = {"r1": 20e3, "r2": 20e3}
BIAS = {"itail": 40e-6, "ifix": 30e-6, "inetwork": 10e-6, "vicm": 0.75}
# sink and section currents at balance, per side
SINK = 30e-6
SECTION = 20e-6
CASCODE = 30e-6

# detector devices of each network, as instance names inside the CMFB subcircuit
NETWORKS = {
    "conventional": {"n": ("xm1", "xm2", "xm3", "xm4", "xmtp", "xmtn", "xmds", "xmdr")},
    "proposed": {"n": ("xn1", "xn2", "xn3", "xn4", "xntp", "xntn"),
                 "p": ("xp1", "xp2", "xp3", "xp4", "xptp", "xptn")},
}
PMOS = {"xmds", "xmdr", "xp1", "xp2", "xp3", "xp4", "xptp", "xptn"}


def devices(kind):
    return [name for network in NETWORKS[kind].values() for name in network]


def probe(name):
    model = "sg13_lv_pmos" if name in PMOS else "sg13_lv_nmos"
    return f"@n.xcm.{name}.n{model}"


def replica(device):
    """Instance sizes of a bias diode that copies one of the devices it biases."""
    a, p = AMPLIFIER, PROPOSED
    sizes = {"sink": (a["wsink"], a["lsink"], a["ngsink"]), "section": (a["wsect"], a["lsect"], a["ngsect"]),
             "ntail": (p["wntail"], p["lntail"], 1), "ptail": (p["wptail"], p["lptail"], p["ngptail"])}[device]
    return "w={:g}u l={:g}u ng={}".format(*sizes)


def parameters(sizes):
    return " ".join(f"{name}={value:g}u" if name[0] in "wl" else f"{name}={value:g}"
                    for name, value in sizes.items())


def deck(corner, kind, cascodes):
    """The folded-cascode amplifier with one CMFB closing its CM loop, vref swept in a control loop.

    At each vref an operating point gives the output CM and every detector device's VDS and
    saturation voltage. An AC run then drives both sensing gates, which the large inductors
    cut from the outputs at AC only, and reads the CM current that the actuators take from
    the outputs while large capacitors hold the outputs at AC ground.
    """
    vcn, vcp = cascodes
    if kind == "conventional":
        cmfb = [f"Insink vdd nsink {SINK:g}",
                f"XDNS nsink nsink 0 0 sg13_lv_nmos {replica('sink')}",
                f"Xamp vdd 0 icm icm outp outn nbias pfix pcm vcp vcn nsink folded_cascode {parameters(AMPLIFIER)}",
                f"Xcm vdd 0 sensep sensen vref ntail pcm cmfb_conventional {parameters(CONVENTIONAL)}"]
    else:
        cmfb = [f"Iptail ptail 0 {BIAS['inetwork']:g}",
                f"XDPT ptail ptail vdd vdd sg13_lv_pmos {replica('ptail')}",
                f"Irepn vdd repn {SINK:g}",
                f"XRN repn repn 0 0 sg13_lv_nmos {replica('sink')}",
                f"Irepp repp 0 {SECTION:g}",
                f"XRP repp repp vdd vdd sg13_lv_pmos {replica('section')}",
                f"Xamp vdd 0 icm icm outp outn nbias pfix cmcp vcp vcn cmcn folded_cascode {parameters(AMPLIFIER)}",
                f"Xcm vdd 0 sensep sensen vref ntail ptail repn repp cmcn cmcp cmfb_proposed "
                f"{parameters(PROPOSED)} r1={LOADS['r1']:g} r2={LOADS['r2']:g}"]
    names = devices(kind)
    lets = []
    for index, name in enumerate(names):
        lets += [f"let vds{index} = abs({probe(name)}[vds])", f"let sat{index} = abs({probe(name)}[vdss])"]
    shown = " ".join(f"$&vds{index} $&sat{index}" for index in range(len(names)))
    steps = round(corner.vdd / STEP)
    lines = [
        f"output swing of the {kind} CMFB at {corner.name}",
        corner.libraries(),
        f".include {CIRCUITS / 'folded_cascode.spice'}",
        f".include {CIRCUITS / f'cmfb_{kind}.spice'}",
        f"Vdd vdd 0 {corner.vdd:g}",
        "Vref vref 0 0",
        f"Vicm icm 0 {BIAS['vicm']:g}",
        f"Vcn vcn 0 {vcn:.4f}",
        f"Vcp vcp 0 {vcp:.4f}",
        f"Itail vdd nbias {BIAS['itail']:g}",
        "XDT nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1",
        f"Ifix pfix 0 {BIAS['ifix']:g}",
        "XDF pfix pfix vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2",
        f"Intail vdd ntail {BIAS['inetwork']:g}",
        f"XDNT ntail ntail 0 0 sg13_lv_nmos {replica('ntail')}",
        *cmfb,
        "Lp outp sensep 1T",
        "Ln outn sensen 1T",
        "Cp sensep drive 1T",
        "Cn sensen drive 1T",
        "Vdrive drive 0 dc 0 ac 1",
        "Cop outp 0 1T",
        "Con outn 0 1T",
        ".control",
        "let step = 0",
        f"while step <= {steps}",
        f"let vr = step * {STEP:g}",
        "alter vref dc = vr",
        "op",
        "let vocm = (v(outp) + v(outn)) / 2",
        *lets,
        f"echo point $&vr $&vocm {shown}",
        "ac lin 1 1k 1k",
        "let gm = real(v.xamp.vsinkn#branch + v.xamp.vsinkp#branch - v.xamp.vsectn#branch - v.xamp.vsectp#branch)",
        "echo gain $&gm",
        "destroy all",
        "let step = step + 1",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse(output, kind, where):
    """The sweep's points: vref, output CM, CMFB transconductance and each device's (VDS, VDSsat)."""
    names = devices(kind)
    points, pending = [], None
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] not in ("point", "gain"):
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise spice.SimulationError(f"{where}: unparsed line {line.strip()!r}") from None
        if words[0] == "point":
            if pending is not None or len(numbers) != 2 + 2 * len(names):
                raise spice.SimulationError(f"{where}: unparsed line {line.strip()!r}")
            pending = {"vref": numbers[0], "vocm": numbers[1],
                       "devices": {name: (numbers[2 + 2 * index], numbers[3 + 2 * index])
                                   for index, name in enumerate(names)}}
        else:
            if pending is None or len(numbers) != 1:
                raise spice.SimulationError(f"{where}: unparsed line {line.strip()!r}")
            pending["gain"] = numbers[0]
            points.append(pending)
            pending = None
    if pending is not None or not points:
        raise spice.SimulationError(f"{where}: the sweep printed no complete point")
    return points


def inside(point, networks, margin=MARGIN):
    """True when every device of at least one network has VDS of at least its VDSsat plus the margin."""
    return any(all(point["devices"][name][0] >= point["devices"][name][1] + margin for name in network)
               for network in networks.values())


def extract(points, networks, margin=MARGIN, fraction=GAIN_FRACTION):
    """The swing: the output-CM width of the longest run of vref points that are inside.

    A point is inside when one whole network is saturated with the margin, and the CMFB's
    transconductance is of the negative-feedback sign and at least the fraction of its
    largest value over the sweep. Returns (width, lowest vocm, highest vocm).
    """
    if not points:
        raise ValueError("no sweep points")
    for point in points:
        values = [point["vref"], point["vocm"], point["gain"]]
        values += [value for pair in point["devices"].values() for value in pair]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"a non-finite value at vref {point.get('vref')}")
        missing = [name for network in networks.values() for name in network if name not in point["devices"]]
        if missing:
            raise ValueError(f"no {', '.join(missing)} at vref {point['vref']}")
    order = [point["vref"] for point in points]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise ValueError("the vref points do not rise")
    peak = max(point["gain"] for point in points)
    if peak <= 0:
        raise ValueError("the CMFB has no negative-feedback gain anywhere in the sweep")
    flags = [inside(point, networks, margin) and point["gain"] >= fraction * peak for point in points]
    best, run = None, []
    for point, flag in zip(points + [None], flags + [False]):
        if flag:
            run.append(point)
            continue
        if run:
            low = min(item["vocm"] for item in run)
            high = max(item["vocm"] for item in run)
            if best is None or high - low > best[0]:
                best = (high - low, low, high)
        run = []
    if best is None:
        raise ValueError("no sweep point is inside the definition")
    return best


def cascodes(corner, nmos, pmos):
    """Cascode gate voltages that leave each current source the margin above its saturation voltage."""
    a = AMPLIFIER
    vgs_sink = gate(nmos, a["wsink"], a["lsink"], SINK, 0.3)
    drain_sink = tables.Device(nmos, a["wsink"], a["lsink"], vgs_sink, 0.3).vdsat + MARGIN
    vcn = drain_sink + gate(nmos, a["wncas"], a["lncas"], CASCODE, 0.3, vsb=min(drain_sink, 0.4))
    vsg_fix = gate(pmos, a["wfix"], a["lfix"], BIAS["ifix"], 0.3)
    drain_fix = tables.Device(pmos, a["wfix"], a["lfix"], vsg_fix, 0.3).vdsat + MARGIN
    vcp = corner.vdd - drain_fix - gate(pmos, a["wpcas"], a["lpcas"], CASCODE, 0.3, vsb=min(drain_fix, 0.4))
    return vcn, vcp


gate = tables.gate


def diode(table, width, length, current):
    return brentq(lambda v: tables.Device(table, width, length, v, v).id - current, 0.05, 1.3)


def edge(table, width, length, current, drain, source=None):
    """Gate voltage, from the device's own rail, at an edge of a pair device's saturation.

    With source given, the source sits there (a tail at its edge) and the drain at drain.
    Without it, the drain is fixed and the source rises until VDS is VDSsat plus the margin.
    The body effect of the source is taken from the table, whose VSB ends at 0.4 V.
    """
    top = max(tables.gmid.VSB)
    if source is not None:
        vsb = min(source, top)
        return source + gate(table, width, length, current, drain - source, vsb)
    source = drain - 0.2
    for _ in range(6):
        vsb = min(max(source, 0.0), top)
        vgs = gate(table, width, length, current, drain - source, vsb)
        source = drain - tables.Device(table, width, length, vgs, drain - source, vsb).vdsat - MARGIN
    return source + vgs


def hand(corner, out=None):
    nmos, pmos = tables.devices(corner.name, out)
    vdd, inet, margin = corner.vdd, BIAS["inetwork"], MARGIN
    half = corner.vdd / 2

    def saturation(table, width, length, current, vsb=0.0):
        vgs = gate(table, width, length, current, half, vsb)
        return tables.Device(table, width, length, vgs, half, vsb).vdsat + margin

    # (9): the tail and a sensing device saturated, and the diode's gate-source voltage
    c = CONVENTIONAL
    tail_c = saturation(nmos, c["wtail"], c["ltail"], inet)
    sense_c = saturation(nmos, c["wpair"], c["lpair"], inet / 2)
    vsg_diode = diode(pmos, c["wdiode"], c["ldiode"], inet)
    swing_conventional = vdd - tail_c - sense_c - vsg_diode

    # (10): the two tails
    p = PROPOSED
    tail_n = saturation(nmos, p["wntail"], p["lntail"], inet)
    tail_p = saturation(pmos, p["wptail"], p["lptail"], inet)
    swing_proposed = vdd - tail_n - tail_p

    # the proposed networks with their reference drains on the actuator gates
    a = AMPLIFIER
    cmc_n = diode(nmos, a["wsink"], a["lsink"], SINK)
    cmc_p = vdd - diode(pmos, a["wsect"], a["lsect"], SECTION)
    pair_n = (nmos, p["wnpair"], p["lnpair"], inet / 2)
    pair_p = (pmos, p["wppair"], p["lppair"], inet / 2)
    n_low = edge(*pair_n, drain=vdd, source=tail_n)
    p_high = vdd - edge(*pair_p, drain=vdd, source=tail_p)
    n_high = edge(*pair_n, drain=cmc_n)
    p_low = vdd - edge(*pair_p, drain=vdd - cmc_p)
    if p_high >= n_low:
        full = n_high - p_low
    else:
        full = max(n_high - n_low, p_high - p_low)
    return {"swing_conventional": swing_conventional, "swing_proposed": swing_proposed,
            "swing_proposed_full": full, "n_low": n_low, "n_high": n_high, "p_low": p_low,
            "p_high": p_high, "cmc_n": cmc_n, "cmc_p": cmc_p, "vsg_diode": vsg_diode,
            "tail_c": tail_c, "sense_c": sense_c, "tail_n": tail_n, "tail_p": tail_p}


def measure(outputs, where):
    found = {}
    for kind, output in outputs.items():
        points = parse(output, kind, where / kind)
        found[kind] = extract(points, NETWORKS[kind])
    return found


def rows(corner_names=CORNERS, folder=Path("build/study/swing"), out=None):
    chosen = corners.pick(list(corner_names))
    jobs, biases = [], {}
    for corner in chosen:
        biases[corner.name] = cascodes(corner, *tables.devices(corner.name, out))
        for kind in KINDS:
            jobs.append((deck(corner, kind, biases[corner.name]), Path(folder) / corner.name / kind))
    outputs = spice.run_many(jobs)
    table = []
    for index, corner in enumerate(chosen):
        where = Path(folder) / corner.name
        measured = measure(dict(zip(KINDS, outputs[2 * index:2 * index + 2])), where)
        estimated = hand(corner, out)
        simulated = {"swing_conventional": measured["conventional"][0],
                     "swing_proposed": measured["proposed"][0],
                     "swing_proposed_full": measured["proposed"][0]}
        for expression in EXPRESSIONS:
            table.append({"expression": expression, "corner": corner.name, "hand": estimated[expression],
                          "ngspice": simulated[expression], "tolerance": TOLERANCE, "unit": "V",
                          "details": (estimated, measured)})
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bostart.sizing.swing")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/study/swing")
    options = parser.parse_args(argv)
    try:
        found = rows(options.corners.split(","), options.out)
    except (spice.SimulationError, tables.MissingTable, ValueError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 2
    for row in found:
        print(f"{row['expression']:20} {row['corner']:13} hand {row['hand']:.3f} V  ngspice {row['ngspice']:.3f} V"
              f"  ratio {row['hand'] / row['ngspice']:.3f}")
    for row in found[::len(EXPRESSIONS)]:
        estimated, measured = row["details"]
        ranges = "  ".join(f"{kind} {low:.3f}..{high:.3f}" for kind, (_, low, high) in measured.items())
        print(f"{row['corner']:13} measured {ranges}  hand n {estimated['n_low']:.3f}..{estimated['n_high']:.3f}"
              f" p {estimated['p_low']:.3f}..{estimated['p_high']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
