"""The bias cell: schematic, lines over the corners, power-down, and ota_core on its lines."""

import json

import pytest

from bostart.sizing import bias, corners, ota
from test_schematic import check, generate, xschem

SCHEMATIC = ota.ROOT / "xschem" / "bias.sch"
CORNERS = [corner.name for corner in corners.pick()]
# the static CM error may move by the budget, each part's least margin by 10 mV, and ota_core's supply by 2 %
CM_TOLERANCE = ota.CM_ERROR_BUDGET
MARGIN_TOLERANCE = 0.01
SUPPLY_TOLERANCE = 0.02
VOLTAGE_TOLERANCE = 0.02
# the start-up device's gate once the lines run
STARTUP_OFF = 0.05


def listed(key):
    return any(line.split()[0] == key for line in (ota.ROOT / "signoff" / "pending").read_text().splitlines()
               if line.strip() and not line.startswith("#"))


# sizes and schematic

def test_sizes_hold_the_bias_cell():
    cells = json.loads(ota.SIZES.read_text())["cells"]
    fresh = json.loads(json.dumps({"ports": bias.PORTS, "devices": bias.build()}))
    assert cells["bias"] == fresh, "design/sizes.json is stale: run make sizes"


def test_bias_schematic_is_current(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC}: no such file (make schematic)"
    again = tmp_path / "bias.sch"
    code, out = generate(ota.SIZES, again, cell="bias")
    assert code == 0, out
    assert again.read_text() == SCHEMATIC.read_text(), "xschem/bias.sch is stale (make schematic)"
    code, out = check(xschem(SCHEMATIC.parent, "bias", tmp_path / "netlist"), ota.SIZES, "bias")
    assert code == 0, out
    assert f"bias: {len(bias.build())} devices and {len(bias.PORTS)} ports" in out


def test_only_kit_devices_and_fingers_at_most_10_um():
    for device in bias.build():
        assert device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd"), device["name"]
        assert "m" not in device, device["name"]
        if device["model"] != "rppd":
            assert device["w"] / device["ng"] <= ota.MAX_FINGER + 1e-9, device["name"]


def test_names_are_unique_and_ports_are_used():
    devices = bias.build()
    names = [device["name"].lower() for device in devices]
    assert len(names) == len(set(names))
    assert set(bias.PORTS) <= {net for device in devices for net in device["pins"].values()}


# the cell alone

@pytest.fixture(scope="module")
def alone(tmp_path_factory):
    return {row["corner"]: row for row in bias.alone(None, tmp_path_factory.mktemp("alone"))}


@pytest.mark.parametrize("corner", ["tt", "ss_cold_low", "ss_hot_low", "fs_cold_low", "ff_hot_high"])
@pytest.mark.parametrize("line", bias.CURRENT_LINES)
def test_line_current_in_window(alone, corner, line):
    row = alone[corner]
    low, high = bias.window(corner, row["supply"])
    ratio = row[line] / bias.UNIT
    assert low is None or ratio >= low, f"{line} at {ratio:.3f} of 3 uA, at least {low:.2f} allowed"
    assert high is None or ratio <= high, f"{line} at {ratio:.3f} of 3 uA, at most {high:.2f} allowed"


def listed_case(key, *values):
    if listed(key):
        return pytest.param(*values, marks=pytest.mark.xfail(strict=True, reason=f"listed miss {key}"))
    return pytest.param(*values)


@pytest.mark.parametrize("corner, line", [listed_case(f"bostart:bias:line_voltage:{line}:{corner}", corner, line)
                                          for corner in CORNERS for line in bias.VOLTAGE_LINES])
def test_voltage_line_near_the_harness(alone, corner, line):
    wanted = ota.line_voltages(corners.pick([corner])[0])[line]
    assert abs(alone[corner][line] - wanted) <= VOLTAGE_TOLERANCE, \
        f"{line} {alone[corner][line]:.3f} V against {wanted:.3f} V"


@pytest.mark.parametrize("corner", CORNERS)
def test_saturation(alone, corner):
    name, margin = alone[corner]["least"]
    assert margin >= 0, f"{name} is {-margin * 1e3:.0f} mV short of VDSsat plus 50 mV"


@pytest.mark.parametrize("corner", CORNERS)
def test_start_up_off_once_running(alone, corner):
    assert alone[corner]["voltages"]["startup"] <= STARTUP_OFF


# power-down

@pytest.fixture(scope="module")
def asleep(tmp_path_factory):
    return bias.power_down(["tt"], tmp_path_factory.mktemp("power_down"))[0]


def test_power_down_current(asleep):
    assert 0 < asleep["supply"] <= bias.POWER_DOWN_BUDGET


def test_block_power_down_current(tmp_path):
    assert 0 < bias.block_power_down("tt", tmp_path) <= bias.POWER_DOWN_BUDGET


@pytest.mark.parametrize("net, rail", bias.OFF_RAIL.items())
def test_power_down_pulls_to_the_off_rail(asleep, net, rail):
    level = 0.0 if rail == "vss" else asleep["voltages"]["vdd"]
    assert abs(asleep["voltages"][net] - level) <= 0.01


def test_every_path_holds_an_off_device(asleep):
    assert bias.open_paths(asleep, bias.build()) == []


def test_running_cell_has_paths(alone):
    # the path search must find the branches when they run
    assert bias.open_paths(alone["tt"], bias.build())


# ota_core on the bias cell's lines, against the harness at tt

@pytest.fixture(scope="module")
def cores(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core")
    return bias.core_points(["tt"], folder, driven=False)[0], bias.core_points(["tt"], folder)[0]


def test_static_cm_error_as_the_harness(cores):
    harness, driven = cores
    assert abs(driven["cm_error"] - harness["cm_error"]) <= CM_TOLERANCE


def test_supply_as_the_harness(cores):
    harness, driven = cores
    assert abs(driven["supply"] / harness["supply"] - 1) <= SUPPLY_TOLERANCE


BLOCK_SUPPLY = "bostart:budget:block_supply:tt"


@pytest.mark.xfail(listed(BLOCK_SUPPLY), strict=True, reason=f"listed miss {BLOCK_SUPPLY}")
def test_block_supply_within_the_tt_budget(cores):
    _, driven = cores
    assert driven["supply"] + driven["bias_supply"] <= ota.SUPPLY_BUDGET["tt"]


@pytest.mark.parametrize("part", [listed_case(f"bostart:bias:margin:{part}", part) for part in ota.GROUPS])
def test_saturation_margins_as_the_harness(cores, part):
    harness, driven = cores
    assert abs(driven["least"][part][1] - harness["least"][part][1]) <= MARGIN_TOLERANCE
