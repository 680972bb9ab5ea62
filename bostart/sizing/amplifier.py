"""Expressions (5) and (8) of the rail-to-rail CMFB paper on its simple amplifier, against ngspice."""

import argparse
import sys
from pathlib import Path

from scipy.optimize import brentq

from bostart.sizing import corners, spice, tables

CIRCUIT = Path(__file__).resolve().parent / "circuits" / "simple_fd.spice"
CORNERS = ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high", "ff_hot_high")
TOLERANCE = 0.25
EXPRESSIONS = ("amp_cm_gain", "amp_dm_gain", "amp_cm_gain_full")

# one sizing at every corner; lengths and widths in um
SIZES = {"w0": 4.0, "l0": 1.0, "ng0": 1, "w1": 10.0, "l1": 0.35, "ng1": 2, "w3": 8.0, "l3": 0.5, "ng3": 2}
BIAS = {"itail": 40e-6, "vicm": 0.75, "vocm": 0.7}


def parameters():
    return " ".join(f"{name}={value:g}u" if name[0] in "wl" else f"{name}={value}"
                    for name, value in SIZES.items())


def deck(corner):
    """Two copies of the amplifier, one driven differentially and one in common mode.

    Each has an ideal CM loop that sets its PMOS load gates at DC only, through a large
    inductor, and holds them at AC ground with a large capacitor. The loop's drive is kept
    between the rails, because a gate driven far past them makes the model's gate current
    hold the outputs at vdd.
    """
    lines = [f"simple fully differential amplifier at {corner.name}", corner.libraries(),
             f".include {CIRCUIT}",
             f"Vdd vdd 0 {corner.vdd:g}",
             f"Vcm icm 0 {BIAS['vicm']:g}",
             f"Vref ref 0 {BIAS['vocm']:g}"]
    drives = {"dm": ("ac 0.5", "ac -0.5"), "cm": ("ac 1", "ac 1")}
    for copy, (positive, negative) in drives.items():
        lines += [
            f"Iref{copy} vdd iref{copy} {BIAS['itail']:g}",
            f"Vp{copy} inp{copy} icm dc 0 {positive}",
            f"Vn{copy} inn{copy} icm dc 0 {negative}",
            f"X{copy} vdd 0 inp{copy} inn{copy} outp{copy} outn{copy} vg{copy} iref{copy} simple_fd {parameters()}",
            f"B{copy} ocm{copy} 0 V=(v(outp{copy})+v(outn{copy}))/2",
            f"B{copy}drive drive{copy} 0 V={corner.vdd / 2:g}*(1+tanh(500*(v(ocm{copy})-v(ref))))",
            f"L{copy} drive{copy} vg{copy} 1T",
            f"C{copy} vg{copy} 0 1T",
        ]
    probe = "@n.xdm.x{}.nsg13_lv_{}[{}]"
    printed = [f"v(taildm)", "v(outpdm)", "v(outndm)", "v(vgdm)",
               probe.format("m1", "nmos", "gm"), probe.format("m1", "nmos", "gds"), probe.format("m1", "nmos", "ids"),
               probe.format("m0", "nmos", "gds"), probe.format("m3", "pmos", "gds")]
    lines += [
        ".control",
        "op",
        "print " + " ".join(printed).replace("v(taildm)", "v(xdm.tail)"),
        "ac lin 1 1k 1k",
        "let dm_gain = real((v(outpdm) - v(outndm)) / (v(inpdm) - v(inndm)))",
        "let cm_gain = real((v(outpcm) + v(outncm)) / 2)",
        "print dm_gain cm_gain",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def hand(corner, out=None):
    """Gains from the tables at the operating point that the tables give for this sizing."""
    nmos, pmos = tables.devices(corner.name, out)
    itail, vicm, vocm = BIAS["itail"], BIAS["vicm"], BIAS["vocm"]

    def current(table, width, length, vgs, vds, vsb=0.0):
        return tables.Device(table, width, length, vgs, vds, vsb).id

    # tail diode, then the tail node where the pair takes the tail current
    vgs0 = brentq(lambda v: current(nmos, SIZES["w0"], SIZES["l0"], v, v) - itail, 0.2, 1.3)
    tail = brentq(lambda v: current(nmos, SIZES["w0"], SIZES["l0"], vgs0, v)
                  - 2 * current(nmos, SIZES["w1"], SIZES["l1"], vicm - v, vocm - v, v), 0.02, vicm - 0.1)
    branch = current(nmos, SIZES["w0"], SIZES["l0"], vgs0, tail) / 2
    vsg3 = brentq(lambda v: current(pmos, SIZES["w3"], SIZES["l3"], v, corner.vdd - vocm) - branch, 0.1, 1.3)

    m0 = tables.Device(nmos, SIZES["w0"], SIZES["l0"], vgs0, tail)
    m1 = tables.Device(nmos, SIZES["w1"], SIZES["l1"], vicm - tail, vocm - tail, tail)
    m3 = tables.Device(pmos, SIZES["w3"], SIZES["l3"], vsg3, corner.vdd - vocm)
    rds0, rds1, rds3 = 1 / m0.gds, 1 / m1.gds, 1 / m3.gds

    # (5) and (8); the paper writes magnitudes, the pair inverts in common mode
    cm_gain = -rds3 / (1 / m1.gm + 2 * rds0)
    dm_gain = m1.gm * (rds1 * rds3 / (rds1 + rds3))

    # the same half circuit with M1's body effect and its own rds kept
    cm_full = -m1.gm * rds3 / (1 + 2 * rds0 * (m1.gm + m1.gmb + m1.gds) + rds3 * m1.gds)
    return {"amp_cm_gain": cm_gain, "amp_dm_gain": dm_gain, "amp_cm_gain_full": cm_full,
            "tail": tail, "vsg3": vsg3,
            "gm1": m1.gm, "gds1": m1.gds, "gds0": m0.gds, "gds3": m3.gds, "id1": branch}


def measure(corner, folder):
    return parse(spice.run(deck(corner), folder), folder)


def parse(output, where):
    printed = spice.values(output)
    names = {"amp_dm_gain": "dm_gain", "amp_cm_gain": "cm_gain", "tail": "v(xdm.tail)",
             "gm1": "@n.xdm.xm1.nsg13_lv_nmos[gm]", "gds1": "@n.xdm.xm1.nsg13_lv_nmos[gds]",
             "id1": "@n.xdm.xm1.nsg13_lv_nmos[ids]", "gds0": "@n.xdm.xm0.nsg13_lv_nmos[gds]",
             "gds3": "@n.xdm.xm3.nsg13_lv_pmos[gds]", "vocm": "v(outpdm)"}
    missing = [name for name in names.values() if name not in printed]
    if missing:
        raise spice.SimulationError(f"{where}: the amplifier run printed no {', '.join(missing)}")
    found = {key: printed[name] for key, name in names.items()}
    if abs(found["vocm"] - BIAS["vocm"]) > 0.01:
        raise spice.SimulationError(f"{where}: output at {found['vocm']:.3f} V, the ideal CM loop did not hold "
                                    f"it at {BIAS['vocm']} V")
    return found


def rows(corner_names=CORNERS, folder=Path("build/study/amplifier"), out=None):
    chosen = corners.pick(list(corner_names))
    outputs = spice.run_many([(deck(corner), Path(folder) / corner.name) for corner in chosen])
    table = []
    for corner, output in zip(chosen, outputs):
        simulated = parse(output, Path(folder) / corner.name)
        estimated = hand(corner, out)
        for expression in EXPRESSIONS:
            measured = simulated["amp_cm_gain" if expression == "amp_cm_gain_full" else expression]
            table.append({"expression": expression, "corner": corner.name, "hand": estimated[expression],
                          "ngspice": measured, "tolerance": TOLERANCE, "unit": "V/V",
                          "details": (estimated, simulated)})
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bostart.sizing.amplifier")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/study/amplifier")
    options = parser.parse_args(argv)
    try:
        found = rows(options.corners.split(","), options.out)
    except (spice.SimulationError, tables.MissingTable, ValueError) as error:
        print(f"amplifier: {error}", file=sys.stderr)
        return 2
    for row in found:
        estimated, simulated = row["details"]
        print(f"{row['expression']:12} {row['corner']:13} hand {row['hand']:9.4g} ngspice {row['ngspice']:9.4g}"
              f"  ratio {row['hand'] / row['ngspice']:.3f}")
    for row in found[::len(EXPRESSIONS)]:
        estimated, simulated = row["details"]
        print(f"{row['corner']:13} " + "  ".join(f"{key} {estimated[key]:.4g}/{simulated[key]:.4g}"
                                                  for key in ("tail", "id1", "gm1", "gds1", "gds0", "gds3")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
