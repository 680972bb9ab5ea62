"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, in pygmid's Lookup format."""

import argparse
import pickle
import sys
import time
from pathlib import Path

import numpy as np

from bostart.sizing import corners, spice

ROOT = corners.ROOT
OUT = ROOT / "build" / "gmid"

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)
STEP = 0.02
TOP = 1.32
VSB = (0.0, 0.2, 0.4)
WIDTH_UM = 5.0

# table column: PSP operating-point values summed into it
COLUMNS = {
    "ID": ("ids",),
    "GM": ("gm",),
    "GDS": ("gds",),
    "GMB": ("gmb",),
    "VT": ("vth",),
    "VDSAT": ("vdss",),
    "CGG": ("cgg", "cgsol", "cgdol"),
    "CGS": ("cgs", "cgsol"),
    "CGD": ("cgd", "cgdol"),
    "CDD": ("cdd", "cgdol", "cjd"),
}
# stored per um of width; voltages are not
PER_WIDTH = {"ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CDD"}


def grid():
    return np.round(np.arange(0, round(TOP / STEP) + 1) * STEP, 6)


def operating_points(device):
    names = sorted({value for sources in COLUMNS.values() for value in sources})
    return names, [f"@n.x1.n{DEVICES[device]}[{name}]" for name in names]


def deck(corner, device, length):
    """One length: a VGS by VDS sweep at each VSB, each written to its own file."""
    sign = 1 if device == "nmos" else -1
    names, vectors = operating_points(device)
    saved = " ".join(["v(g)", "v(d)", *vectors])
    lines = [
        f"gm/ID table {device} L={length}u {corner.name}",
        corner.libraries(),
        "Vg g 0 0",
        "Vd d 0 0",
        "Vb b 0 0",
        f"X1 d g 0 b {DEVICES[device]} w={WIDTH_UM:g}u l={length:g}u ng=1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"save {saved}",
    ]
    for index, vsb in enumerate(VSB):
        lines += [
            f"alter Vb dc={-sign * vsb:g}",
            f"dc Vg 0 {sign * TOP:g} {sign * STEP:g} Vd 0 {sign * TOP:g} {sign * STEP:g}",
            f"wrdata vsb{index}.txt {saved}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def read_sweep(path, names, sign):
    """A wrdata file as {name: array[vgs, vds]}, after checking that the sweep covers the grid."""
    text = Path(path).read_text().split("\n")
    header = text[0].split()
    rows = np.array([[float(word) for word in line.split()] for line in text[1:] if line.strip()])
    points = len(grid())
    if rows.shape != (points * points, len(header)):
        raise ValueError(f"{path}: {rows.shape} values, expected {points * points} rows of {len(header)}")
    column = {name: index for index, name in enumerate(header)}
    vgs = sign * rows[:, column["v(g)"]].reshape(points, points).T
    vds = sign * rows[:, column["v(d)"]].reshape(points, points).T
    if not (np.allclose(vgs[:, 0], grid(), atol=1e-6) and np.allclose(vds[0, :], grid(), atol=1e-6)):
        raise ValueError(f"{path}: the sweep does not follow the VGS and VDS grid")
    found = {}
    for name in names:
        key = next(key for key in header if key.endswith(f"[{name}]"))
        found[name] = rows[:, column[key]].reshape(points, points).T
    return found


def build(corner, device, folder):
    points = len(grid())
    shape = (len(LENGTHS_UM), points, points, len(VSB))
    table = {column: np.zeros(shape) for column in COLUMNS}
    jobs, names = [], None
    for length in LENGTHS_UM:
        text, names = deck(corner, device, length)
        jobs.append((text, Path(folder) / f"L{length:g}"))
    return table, jobs, names


def fill(table, jobs, names, device):
    sign = 1 if device == "nmos" else -1
    for index, (_, folder) in enumerate(jobs):
        for bias, _ in enumerate(VSB):
            sweep = read_sweep(folder / f"vsb{bias}.txt", names, sign)
            for column, sources in COLUMNS.items():
                value = sum(sweep[name] for name in sources)
                if column in PER_WIDTH:
                    value = value / WIDTH_UM
                table[column][index, :, :, bias] = value
    for column, value in table.items():
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{device}: non-finite values in {column}")


def lookup_data(table, corner, device):
    data = dict(table)
    data.update({
        "L": np.array(LENGTHS_UM), "VGS": grid(), "VDS": grid(), "VSB": np.array(VSB),
        "W": 1.0, "NFING": 1, "TEMP": corner.temp + 273.15, "CORNER": corner.name,
        "INFO": f"{DEVICES[device]} at {corner.name}; currents, conductances and capacitances per um of "
                f"width, from one {WIDTH_UM:g} um finger; lengths in um; magnitudes for pmos",
    })
    return data


def path(corner_name, device, out=OUT):
    return Path(out) / corner_name / f"{device}.pkl"


def make(names=None, out=OUT, workers=None):
    chosen = corners.pick(names)
    pending, jobs = [], []
    for corner in chosen:
        for device in DEVICES:
            table, device_jobs, point_names = build(corner, device, Path(out) / "runs" / corner.name / device)
            pending.append((corner, device, table, device_jobs, point_names))
            jobs += device_jobs
    spice.run_many(jobs, workers)
    for corner, device, table, device_jobs, point_names in pending:
        fill(table, device_jobs, point_names, device)
        target = path(corner.name, device, out)
        target.parent.mkdir(parents=True, exist_ok=True)
        with open(target, "wb") as stream:
            pickle.dump(lookup_data(table, corner, device), stream)
    return [path(corner.name, device, out) for corner in chosen for device in DEVICES]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bostart.sizing.gmid")
    parser.add_argument("--corners", help="comma-separated corner names (default: every corner)")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--workers", type=int)
    options = parser.parse_args(argv)
    started = time.monotonic()
    names = options.corners.split(",") if options.corners else None
    try:
        written = make(names, options.out, options.workers)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started
    print(f"gmid: {len(written)} tables in {options.out}, {seconds:.0f} s on {options.workers or spice.cores()} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
