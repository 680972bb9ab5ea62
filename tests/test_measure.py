"""Settling figures of transient waveforms, against exponentials whose settling time has a closed form."""

import math

import numpy as np
import pytest

from bostart.sim import measure

TAU = 10e-9
TIMES = np.linspace(0, 400e-9, 40001)


def rising(start=0.0, final=1.0, tau=TAU):
    return np.where(TIMES < start, 0.0, final * (1 - np.exp(-(TIMES - start) / tau)))


def test_exponential_settles_at_tau_times_log_of_the_band():
    found = measure.settle_time(TIMES, rising(), 0.0, 300e-9, 0.01, 50e-9)
    assert found == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_band_just_past_the_waveform():
    # at 46.05 ns the exponential is 1.000 % away; a band of 1.01 % has been met since 45.6 ns
    wide = measure.settle_time(TIMES, rising(), 0.0, 300e-9, 0.0101, 50e-9)
    assert wide == pytest.approx(TAU * math.log(1 / 0.0101), rel=1e-3)
    assert wide < measure.settle_time(TIMES, rising(), 0.0, 300e-9, 0.01, 50e-9)


def test_edge_is_subtracted():
    found = measure.settle_time(TIMES, rising(start=100e-9), 100e-9, 390e-9, 0.01, 50e-9)
    assert found == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_falling_waveform_settles_too():
    falling = 2.0 - rising()
    found = measure.settle_time(TIMES, falling, 0.0, 300e-9, 0.01, 50e-9)
    assert found == pytest.approx(TAU * math.log(100), rel=1e-3)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_settle_takes_the_slower_line_in_either_order(order):
    waves = {"fast": rising(tau=5e-9), "slow": rising(tau=20e-9)}
    columns = {name: waves[name] for name in order}
    name, found = measure.worst_settle(TIMES, columns, 0.0, 390e-9, 0.01, 50e-9)
    assert name == "slow"
    assert found == pytest.approx(20e-9 * math.log(100), rel=1e-3)


def test_waveform_still_moving_at_the_end_gives_the_whole_window():
    assert measure.settle_time(TIMES, rising(tau=100e-9), 0.0, 300e-9, 0.01, 50e-9) == pytest.approx(300e-9)


def test_waveform_that_never_starts_gives_the_whole_window():
    dead = np.full_like(TIMES, 5e-9)
    assert measure.settle_time(TIMES, dead, 100e-9, 300e-9, 0.01, 50e-9, floor=0.3e-6) == pytest.approx(200e-9)
    assert measure.settle_time(TIMES, np.zeros_like(TIMES), 100e-9, 300e-9, 0.01, 50e-9) == pytest.approx(200e-9)


def test_floor_just_under_the_final_value_lets_it_settle():
    found = measure.settle_time(TIMES, rising(final=1.0), 0.0, 300e-9, 0.01, 50e-9, floor=0.99)
    assert found == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_window_outside_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.settle_time(TIMES, rising(), 0.0, 500e-9, 0.01, 50e-9)


def test_no_waveform_fails():
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.worst_settle(TIMES, {}, 0.0, 300e-9, 0.01, 50e-9)


def test_data_file_is_read_by_vector(tmp_path):
    path = tmp_path / "wake.data"
    rows = np.column_stack([TIMES, rising(), TIMES, 2 * rising()])
    np.savetxt(path, rows)
    times, columns = measure.read_columns(path, ["a", "b"])
    assert np.allclose(columns["b"], 2 * columns["a"])


@pytest.mark.parametrize("text, names, says", [
    ("0 1 0 2\n1e-9 1 1e-9\n", ["a", "b"], "cannot read"),
    ("0 1 0 2\n1e-9 1 1e-9 2\n", ["a", "b", "c"], "4 columns, 6 expected"),
    ("0 1\n0 1\n", ["a"], "time does not rise"),
], ids=["ragged", "wrong_count", "time_stuck"])
def test_garbled_data_file_fails(tmp_path, text, names, says):
    path = tmp_path / "wake.data"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=says):
        measure.read_columns(path, names)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_columns(tmp_path / "none.data", ["a"])


# crossings and a fixed band

def test_crossings_interpolate_both_directions_against_a_waveform_level():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    level = np.full(4, 0.25)
    assert measure.crossings(times, values, level) == [(0.25, 1), (2.75, -1)]


def test_last_outside_is_none_while_still_outside_and_refuses_a_bad_band():
    times = np.linspace(0, 10, 101)
    assert measure.last_outside(times, np.full_like(times, 0.002), 0.0, 10.0, 0.001) is None
    assert measure.last_outside(times, np.full_like(times, 0.0005), 0.0, 10.0, 0.001) == 0.0
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.last_outside(times, times, 0.0, 10.0, 0.0)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.last_outside(times, times, 0.0, 11.0, 0.001)


def test_value_at_outside_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.value_at(np.array([0.0, 1e-9]), np.array([0.0, 1.0]), 2e-9)
