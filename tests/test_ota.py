"""ota_core sizes and its operating point in the short form (tt and two extreme corners)."""

import json
import math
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
        if device["model"] not in ("rppd", "cap_cmim"):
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
                                        ("MNMCR", "n-network"), ("MRPC", "p-network"), ("MSINKA", "amplifier"),
                                        ("MNFS", "n-network"), ("MNGR", "n-network"), ("MNBD", "n-network"),
                                        ("MNCA", "amplifier")])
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
def rails(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rails")
    found = ota.pull_up(list(ota.SLEWING_CORNERS), folder / "up") + ota.pull_down(list(ota.SLEWING_CORNERS), folder / "down")
    return {(row["corner"], "pull_up" if "pull_up" in row else "pull_down"): row for row in found}


@pytest.mark.parametrize("corner, drive, branch", [(corner, "pull_up", "MSECA") for corner in ota.SLEWING_CORNERS]
                         + [(corner, "pull_down", "MSINKA") for corner in ota.SLEWING_CORNERS])
def test_slewing_from_either_rail(rails, corner, drive, branch):
    # from 0 V the CM section carries it through the PMOS cascode, from vdd the sinks
    row = rails[(corner, drive)]
    assert row[drive] >= ota.SLEWING_BUDGET
    assert row["branches"][branch] >= ota.SLEWING_BUDGET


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
def loops(tmp_path_factory):
    found = ota.cm_loop(list(SHORT), tmp_path_factory.mktemp("cm_loop"))
    return {row["corner"]: row for row in found}


def test_cm_loop_is_negative_feedback_with_gain(loops):
    assert loops["tt"]["dc_gain"] > 100
    assert 1e6 < loops["tt"]["ugf"] < 1e10


@pytest.mark.parametrize("corner", SHORT)
def test_cm_loop_phase_margin(loops, corner):
    # the specification's cm_pm row, here on the schematic with 0.5 pF per output
    assert loops[corner]["phase_margin"] >= 45


@pytest.fixture(scope="module")
def dm_loops(tmp_path_factory):
    found = ota.dm_loop(list(SHORT), tmp_path_factory.mktemp("dm_loop"))
    return {row["corner"]: row for row in found}


@pytest.mark.parametrize("corner", SHORT)
def test_dm_loop_gain_and_bandwidth(dm_loops, corner):
    # the specification's dm_gain and dm_ugf rows, on the schematic
    assert 20 * math.log10(dm_loops[corner]["dc_gain"]) >= 60
    assert dm_loops[corner]["ugf"] >= 150e6


@pytest.mark.parametrize("corner", [case(f"bostart:op:dm_pm:{corner}", corner) for corner in SHORT])
def test_dm_loop_phase_margin(dm_loops, corner):
    assert dm_loops[corner]["phase_margin"] >= 60


@pytest.fixture(scope="module")
def budget_rows(points, tmp_path_factory):
    folder = tmp_path_factory.mktemp("budgets")
    slewing = list(ota.SLEWING_CORNERS)
    pulls = ota.pull_up(slewing, folder / "up")
    pushes = ota.pull_down(slewing, folder / "down")
    loaded = ota.cm_loop(list(SHORT), folder / "cm_loop", load=ota.LOAD + ota.WIRING)
    return ota.budgets(list(points.values()), pulls, pushes, loaded)


def budget_cases():
    names = [("supply", "tt"), ("supply", "ff_hot_high"), ("pull_up", "ss_cold_low"), ("pull_up", "fs_cold_low"),
             ("pull_down", "ss_cold_low"), ("pull_down", "fs_cold_low")]
    names += [(name, corner) for corner in SHORT for name in ("cm_ugf", "cm_pm")]
    return [case(f"bostart:budget:{name}:{corner}", name, corner) for name, corner in names]


@pytest.mark.parametrize("name, corner", budget_cases())
def test_budget_lines(budget_rows, name, corner):
    row = next(row for row in budget_rows if (row["name"], row["corner"]) == (name, corner))
    assert row["met"], f"{row['value']:.4g} against {row['limit']:.4g}"


@pytest.mark.parametrize("corner, name", [case(f"bostart:budget:{name}:{corner}", corner, name)
                                          for corner, name in (("ss_hot_low", "hand_gain"), ("ss_hot_low", "gm_in"))])
def test_hand_budget_lines(corner, name):
    from bostart.sizing import corners
    at = corners.pick([corner])[0]
    value = 20 * math.log10(ota.hand_gain(at)) if name == "hand_gain" else ota.hand_gm(at)
    limit = 63.0 if name == "hand_gain" else ota.GM_BUDGET[0]
    assert value >= limit


def test_budget_limits_just_met_and_just_missed():
    assert ota.budget("a", "tt", 45e-6, 45e-6, "min", "A")["met"]
    assert not ota.budget("a", "tt", 44.99e-6, 45e-6, "min", "A")["met"]
    assert ota.budget("b", "tt", 260e-6, 260e-6, "max", "A")["met"]
    assert not ota.budget("b", "tt", 260.01e-6, 260e-6, "max", "A")["met"]


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "45u"])
def test_budget_refuses_a_garbled_value(bad):
    with pytest.raises(ValueError):
        ota.budget("a", "tt", bad, 45e-6, "min", "A")


def test_every_bias_line_has_users():
    users = ota.line_users()
    assert all(users[line] for line in ota.LINES)
    assert "MTAIL" in users["nbias"] and "MFIXA" in users["pbias"] and "MNCA" in users["ncas"]


def test_opened_netlist_moves_only_the_sensing_gates():
    text = ota.opened(ota.build())
    gates = {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith("XM")}
    assert {name for name, gate in gates.items() if gate.startswith("sense")} == {f"X{name}" for name in ota.SENSING}
    assert text.splitlines()[0].split()[-2:] == ["sensep", "sensen"]


def test_cm_node_poles_are_found(tmp_path):
    poles = ota.cm_nodes("tt", tmp_path)
    # cmcn is the dominant node of the loop
    assert poles["cmcn"] is not None and poles["cmcn"] < 1e5
    for node in ("cmcp", "nmird"):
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


def test_settling_into_its_own_final_value():
    # the error ends 3 mV away from vref: no settling into the band, but settled to its final value
    errors = [0.5] * 21 + [0.02, 0.006, 0.0042, 0.0035] + [0.003] * 80
    times, errors = waveform(errors)
    found = ota.settling(times, errors, edge=20e-9)
    assert found["settle"] == float("inf")
    assert found["settle_final"] == pytest.approx(24e-9 - 20e-9)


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


def test_dead_time_is_the_first_fall_below_the_fraction():
    times, errors = waveform([0.5] * 21 + [0.46, 0.451, 0.449, 0.3] + [0.0005] * 80)
    assert ota.dead_time(times, errors, edge=20e-9) == pytest.approx(23e-9 - 20e-9)
    times, errors = waveform([0.5] * 105)
    assert ota.dead_time(times, errors, edge=20e-9) == float("inf")


def test_ideal_cancelling_moves_only_the_cancelling_outputs():
    text = ota.opened(ota.build())
    ideal = ota.ideal_cancelling(text)
    before = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    after = {line.split()[0]: line for line in ideal.splitlines() if line.startswith("X")}
    assert before.keys() == after.keys()
    assert {name for name in before if before[name] != after[name]} == {"XMCPR", "XMCPMO"}
    assert ideal.count("Fcp cmcp 0 Vcph 2") == 1


def test_residue_at_tt(tmp_path):
    row = ota.residue(["tt"], tmp_path)[0]
    assert abs(row["pushed"]) < 20e-6
    # the 1:2 cancelling mirror of the p-network
    assert 1.8 < row["mirror_ratio"] < 2.2


# the phase budget and the cascode headroom

def test_boost_variants_hold_or_drive_only_the_cascode_gates():
    devices = ota.build()
    built = ota.boost_variant(devices, "built")
    held = ota.boost_variant(devices, "held")
    ideal = ota.boost_variant(devices, "ideal")
    assert "XMPCA outn boosta folda vdd" in built
    assert "XMPCA outn boosta_held folda vdd" in held and "Lboosta_held boosta boosta_held 1T" in held
    assert "XMPCB outp boostb_ideal foldb vdd" in ideal and "Eboostb_ideal boostb_ideal 0 pref foldb 1000" in ideal
    for text in (held, ideal):
        assert text.count("boosta") > 2 and "XMBMOA boosta " in text


def budget_row(corner, margins):
    return {"corner": corner, **{variant: {"phase_margin": margin, "ugf": 1e8}
                                 for variant, margin in zip(ota.BUDGET_VARIANTS, margins)}}


def test_phase_budget_table_takes_each_cause_as_a_difference():
    line = ota.phase_budget_table([budget_row("tt", (50.0, 58.0, 70.0))]).splitlines()[1]
    assert "12.0 deg    8.0 deg" in line


def headroom_row(points):
    return {"corner": "tt", "points": [{"output": output, "margin": margin} for output, margin in points]}


@pytest.mark.parametrize("points", [[(0.8, -0.01), (0.4, 0.4)], [(0.4, 0.4), (0.8, -0.01)]])
def test_headroom_table_names_the_high_and_low_output_in_either_order(points):
    line = ota.cascode_headroom_table([headroom_row(points)]).splitlines()[1]
    assert line.split()[1:] == ["0.800", "V", "-10", "mV", "0.400", "V", "400", "mV"]


def test_phase_budget_as_built_agrees_with_the_dm_loop_bench(tmp_path):
    """The study's harness against the bench's, with the bias cell: the built margin within 1 deg at tt."""
    from bostart.sim import runner

    found = ota.phase_budget(["tt"], tmp_path / "budget")[0]
    assert runner.main(["dm_loop", "--corner", "tt", "--folder", str(tmp_path / "bench")]) == 0
    printed = runner.parse((tmp_path / "bench" / "ngspice.out").read_text(), "bench")
    assert found["built"]["phase_margin"] == pytest.approx(printed["pm_deg"], abs=1.0)
    assert found["ideal"]["phase_margin"] > found["held"]["phase_margin"] > found["built"]["phase_margin"]


HEADROOM_PAIR = "bostart:study:cascode_headroom:tt"


@pytest.mark.xfail(listed(HEADROOM_PAIR), strict=True, reason=f"listed miss {HEADROOM_PAIR}")
def test_cascode_headroom_agrees_with_the_study_harness(tmp_path):
    """The benches' harness against the study's own, which converges at tt with the drive swept up from 0:
    the cascode at the high output within 10 mV. Swapped outputs would miss by about 400 mV."""
    from bostart.sizing import corners, spice

    bench = ota.cascode_headroom(["tt"], tmp_path / "bench")[0]["points"]
    corner = corners.pick(["tt"])[0]
    path = ota.probe({"name": "MPCB", "model": "sg13_lv_pmos"})
    lines = ota.circuit(corner, ota.NETLIST.resolve(), ota.line_voltages(corner)) + [
        f"Cp outp 0 {ota.LOAD:g}", f"Cn outn 0 {ota.LOAD:g}", ".control", f"save all {path}[vds] {path}[vdss]",
        f"dc vdrive 0 {ota.SWING:g} 0.01", "let high_out = v(outp)[20]",
        f"let high_margin = abs({path}[vds][20]) - abs({path}[vdss][20])", "print high_out high_margin",
        ".endc", ".end", ""]
    printed = spice.values(spice.run("\n".join(lines), tmp_path / "study"))
    high = max(bench, key=lambda point: point["output"])
    assert printed["high_out"] == pytest.approx(high["output"], abs=0.01)
    assert printed["high_margin"] == pytest.approx(high["margin"], abs=0.01)
