"""The wake bench's readings, on waveforms written here whose figures have closed forms, and on a stand-in cell."""

import math
from pathlib import Path

import numpy as np
import pytest

from bostart.sim import measure, runner, wake

CASES = Path(__file__).parent / "cases" / "bench"
STANDIN = CASES / "standin_onepole.spice"
NS = 1e-9
VDD = 1.2
VREF = 0.6
CLOAD = 0.5e-12
CONDITIONS = {"en_bias_first": 0, "en_first": 200, "power_down": 320, "en_bias_second": 420, "en_second": 620,
              "window": 60, "first_preset": 0}
TIMES = np.round(np.arange(0, 681.001, 0.05), 3) * NS


def ramp(edges, times=TIMES):
    """An enable of 0.1 ns edges: (time, rising) pairs from 0 V."""
    values = np.zeros_like(times)
    for start, rising in edges:
        step = np.clip((times - start) / (0.1 * NS), 0, 1)
        values = values + (step if rising else -step) * VDD
    return values


def outputs(order=("low", "high"), tau=(2 * NS, 3 * NS), first=200 * NS, second=620 * NS, final=0.0,
            offset=(0.0, 0.0)):
    """Both outputs: held at the preset until each edge's 50 % point, then an exponential from it to vref plus final."""
    values = np.full_like(TIMES, VREF + final)
    first, second = first + 0.05 * NS, second + 0.05 * NS
    for (edge, held_until), preset, constant, shift in zip(((first, 320 * NS), (second, None)), order, tau, offset):
        level = (0.0 if preset == "low" else VDD) + shift
        start = 0.0 if edge == first else 320.1 * NS
        held = (TIMES >= start) & (TIMES <= edge)
        values[held] = level
        after = (TIMES > edge) & (TIMES < held_until if held_until else True)
        values[after] = VREF + final + (level - VREF - final) * np.exp(-(TIMES[after] - edge) / constant)
    return values


def columns(**changes):
    found = {
        "en": ramp([(200 * NS, True), (320 * NS, False), (620 * NS, True)]),
        "en_bias": ramp([(0.0, True), (320 * NS, False), (420 * NS, True)]),
        "vdd": np.full_like(TIMES, VDD),
        "vref": np.full_like(TIMES, VREF),
        "outp": outputs(),
        "outn": outputs(),
        "nbias": np.full_like(TIMES, 0.4),
        "pbias": np.full_like(TIMES, 0.7),
        "ncas": np.full_like(TIMES, 0.6),
        "pcas": np.full_like(TIMES, 0.5),
        "pref": np.full_like(TIMES, 0.9),
        "boosta": np.full_like(TIMES, 0.5),
        "boostb": np.full_like(TIMES, 0.5),
    }
    found.update(changes)
    return found


def write(folder, values, times=TIMES):
    path = Path(folder) / "wake.data"
    data = []
    for name in wake.COLUMNS:
        data += [times, values[name]]
    np.savetxt(path, np.column_stack(data))
    return path


def read(tmp_path, conditions=CONDITIONS, times=TIMES, **changes):
    return wake.read(write(tmp_path, columns(**changes), times), conditions, CLOAD)


def bump(base, edge, height, width=2 * NS):
    """base plus a triangle of height that starts 0.5 ns after edge."""
    values = np.full_like(TIMES, base)
    start = edge + 0.5 * NS
    rising = (TIMES >= start) & (TIMES < start + width / 2)
    falling = (TIMES >= start + width / 2) & (TIMES < start + width)
    values[rising] += height * (TIMES[rising] - start) / (width / 2)
    values[falling] += height * (start + width - TIMES[falling]) / (width / 2)
    return values


# settling into the band around vref

def test_exponential_wakes_settle_at_tau_log_600(tmp_path):
    found, absent = read(tmp_path)
    assert found["settle_low_ns"] == pytest.approx(2 * math.log(600), rel=0.005)
    assert found["settle_high_ns"] == pytest.approx(3 * math.log(600), rel=0.005)
    assert found["tau_low_ns"] == pytest.approx(2, rel=0.01)
    assert found["tau_high_ns"] == pytest.approx(3, rel=0.01)
    assert found["dead_low_ns"] == pytest.approx(2 * math.log(1 / 0.9), rel=0.05)
    assert not absent


def test_slewing_current_of_an_exponential_is_c_dv_over_tau_log_4(tmp_path):
    found, _ = read(tmp_path)
    assert found["slew_up_ua"] == pytest.approx(1e6 * CLOAD * 0.6 * 0.6 / (2 * NS * math.log(4)), rel=0.01)
    assert found["slew_down_ua"] == pytest.approx(1e6 * CLOAD * 0.6 * 0.6 / (3 * NS * math.log(4)), rel=0.01)


def test_error_20ns_and_end_are_signed_and_read_at_their_instants(tmp_path):
    found, _ = read(tmp_path)
    assert found["error_20ns_low_mv"] == pytest.approx(-600 * math.exp(-10), rel=0.02)
    assert found["error_20ns_high_mv"] == pytest.approx(600 * math.exp(-20 / 3), rel=0.02)
    assert abs(found["error_end_low_mv"]) < 1e-6


def test_final_error_of_1_5_mv_gives_no_settle_figure(tmp_path):
    values = outputs(final=1.5e-3)
    found, absent = read(tmp_path, outp=values, outn=values)
    assert "settle_low_ns" not in found and "settle_high_ns" not in found
    assert "1.50 mV" in absent["settle_low_ns"]
    assert found["error_end_low_mv"] == pytest.approx(1.5, rel=0.01)


def test_final_error_just_inside_the_band_settles(tmp_path):
    values = outputs(final=0.9e-3)
    found, absent = read(tmp_path, outp=values, outn=values)
    # the band is around vref, so from below the error crosses -1 mV and from above it must reach +1 mV
    assert found["settle_low_ns"] == pytest.approx(2 * math.log(600.9 / 1.9), rel=0.01)
    assert found["settle_high_ns"] == pytest.approx(3 * math.log(599.1 / 0.1), rel=0.01)
    assert "settle_low_ns" not in absent


def test_late_excursion_out_of_the_band_counts(tmp_path):
    values = outputs()
    late = (TIMES > 240 * NS) & (TIMES < 245 * NS)
    values[late] += 2e-3
    found, _ = read(tmp_path, outp=values, outn=values)
    assert found["settle_low_ns"] == pytest.approx(45, abs=0.1)


def test_reversed_presets_name_the_figures_by_rail(tmp_path):
    values = outputs(order=("high", "low"), tau=(3 * NS, 2 * NS))
    found, _ = read(tmp_path, dict(CONDITIONS, first_preset=1), outp=values, outn=values)
    assert found["settle_high_ns"] == pytest.approx(3 * math.log(600), rel=0.005)
    assert found["settle_low_ns"] == pytest.approx(2 * math.log(600), rel=0.005)


# the stimulus read back from the waveform

@pytest.mark.parametrize("shift, passes", [(0.4, True), (0.6, False), (-0.6, False)])
def test_en_edge_off_its_datasheet_time(tmp_path, shift, passes):
    enable = ramp([((200 + shift) * NS, True), (320 * NS, False), (620 * NS, True)])
    held = outputs(first=(200 + shift) * NS)
    if passes:
        read(tmp_path, en=enable, outp=held, outn=held)
    else:
        with pytest.raises(measure.StimulusError, match="more than 0.5 ns from the datasheet's 200 ns"):
            read(tmp_path, en=enable, outp=held, outn=held)


def test_en_bias_edge_off_its_datasheet_time_fails(tmp_path):
    enable = ramp([(0.0, True), (320 * NS, False), (420.6 * NS, True)])
    with pytest.raises(measure.StimulusError, match="en_bias goes up at 420.6"):
        read(tmp_path, en_bias=enable)


def test_missing_edge_fails(tmp_path):
    enable = ramp([(200 * NS, True)])
    with pytest.raises(measure.StimulusError, match="en has the edges up at 200.05 ns, not"):
        read(tmp_path, en=enable)


@pytest.mark.parametrize("output", ["outp", "outn"])
@pytest.mark.parametrize("wake_index, shift, passes", [(0, 9e-3, True), (0, 11e-3, False), (1, -11e-3, False),
                                                       (1, -9e-3, True)])
def test_preset_off_by_more_than_10_mv_fails(tmp_path, output, wake_index, shift, passes):
    offsets = [0.0, 0.0]
    offsets[wake_index] = shift
    changes = {output: outputs(offset=tuple(offsets))}
    if passes:
        read(tmp_path, **changes)
    else:
        with pytest.raises(measure.StimulusError, match=f"{output} is at .* more than 10 mV"):
            read(tmp_path, **changes)


def test_transient_that_stops_early_fails(tmp_path):
    short = TIMES <= 679 * NS
    values = {name: wave[short] for name, wave in columns().items()}
    with pytest.raises(measure.StimulusError, match="stops at 679.00 ns"):
        wake.read(write(tmp_path, values, TIMES[short]), CONDITIONS, CLOAD)


def test_missing_and_garbled_data_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        wake.read(tmp_path / "wake.data", CONDITIONS, CLOAD)
    (tmp_path / "wake.data").write_text("0 1 0 2\n1e-9 x 1e-9 2\n")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        wake.read(tmp_path / "wake.data", CONDITIONS, CLOAD)
    (tmp_path / "wake.data").write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(measure.MeasureError, match="4 columns"):
        wake.read(tmp_path / "wake.data", CONDITIONS, CLOAD)


@pytest.mark.parametrize("conditions, says", [
    ({key: value for key, value in CONDITIONS.items() if key != "en_second"}, "no en_second"),
    (dict(CONDITIONS, window="sixty"), "not a number"),
    (dict(CONDITIONS, first_preset=2), "first_preset is 2"),
], ids=["missing", "garbled", "preset"])
def test_bad_conditions_fail(tmp_path, conditions, says):
    with pytest.raises(measure.MeasureError, match=says):
        read(tmp_path, conditions)


# the lines in the 5 ns after each en edge

@pytest.mark.parametrize("line, base, drive", [("nbias", 0.4, 0.4), ("pbias", 0.7, VDD - 0.7)])
@pytest.mark.parametrize("percent", [0.99, 1.01])
def test_line_move_in_percent_of_its_gate_drive(tmp_path, line, base, drive, percent):
    found, _ = read(tmp_path, **{line: bump(base, 200 * NS, percent / 100 * drive)})
    assert found[f"move_{line}_pct"] == pytest.approx(percent, rel=1e-3)
    assert found["line_move_pct"] == pytest.approx(percent, rel=1e-3)
    assert (found["line_move_pct"] > 1) == (percent > 1)


def test_move_after_the_5_ns_span_is_left_out(tmp_path):
    found, _ = read(tmp_path, nbias=bump(0.4, 206 * NS, 0.1))
    assert found["line_move_pct"] == 0


@pytest.mark.parametrize("order", [("nbias", "pcas"), ("pcas", "nbias")])
def test_worse_of_two_lines_in_either_order(tmp_path, order):
    bases = {"nbias": 0.4, "pcas": 0.5}
    drives = {"nbias": 0.4, "pcas": VDD - 0.5}
    changes = {line: bump(bases[line], 200 * NS, share * drives[line])
               for line, share in zip(order, (0.005, 0.008))}
    found, _ = read(tmp_path, **changes)
    assert found["line_move_pct"] == pytest.approx(0.8, rel=1e-3)
    assert found["line_move_low_pct"] == pytest.approx(0.8, rel=1e-3)
    assert found[f"move_{order[0]}_pct"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("order", [(200, 620), (620, 200)])
def test_worse_of_two_wakes_in_either_order(tmp_path, order):
    line = np.full_like(TIMES, 0.4)
    for edge, share in zip(order, (0.005, 0.008)):
        line = line + bump(0.0, edge * NS, share * 0.4)
    found, _ = read(tmp_path, nbias=line)
    assert found["move_nbias_pct"] == pytest.approx(0.8, rel=1e-3)
    low, high = (0.5, 0.8) if order[0] == 200 else (0.8, 0.5)
    assert found["line_move_low_pct"] == pytest.approx(low, rel=1e-3)
    assert found["line_move_high_pct"] == pytest.approx(high, rel=1e-3)


def test_dead_line_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="nbias has no gate drive"):
        read(tmp_path, nbias=np.zeros_like(TIMES))


@pytest.mark.parametrize("second", [0.41, 0.39])
def test_line_restore_compares_the_line_before_both_edges(tmp_path, second):
    line = np.where(TIMES < 420 * NS, 0.4, second)
    found, _ = read(tmp_path, nbias=line)
    assert found["line_restore_pct"] == pytest.approx(2.5, rel=1e-3)


# the boost nodes after the outputs leave the rail

def boost_excursion(edge, height, back):
    """0.5 V with a step of height from the edge until back ns after it."""
    values = np.full_like(TIMES, 0.5)
    values[(TIMES > edge * NS) & (TIMES < (edge + back) * NS)] += height
    return values


def moved_50mv(tau):
    return tau * math.log(600 / 550)


def test_boost_recovery_from_the_50_mv_instant(tmp_path):
    found, _ = read(tmp_path, boosta=boost_excursion(200, 0.2, 6))
    assert found["boost_recovery_low_ns"] == pytest.approx(6 - moved_50mv(2), abs=0.06)
    assert found["boost_recovery_ns"] == pytest.approx(6 - moved_50mv(2), abs=0.06)
    assert found["boost_recovery_high_ns"] == 0


@pytest.mark.parametrize("order", [("boosta", "boostb"), ("boostb", "boosta")])
def test_later_boost_node_in_either_order(tmp_path, order):
    changes = {node: boost_excursion(620, -0.1, back) for node, back in zip(order, (4, 7))}
    found, _ = read(tmp_path, **changes)
    assert found["boost_recovery_high_ns"] == pytest.approx(7 - moved_50mv(3), abs=0.06)


def test_boost_node_still_off_at_the_end_gives_no_figure(tmp_path):
    found, absent = read(tmp_path, boostb=boost_excursion(200, 0.011, 100))
    assert "boost_recovery_ns" not in found and "boost_recovery_low_ns" in absent
    assert found["boost_end_low_mv"] == pytest.approx(11, rel=1e-3)


def test_boost_node_just_inside_10_mv_has_recovered(tmp_path):
    found, _ = read(tmp_path, boostb=boost_excursion(200, 0.009, 100))
    assert found["boost_recovery_ns"] == 0


# the wake bench on a one-pole stand-in cell

def standin(tmp_path, offset=None):
    text = STANDIN.read_text()
    if offset is not None:
        text = text.replace("gm_down=0.16666667m offset=0\nRnb1", f"gm_down=0.16666667m offset={offset}\nRnb1")
        assert f"offset={offset}" in text
    path = tmp_path / "standin.spice"
    path.write_text(text)
    return path


def run_standin(tmp_path, bench="wake", offset=None):
    folder = tmp_path / "run"
    folder.mkdir(parents=True, exist_ok=True)
    entry = runner.bench_entry(bench)
    header = folder / "header.spice"
    header.write_text(runner.own_header("tt", entry["conditions"]))
    return runner.run(bench, folder, header, standin(tmp_path, offset))


def test_wake_bench_on_the_stand_in_settles_at_tau_log_600(tmp_path):
    """The stand-in's CM error decays with 2 ns rising and 3 ns falling (0.5 pF on 0.25 and 1/6 mS),
    so a factor of 2 in tau, or the two wakes swapped, misses the 2 % here."""
    found, absent = run_standin(tmp_path)
    assert found["settle_low_ns"] == pytest.approx(2 * math.log(600), rel=0.02)
    assert found["settle_high_ns"] == pytest.approx(3 * math.log(600), rel=0.02)
    assert found["tau_low_ns"] == pytest.approx(2, rel=0.02)
    assert found["slew_down_ua"] == pytest.approx(1e6 * CLOAD * 0.36 / (3 * NS * math.log(4)), rel=0.02)
    assert found["line_move_pct"] == 0
    assert not absent


def test_reversed_bench_on_the_stand_in_starts_from_vdd(tmp_path):
    found, _ = run_standin(tmp_path, "wake_reversed")
    assert found["settle_high_ns"] == pytest.approx(3 * math.log(600), rel=0.02)
    assert found["settle_low_ns"] == pytest.approx(2 * math.log(600), rel=0.02)


def test_stand_in_settling_to_1_5_mv_gives_no_figure(tmp_path):
    found, absent = run_standin(tmp_path, offset="1.5m")
    assert "settle_low_ns" not in found and "settle_high_ns" not in found
    assert found["error_end_low_mv"] == pytest.approx(1.5, rel=0.02)
    assert set(absent) >= {"settle_low_ns", "settle_high_ns"}

