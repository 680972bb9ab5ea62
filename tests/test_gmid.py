"""The gm/ID tables that make gmid builds, against direct ngspice runs of the same device."""

import pickle

import numpy as np
import pytest
from pygmid import Lookup

from bostart.sizing import gmid, tables


def table(device, corner="tt"):
    path = gmid.path(corner, device)
    if not path.is_file():
        pytest.fail(f"{path} is missing; make test builds it with make gmid")
    return Lookup(str(path))


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("direct")
    return {device: tables.direct("tt", device, folder / device) for device in gmid.DEVICES}


# sweep grid
def test_grid_covers_the_asked_ranges():
    steps = np.diff(gmid.grid())
    assert gmid.grid()[0] == 0 and gmid.grid()[-1] == pytest.approx(1.32)
    assert steps.max() <= 0.025 + 1e-9
    assert {0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0} <= set(gmid.LENGTHS_UM)
    assert set(gmid.VSB) == {0.0, 0.2, 0.4}
    assert gmid.WIDTH_UM <= 10


# one point against a direct run
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_point_agrees_within_two_percent(direct, device):
    ratios, misses = tables.compare_point(table(device), direct[device])
    assert not misses, ratios


def test_swapped_tables_fail(direct):
    _, misses = tables.compare_point(table("pmos"), direct["nmos"])
    assert misses
    _, misses = tables.compare_point(table("nmos"), direct["pmos"])
    assert misses


def test_swapped_gm_and_gds_columns_fail(direct, tmp_path):
    with open(gmid.path("tt", "nmos"), "rb") as stream:
        data = pickle.load(stream)
    data["GM"], data["GDS"] = data["GDS"], data["GM"]
    swapped = tmp_path / "swapped.pkl"
    with open(swapped, "wb") as stream:
        pickle.dump(data, stream)
    _, misses = tables.compare_point(Lookup(str(swapped)), direct["nmos"])
    assert {"gm", "gds"} <= set(misses)


def test_pmos_magnitudes():
    pmos = tables.Device(table("pmos"), 5, 0.35, 0.6, 0.6)
    assert pmos.id > 0 and pmos.gm > 0 and pmos.vt > 0 and pmos.cgg > 0


# inputs that must fail
def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.MissingTable):
        tables.load("tt", "nmos", tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="nokit_corner"):
        gmid.make(["nokit_corner"], out="unused")


def test_truncated_sweep_fails(tmp_path):
    _, names = gmid.deck(gmid.corners.pick(["tt"])[0], "nmos", 0.35)
    header = " ".join(["v-sweep", "v(g)", "v(d)"] + [f"@n.x1.nsg13_lv_nmos[{name}]" for name in names])
    rows = "\n".join(" ".join(["0"] * (len(names) + 3)) for _ in range(10))
    path = tmp_path / "vsb0.txt"
    path.write_text(header + "\n" + rows + "\n")
    with pytest.raises(ValueError, match="expected"):
        gmid.read_sweep(path, names, 1)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "vsb0.txt"
    path.write_text("v-sweep v(g)\n0 zero\n")
    with pytest.raises(ValueError):
        gmid.read_sweep(path, ["gm"], 1)


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(gmid.spice.SimulationError):
        gmid.spice.run("broken deck\nX1 d g 0 0 nokit_device w=1u l=1u\n.op\n.end\n", tmp_path)


def test_each_run_has_one_thread(tmp_path):
    deck = "\n".join(["one thread", "R1 a 0 1k", "V1 a 0 1", ".control", "op", "echo threads $num_threads",
                      ".endc", ".end", ""])
    output = gmid.spice.run(deck, tmp_path)
    assert "threads 1" in output
    assert (tmp_path / ".spiceinit").read_text().startswith(gmid.spice.SPICEINIT.read_text().rstrip("\n"))
