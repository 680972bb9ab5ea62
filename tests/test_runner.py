"""The plain runner: datasheet, netlists, judging, and the probe figures against hand and closed-loop runs."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from bostart.sim import measure, runner
from bostart.sizing import spice

CASES = Path(__file__).parent / "cases" / "bench"
TB = runner.XSCHEM / "tb"
LOOP_FIGURES = ["dc_gain_db", "ugf_mhz", "pm_deg"]


def run_case(name, folder):
    output = spice.run((CASES / name).read_text(), folder, name=name)
    return runner.parse(output, folder)


# the probe's arithmetic on a one-pole loop with a closed form

def test_tian_probe_matches_hand_figures(tmp_path):
    figures = runner.judge(run_case("tian_gm_loop.sp", tmp_path), LOOP_FIGURES, tmp_path)
    ugf = 1e-3 / (2 * math.pi * 1.1e-12) / 1e6
    pole = 1 / (2 * math.pi * 100e3 * 1.1e-12) / 1e6
    assert figures["dc_gain_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(ugf, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(90 + math.degrees(math.atan(pole / ugf)), abs=0.5)


def test_positive_feedback_is_refused(tmp_path):
    printed = run_case("tian_positive.sp", tmp_path)
    with pytest.raises(runner.BenchError, match="not negative feedback"):
        runner.judge(printed, LOOP_FIGURES, tmp_path)


def test_benches_use_the_probe_arithmetic_of_the_hand_case():
    hand = (CASES / "tian_gm_loop.sp").read_text()
    lines = ["let tv = -{$injected}.va / {$injected}.vb", "let t = (tv * (1 - j) - j) / (1 + j + tv * j)"]
    assert all(line in hand for line in lines)
    for bench in ("dm_loop.sch", "cm_loop.sch", "swing.sch"):
        text = (TB / bench).read_text().replace("\\{", "{").replace("\\}", "}")
        assert all(line in text for line in lines), bench


# judging what a bench printed

@pytest.mark.parametrize("phase", [44.9, -44.9])
def test_dc_phase_inside_the_limit_passes(phase):
    printed = {"dc_phase_deg": phase, "dc_gain_db": 60.0, "ugf_mhz": 100.0, "pm_deg": 60.0}
    assert runner.judge(printed, LOOP_FIGURES, "case")["pm_deg"] == 60.0


@pytest.mark.parametrize("phase", [45.1, -45.1, 179.0, -179.0])
def test_dc_phase_past_the_limit_fails(phase):
    printed = {"high_dc_phase_deg": phase, "dc_gain_db": 60.0, "ugf_mhz": 100.0, "pm_deg": 60.0}
    with pytest.raises(runner.BenchError, match="not negative feedback"):
        runner.judge(printed, LOOP_FIGURES, "case")


def test_swing_short_of_its_target_fails():
    assert runner.judge({"reached_mv": 195.0, "cm_error_mv": 1.0}, ["cm_error_mv"], "case")
    with pytest.raises(runner.BenchError, match="reached_mv"):
        runner.judge({"reached_mv": 194.9, "cm_error_mv": 1.0}, ["cm_error_mv"], "case")


SWING = {"reached_mv": 199.0, "high_reached_mv": 199.0, "low_reached_mv": 199.0, "high_drive_v": 0.2,
         "low_drive_v": -0.2, "cm_error_mv": 1.0}


def test_swing_drive_of_the_datasheet_passes():
    assert runner.judge(SWING, ["cm_error_mv"], "case", conditions={"drive_level": 0.2})["cm_error_mv"] == 1.0


@pytest.mark.parametrize("name, value, says", [
    ("high_drive_v", 0.02, "high_drive_v = 0.0200 V, not the datasheet's 0.2 V"),
    ("low_drive_v", -0.1985, "low_drive_v = -0.1985 V, not the datasheet's -0.2 V"),
    ("high_drive_v", -0.2, "not the datasheet's 0.2 V"),
    ("high_reached_mv", 194.9, "high_reached_mv = 194.9, short of 195"),
    ("low_reached_mv", 20.0, "low_reached_mv = 20.0, short of 195"),
])
def test_swing_end_off_its_drive_fails(name, value, says):
    with pytest.raises(runner.StimulusError, match=says):
        runner.judge(dict(SWING, **{name: value}), ["cm_error_mv"], "case", conditions={"drive_level": 0.2})


def test_swing_that_does_not_print_its_drive_fails():
    printed = {name: value for name, value in SWING.items() if name != "low_drive_v"}
    with pytest.raises(runner.BenchError, match="printed no low_drive_v"):
        runner.judge(printed, ["cm_error_mv"], "case", conditions={"drive_level": 0.2})


@pytest.mark.parametrize("drift, passes", [(2.0, True), (2.01, False)])
def test_figures_that_had_not_settled_are_refused(drift, passes):
    printed = {"drift_pct": drift, "line_kohm": 9.0}
    if passes:
        assert runner.judge(printed, ["line_kohm"], "case") == {"line_kohm": 9.0}
    else:
        with pytest.raises(runner.StimulusError, match="had not settled"):
            runner.judge(printed, ["line_kohm"], "case")


def test_figure_absent_with_a_reason_is_passed_over_and_others_still_fail():
    printed = {"settle_high_ns": 12.0}
    assert runner.judge(printed, ["settle_low_ns", "settle_high_ns"], "case",
                        absent={"settle_low_ns": "outside the band"}) == {"settle_high_ns": 12.0}
    with pytest.raises(runner.BenchError, match="printed no settle_high_ns"):
        runner.judge({}, ["settle_low_ns", "settle_high_ns"], "case", absent={"settle_low_ns": "outside"})


# bias_start's enable read back from its waveform

START = {"first": 0, "power_down": 400, "second": 500, "window": 400}


def write_start(folder, second=500e-9, stop=900e-9):
    times = np.linspace(0, stop, int(round(stop / 0.2e-9)) + 1)
    enable = np.zeros_like(times)
    for edge, sign in ((0.0, 1), (400e-9, -1), (second, 1)):
        enable += sign * 1.2 * np.clip((times - edge) / 0.1e-9, 0, 1)
    # every line an exponential of 20 ns from each rising edge
    line = np.zeros_like(times)
    for edge in (0.0, second):
        on = (times >= edge) & ((times <= 400.1e-9) if edge == 0 else True)
        line[on] = 1 - np.exp(-(times[on] - edge) / 20e-9)
    columns = [enable, np.full_like(times, 1.2)] + [line * scale for scale in (3e-6, 3e-6, 0.6, 0.5, 0.9)]
    data = []
    for values in columns:
        data += [times, values]
    np.savetxt(Path(folder) / "lines.data", np.column_stack(data))


def test_startup_of_exponential_lines_is_tau_log_100(tmp_path):
    write_start(tmp_path)
    found, absent = runner.startup(tmp_path, START)
    assert found["startup_ns"] == pytest.approx(20 * math.log(100), rel=0.01)
    assert not absent


@pytest.mark.parametrize("second, passes", [(500.4e-9, True), (500.6e-9, False), (550e-9, False)])
def test_startup_edge_off_its_datasheet_time(tmp_path, second, passes):
    write_start(tmp_path, second=second)
    if passes:
        runner.startup(tmp_path, START)
    else:
        with pytest.raises(measure.StimulusError, match="more than 0.5 ns from the datasheet's 500 ns"):
            runner.startup(tmp_path, START)


def test_startup_run_that_stops_early_or_lacks_a_time_fails(tmp_path):
    write_start(tmp_path, stop=890e-9)
    with pytest.raises(measure.StimulusError, match="stops at 890.00 ns"):
        runner.startup(tmp_path, START)
    with pytest.raises(measure.MeasureError, match="no window"):
        runner.startup(tmp_path, {key: value for key, value in START.items() if key != "window"})


def signoff_environment(monkeypatch, tmp_path):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.setenv(key, str(tmp_path / key.lower()))


def test_wrong_stimulus_under_signoff_prints_no_figure_and_exits_0(monkeypatch, tmp_path, capsys):
    """signoff takes a command that exits non-zero for a crash, so a run whose stimulus is off must
    leave its rows without a value instead; on its own the runner exits 1."""
    def off(*args):
        raise runner.StimulusError("en_bias goes up at 550.050 ns")

    monkeypatch.setattr(runner, "run", off)
    signoff_environment(monkeypatch, tmp_path)
    assert runner.main(["bias_start", "--datasheet", str(runner.ROOT / "cace" / "bias.yaml")]) == 0
    printed = capsys.readouterr()
    assert printed.out == "" and "550.050 ns; no figure is printed" in printed.err
    assert runner.main(["bias_start", "--corner", "tt", "--folder", str(tmp_path / "own"),
                        "--datasheet", str(runner.ROOT / "cace" / "bias.yaml")]) == 1


def test_broken_run_under_signoff_still_exits_1(monkeypatch, tmp_path):
    def broken(*args):
        raise runner.BenchError("ngspice exited 1")

    monkeypatch.setattr(runner, "run", broken)
    signoff_environment(monkeypatch, tmp_path)
    assert runner.main(["dm_loop"]) == 1


def test_missing_and_unreadable_figures_fail():
    with pytest.raises(runner.BenchError, match="printed no pm_deg"):
        runner.judge({"dc_gain_db": 60.0, "ugf_mhz": 100.0}, LOOP_FIGURES, "case")
    with pytest.raises(runner.BenchError, match="nan"):
        runner.judge({"dc_gain_db": math.nan, "ugf_mhz": 100.0, "pm_deg": 60.0}, LOOP_FIGURES, "case")


@pytest.mark.parametrize("line", ["pm_deg = 5x.2", "pm_deg = ", "ugf_mhz = ####"])
def test_garbled_output_fails(line):
    with pytest.raises(runner.BenchError, match="cannot read"):
        runner.parse("dc_gain_db = 65.4\n" + line + "\n", "case")


def test_parse_reads_ngspice_lines():
    printed = runner.parse("Note: Simulation executed\npm_deg = 5.2e+01\nugf   =  3.0e+07\n", "case")
    assert printed == {"pm_deg": 52.0, "ugf": 3.0e7}


# datasheet and netlists

def test_datasheet_names_the_benches_of_the_ota():
    benches = runner.load_datasheet()
    assert set(benches) == {"dm_loop", "cm_loop", "swing", "vref_sweep", "wake", "wake_reversed", "supply"}
    assert {entry["cell"] for entry in benches.values()} == {"ota"}
    for entry in benches.values():
        assert (TB / entry["template"]).is_file()
    assert benches["swing"]["figures"] == ["cm_error_mv", "cm_pm_deg", "cm_ugf_mhz"]


def test_missing_and_garbled_datasheets_fail(tmp_path):
    with pytest.raises(runner.BenchError, match="no datasheet"):
        runner.load_datasheet(tmp_path / "none.yaml")
    with pytest.raises(runner.BenchError, match="not YAML"):
        runner.load_datasheet(CASES / "garbled.yaml")
    with pytest.raises(runner.BenchError, match="names no variables"):
        runner.load_datasheet(CASES / "no_variables.yaml")


def test_missing_bench_schematic_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(runner.own_header("tt", runner.bench_entry("dm_loop")["conditions"]))
    with pytest.raises(runner.BenchError, match="no bench schematic"):
        runner.run("lost", tmp_path / "run", header, runner.CELLS,
                   datasheet=CASES / "missing_bench.yaml")


def test_strip_subckts_keeps_the_rest():
    text = "x1 a b ota\n.subckt ota a b\nr1 a b 1k\n.ends\n.subckt harness a\n.ends\n.end\n"
    assert runner.strip_subckts(text, {"OTA"}) == "x1 a b ota\n.subckt harness a\n.ends\n"
    with pytest.raises(runner.BenchError, match="inside subcircuit"):
        runner.strip_subckts(".subckt ota a b\nr1 a b 1k\n", {"ota"})


# runs of the real benches at tt

def test_renamed_output_node_fails(tmp_path):
    cells = runner.CELLS.read_text()
    top = re.search(r"^\.subckt ota .*$", cells, re.MULTILINE).group(0)
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(cells.replace(top, top.replace(" outp ", " out_p ")))
    assert runner.main(["cm_loop", "--corner", "tt", "--netlist", str(renamed),
                        "--folder", str(tmp_path / "run")]) == 1


def test_missing_cells_netlist_fails(tmp_path):
    assert runner.main(["dm_loop", "--corner", "tt", "--netlist", str(tmp_path / "none.spice"),
                        "--folder", str(tmp_path / "run")]) == 1


def test_outside_signoff_without_a_corner_fails(monkeypatch):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    assert runner.main(["dm_loop"]) == 1


def closed_loop(template, control, folder):
    """A bench of the datasheet with its control section replaced, run at tt on the plain cells."""
    folder = Path(folder)
    bench = runner.netlist_bench(template, folder)
    bench = runner.strip_subckts(bench, runner.defined(runner.CELLS.read_text()))
    bench = re.sub(r"\.control.*?\.endc", control, bench, flags=re.DOTALL)
    header = folder / "header.spice"
    header.write_text(runner.own_header("tt", runner.bench_entry("dm_loop")["conditions"]))
    spice.run(runner.deck("closed", bench, header.resolve(), runner.CELLS.resolve()), folder)
    return read_complex(folder / "closed.data")


def read_complex(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def corner_3db(frequency, response):
    """First frequency where the response falls 3 dB below its value at the lowest frequency."""
    magnitude = np.abs(response) / abs(response[0])
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    assert below.size, "the response never falls by 3 dB"
    index = below[0]
    x = np.log(frequency[index - 1:index + 1])
    y = magnitude[index - 1:index + 1]
    return math.exp(np.interp(1 / math.sqrt(2), y[::-1], x[::-1]))


CLOSED_CM = """.control
op
alter v.x2.vref acmag=1
ac dec 40 1e3 1e10
let closed = ((v(outp) + v(outn)) / 2) / v(vref)
wrdata closed.data closed
.endc"""

CLOSED_DM = """.control
op
alter vdrive acmag=1
ac dec 40 1e3 1e10
let closed = (v(outp) - v(outn)) / v(drive)
wrdata closed.data closed
.endc"""


def test_dm_probe_predicts_the_closed_loop(tmp_path):
    """The differential loop gain from the probe, closed as T/(1+T) here, has the bandwidth of the loop
    run closed from the balun's drive input with the probe at rest. A loop gain off by a factor of 2
    would move the corner by about 1.7 times."""
    opened = tmp_path / "opened"
    assert runner.main(["dm_loop", "--corner", "tt", "--folder", str(opened)]) == 0
    frequency, loop = read_complex(opened / "loop_gain.data")
    predicted = corner_3db(frequency, loop / (1 + loop))
    frequency, closed = closed_loop("dm_loop.sch", CLOSED_DM, tmp_path / "closed")
    assert predicted == pytest.approx(corner_3db(frequency, closed), rel=0.1)


@pytest.mark.parametrize("frequency", [1e6, 1e7])
def test_cm_probe_predicts_the_closed_loop_error(tmp_path, frequency):
    """The CM loop gain from the probe gives the closed loop's error 1/(1+T), which the loop run closed
    from vref on the plain cell, without the gate transform, shows as 1 - vocm/vref. Below the
    unity-gain frequency vref and the sensing gates enter the networks alike, so the two agree within
    2 % at tt; a loop gain off by a factor of 2 moves the error by nearly 2 times. Near and above the
    unity-gain frequency vref also reaches the networks' outputs through the reference devices'
    gate-drain capacitance, so the comparison stops below it."""
    opened = tmp_path / "opened"
    assert runner.main(["cm_loop", "--corner", "tt", "--folder", str(opened)]) == 0
    frequencies, loop = read_complex(opened / "loop_gain.data")
    predicted = np.interp(np.log(frequency), np.log(frequencies), np.abs(1 / (1 + loop)))
    frequencies, closed = closed_loop("vref_sweep.sch", CLOSED_CM, tmp_path / "closed")
    measured = np.interp(np.log(frequency), np.log(frequencies), np.abs(1 - closed))
    assert predicted == pytest.approx(measured, rel=0.05)


def test_cm_probe_agrees_with_the_study_break(tmp_path):
    """The CM loop through the gate transform and the Tian probe, against the study's own break.

    The study opens the loop in a netlist typed from the device list, with an inductor holding
    each sensing gate at its output at DC and a capacitor driving it at AC.
    """
    from bostart.sizing import ota

    assert runner.main(["cm_loop", "--corner", "tt", "--folder", str(tmp_path / "probe")]) == 0
    printed = runner.parse((tmp_path / "probe" / "ngspice.out").read_text(), "probe")
    study = ota.cm_loop(["tt"], tmp_path / "study")[0]
    assert printed["gain_db"] == pytest.approx(20 * math.log10(study["dc_gain"]), abs=0.5)
    assert printed["ugf_mhz"] == pytest.approx(study["ugf"] / 1e6, rel=0.05)
    assert printed["pm_deg"] == pytest.approx(study["phase_margin"], abs=3)


# ngspice output that voids a run

RECOVERED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.x2.xmdnc.nsg13_lv_nmos#GP
Note: Dynamic gmin stepping completed
cm_error_mv = 2.6e+01
"""


SOURCE_STEPPED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check node n.x2.xmdnc.nsg13_lv_nmos#GP
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_singular_matrix_inside_a_completed_rescue_is_no_failure():
    assert spice.failures(RECOVERED) == []
    assert spice.failures(SOURCE_STEPPED) == []


def test_singular_matrix_just_before_a_completed_rescue_is_no_failure():
    before = "Warning: singular matrix:  check node x1.xrref_1\n" + RECOVERED
    assert spice.failures(before) == []
    assert spice.failures("Warning: singular matrix:  check node x1.xrref_1\ncm_error_mv = 1\n")


def test_singular_matrix_outside_or_after_failed_stepping_fails():
    assert spice.failures("Warning: singular matrix:  check node a\n")
    unfinished = RECOVERED.replace("Note: Dynamic gmin stepping completed\n", "")
    assert spice.failures(unfinished)
    restarted = RECOVERED.replace("Note: Dynamic gmin stepping completed\n", "Note: Starting dynamic gmin stepping\n"
                                  "Note: Dynamic gmin stepping completed\n")
    assert spice.failures(restarted)
    assert spice.failures(SOURCE_STEPPED.replace("Note: Transient op finished successfully\n", ""))


# the swing bench reports the worse of its two ends

def worse_of(formula, high, low, folder):
    deck = "\n".join(["worse end", "r1 a 0 1", "v1 a 0 1", ".control", "op",
                      f"let high = {high}", f"let low = {low}", f"let worse = {formula}", "print worse",
                      ".endc", ".end", ""])
    return runner.parse(spice.run(deck, folder), folder)["worse"]


@pytest.mark.parametrize("figure", ["cm_pm_deg", "cm_ugf_mhz"])
def test_swing_takes_the_lower_end_in_either_order(tmp_path, figure):
    text = (TB / "swing.sch").read_text().replace("\\{$high\\}.", "")
    formula = re.search(rf"^let {figure} = (.*)$", text, re.MULTILINE).group(1)
    name = figure.removeprefix("cm_")
    formula = formula.replace(f"high_{name}", "high").replace(f"low_{name}", "low")
    assert worse_of(formula, 40, 52, tmp_path / "a") == pytest.approx(40)
    assert worse_of(formula, 52, 40, tmp_path / "b") == pytest.approx(40)


def test_conditions_missing_from_the_header_come_from_the_datasheet():
    conditions = {"vdd": 1.2, "cload": "0.5p", "vicm": 0.6, "vref": 0.6}
    header = "* tt\n.param vdd=1.2\n.PARAM vref = 0.35\n"
    assert runner.missing_conditions(header, conditions) == ".param cload=0.5p\n.param vicm=0.6\n"
    with pytest.raises(runner.BenchError, match="no value for cload"):
        runner.missing_conditions(header, dict(conditions, cload=None))
