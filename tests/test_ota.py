"""ota_core sizes and its operating point in the short form (tt and two extreme corners)."""

import json
import re

import pytest

from bostart.sizing import ota

SHORT = ("tt", "ss_cold_low", "ff_hot_high")
PENDING = ota.ROOT / "signoff" / "pending"


def listed(key):
    return any(line.split()[0] == key for line in PENDING.read_text().splitlines()
               if line.strip() and not line.startswith("#"))


def case(key, *values):
    if listed(key):
        return pytest.param(*values, marks=pytest.mark.xfail(strict=True, reason=f"listed miss {key}"))
    return pytest.param(*values)


def test_committed_sizes_are_current(tmp_path):
    fresh = ota.write_sizes(tmp_path / "sizes.json")
    assert fresh.read_text() == ota.SIZES.read_text(), "design/sizes.json is stale: run make sizes"


def test_sizes_name_their_generator():
    first = next(iter(json.loads(ota.SIZES.read_text()).items()))
    assert first[0] == "generated" and "bostart/sizing/ota.py" in first[1]


def test_every_finger_at_most_10_um():
    for device in ota.build():
        if device["model"] != "rppd":
            assert device["w"] / device["ng"] <= ota.MAX_FINGER + 1e-9, device["name"]


def test_names_are_unique_and_ports_are_used():
    devices = ota.build()
    names = [device["name"] for device in devices]
    assert len(names) == len(set(names))
    nets = {net for device in devices for net in device["pins"].values()}
    assert set(ota.PORTS) <= nets


def test_unit_current_refuses_a_fraction():
    with pytest.raises(ValueError):
        ota.units(ota.UNIT * 1.5)
    assert ota.units(ota.UNIT * 3) == 3


@pytest.mark.parametrize("name, part", [("MNRP", "n-network"), ("MCPTR", "p-network"), ("MPCA", "amplifier"),
                                        ("MRNS", "n-network"), ("MRPC", "p-network"), ("MSINKA", "amplifier")])
def test_groups(name, part):
    assert ota.group(name) == part


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    found = ota.operating_points(list(SHORT), tmp_path_factory.mktemp("ota"))
    return {point["corner"]: point for point in found}


@pytest.mark.parametrize("corner", [case(f"bostart:op:cm_error:{corner}", corner) for corner in SHORT])
def test_static_cm_error(points, corner):
    assert abs(points[corner]["cm_error"]) <= ota.CM_ERROR_BUDGET


@pytest.mark.parametrize("corner", [case(f"bostart:op:supply:{corner}", corner)
                                    for corner in SHORT if corner in ota.SUPPLY_BUDGET])
def test_supply(points, corner):
    assert points[corner]["supply"] <= ota.SUPPLY_BUDGET[corner]


@pytest.mark.parametrize("corner, part", [case(f"bostart:op:saturation:{part}:{corner}", corner, part)
                                          for corner in SHORT for part in ota.GROUPS])
def test_saturation(points, corner, part):
    name, margin = points[corner]["least"][part]
    assert margin >= 0, f"{name} is {-margin * 1e3:.0f} mV short of VDSsat plus 50 mV"


@pytest.fixture(scope="module")
def pulled(tmp_path_factory):
    found = ota.pull_up(["ss_cold_low", "fs_cold_low"], tmp_path_factory.mktemp("pull_up"))
    return {row["corner"]: row for row in found}


@pytest.mark.parametrize("corner", ["ss_cold_low", "fs_cold_low"])
def test_pull_up_from_0_v(pulled, corner):
    row = pulled[corner]
    assert row["pull_up"] >= ota.PULL_UP_BUDGET
    # the CM section carries it through the PMOS cascode, not the fixed source
    assert row["branches"]["MSECA"] >= ota.PULL_UP_BUDGET


def test_wake_runs_and_holds_the_preset(tmp_path):
    found = ota.wake(["tt"], tmp_path)
    assert [row["preset"] for row in found] == ["low", "high"]
    for row in found:
        assert row["settle"] >= 0


@pytest.mark.parametrize("text, expected", [("ripple              =  4.2e-01 from=  1.5e-07 to=  2.0e-07", 0.42),
                                            ("final               =  3.9e-01", 0.39)])
def test_measure_lines(text, expected):
    from bostart.sizing import spice
    assert spice.measures(text)[text.split()[0]] == pytest.approx(expected)


def test_measure_refuses_other_text():
    from bostart.sizing import spice
    assert spice.measures("ripple = 0.4 garbage") == {}


def test_short_rows_just_at_and_just_past():
    rows = [("a", 0.4, 0.300, 0.300), ("b", 0.4, 0.300, 0.299), ("c", 0.6, 0.299, 0.300)]
    assert ota.short(rows) == [rows[1]]
    assert ota.short(list(reversed(rows))) == [rows[1]]


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "0.3"])
def test_short_refuses_garbled_rows(bad):
    with pytest.raises(ValueError):
        ota.short([("a", 0.4, 0.3, bad)])


def headroom_cases():
    from bostart.sizing import corners
    cases = []
    for corner in SHORT:
        for name, output, _, _ in ota.headroom(corners.pick([corner])[0]):
            pending_key = f"bostart:headroom:{ota.key(name, output)}"
            listed_here = listed(pending_key) and re.search(rf"\b{corner} \d", next(
                line for line in PENDING.read_text().splitlines() if line.startswith(pending_key + " ")))
            marks = [pytest.mark.xfail(strict=True, reason=f"listed miss {pending_key}")] if listed_here else []
            cases.append(pytest.param(corner, name, output, marks=marks, id=f"{corner}-{ota.key(name, output)}"))
    return cases


@pytest.mark.parametrize("corner, name, output", headroom_cases())
def test_headroom(corner, name, output):
    from bostart.sizing import corners
    row = next(row for row in ota.headroom(corners.pick([corner])[0]) if row[:2] == (name, output))
    assert row[3] >= row[2], f"{row[2]:.3f} V needed, {row[3]:.3f} V there"


@pytest.fixture(scope="module")
def loop_tt(tmp_path_factory):
    return ota.cm_loop(["tt"], tmp_path_factory.mktemp("cm_loop"))[0]


def test_cm_loop_is_negative_feedback_with_gain(loop_tt):
    assert loop_tt["dc_gain"] > 100
    assert 1e6 < loop_tt["ugf"] < 1e10


@pytest.mark.parametrize("corner", [case("bostart:op:cm_loop", "tt")])
def test_cm_loop_phase_margin(loop_tt, corner):
    assert loop_tt["phase_margin"] >= 45


def test_opened_netlist_moves_only_the_sensing_gates():
    text = ota.opened(ota.build())
    gates = {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith("XM")}
    assert {name for name, gate in gates.items() if gate.startswith("sense")} == {f"X{name}" for name in ota.SENSING}
    assert text.splitlines()[0].split()[-2:] == ["sensep", "sensen"]


def test_cm_node_poles_are_found(tmp_path):
    poles = ota.cm_nodes("tt", tmp_path)
    for node in ("cmcnh", "cmcn", "cmcp"):
        assert poles[node] is not None and 1e5 < poles[node] < 1e10, node


def waveform(errors, step=1e-9):
    return [index * step for index in range(len(errors))], errors


def test_settling_time_is_the_last_exit_from_the_band():
    errors = [0.5] * 21 + [0.01, 0.002, 0.0011, 0.0009, 0.0012] + [0.0005] * 80
    times, errors = waveform(errors)
    found = ota.settling(times, errors, edge=20e-9, band=1e-3, tail=50e-9)
    assert found["settle"] == pytest.approx(26e-9 - 20e-9)


def test_settling_just_inside_and_just_past_the_band():
    times, inside = waveform([0.5] * 21 + [0.000999] * 80)
    assert ota.settling(times, inside, edge=20e-9)["settle"] == pytest.approx(1e-9)
    times, outside = waveform([0.5] * 21 + [0.001001] * 80)
    assert ota.settling(times, outside, edge=20e-9)["settle"] == float("inf")


def test_ripple_in_the_tail_means_no_settling():
    times, errors = waveform([0.5] * 21 + [0.0002, 0.0014] * 40)
    assert ota.settling(times, errors, edge=20e-9)["settle"] == float("inf")


@pytest.mark.parametrize("times, errors", [
    ([], []),
    ([0, 1e-9], [0.5]),
    ([0, 2e-9, 1e-9] + [3e-9 + index * 1e-9 for index in range(80)], [0.5] * 83),
    ([index * 1e-9 for index in range(30)], [0.5] * 30),
    ([index * 1e-9 for index in range(101)], [0.05] * 101),
    ([index * 1e-9 for index in range(101)], [0.5] * 50 + [float("nan")] + [0.0] * 50),
])
def test_settling_refuses_a_bad_waveform(times, errors):
    with pytest.raises(ValueError):
        ota.settling(times, errors, edge=20e-9)


def test_missing_or_garbled_waveform_file_fails(tmp_path):
    from bostart.sizing import spice
    with pytest.raises(spice.SimulationError):
        ota.read_error(tmp_path / "error.txt")
    (tmp_path / "error.txt").write_text("0 0.5\n1e-9 garbage\n")
    with pytest.raises(spice.SimulationError):
        ota.read_error(tmp_path / "error.txt")
