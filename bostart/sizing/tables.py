"""Reading the gm/ID tables, and one point of them against a direct ngspice run."""

import math
import sys
from pathlib import Path

from pygmid import Lookup
from scipy.optimize import brentq

from bostart.sizing import corners, gmid, spice


class MissingTable(RuntimeError):
    pass


def load(corner_name, device, out=gmid.OUT):
    path = gmid.path(corner_name, device, out)
    if not path.is_file():
        raise MissingTable(f"no {device} table for {corner_name} at {path}; run make gmid")
    return Lookup(str(path))


def devices(corner_name, out=None):
    """The nmos and pmos tables of one corner."""
    out = out or gmid.OUT
    return load(corner_name, "nmos", out), load(corner_name, "pmos", out)


def gate(table, width_um, length_um, current, vds, vsb=0.0):
    """The gate-source voltage at which a device carries the current."""
    return brentq(lambda v: Device(table, width_um, length_um, v, vds, vsb).id - current, 0.05, 1.3)


class Device:
    """One transistor at a bias, with the table's figures scaled to its width."""

    def __init__(self, table, width_um, length_um, vgs, vds, vsb=0.0):
        self.table = table
        self.width = width_um
        self.length = length_um
        self.bias = dict(L=length_um, VGS=vgs, VDS=vds, VSB=vsb)

    def __getattr__(self, name):
        column = name.upper()
        if column not in gmid.COLUMNS:
            raise AttributeError(name)
        value = float(self.table.look_up(column, **self.bias))
        if not math.isfinite(value):
            raise ValueError(f"{column} is not in the table at {self.bias}")
        return value * self.width if column in gmid.PER_WIDTH else value

    @property
    def overdrive(self):
        return self.bias["VGS"] - self.vt


# the point of the table compared with a direct run
POINT = dict(length=0.35, vgs=0.6, vds=0.6)
POINT_TOLERANCE = 0.02
POINT_FIGURES = ("id", "gm", "gds", "cgg")


def direct_deck(corner, device):
    sign = 1 if device == "nmos" else -1
    name = gmid.DEVICES[device]
    probe = f"@n.x1.n{name}"
    width = gmid.WIDTH_UM
    return "\n".join([
        f"direct operating point of {name}",
        corner.libraries(),
        f"Vg g 0 dc {sign * POINT['vgs']:g} ac 1",
        f"Vd d 0 {sign * POINT['vds']:g}",
        f"X1 d g 0 0 {name} w={width:g}u l={POINT['length']:g}u ng=1",
        ".control",
        "op",
        f"print {probe}[ids] {probe}[gm] {probe}[gds]",
        "ac lin 1 1e6 1e6",
        "let cgg = -imag(i(Vg)) / (2 * pi * 1e6)",
        "print cgg",
        ".endc",
        ".end",
        "",
    ])


def direct(corner_name, device, folder):
    corner = corners.pick([corner_name])[0]
    printed = spice.values(spice.run(direct_deck(corner, device), folder))
    probe = f"@n.x1.n{gmid.DEVICES[device]}"
    try:
        return {
            "id": printed[f"{probe}[ids]"],
            "gm": printed[f"{probe}[gm]"],
            "gds": printed[f"{probe}[gds]"],
            "cgg": printed["cgg"],
        }
    except KeyError as missing:
        raise spice.SimulationError(f"the direct run printed no {missing} ({folder})") from None


def from_table(table):
    device = Device(table, gmid.WIDTH_UM, POINT["length"], POINT["vgs"], POINT["vds"])
    return {figure: getattr(device, figure) for figure in POINT_FIGURES}


def compare_point(table, measured):
    """Each figure's ratio of table to direct run, and the figures outside the tolerance."""
    listed = from_table(table)
    ratios = {figure: listed[figure] / measured[figure] for figure in POINT_FIGURES}
    misses = [figure for figure, ratio in ratios.items() if not abs(ratio - 1) <= POINT_TOLERANCE]
    return ratios, misses


def check_point(corner_name="tt", out=gmid.OUT, folder=None):
    folder = Path(folder or Path(out) / "runs" / "point")
    failed = []
    for device in gmid.DEVICES:
        ratios, misses = compare_point(load(corner_name, device, out), direct(corner_name, device, folder / device))
        shown = ", ".join(f"{figure} {ratio:.4f}" for figure, ratio in ratios.items())
        print(f"gmid point {device} {corner_name}: table over direct run: {shown}")
        failed += [f"{device} {figure}" for figure in misses]
    return failed


if __name__ == "__main__":
    try:
        outside = check_point()
    except (MissingTable, spice.SimulationError) as error:
        print(f"gmid point: {error}", file=sys.stderr)
        sys.exit(2)
    if outside:
        print(f"gmid point: outside {POINT_TOLERANCE:.0%}: {', '.join(outside)}", file=sys.stderr)
        sys.exit(1)
