"""Figures of the wake bench, read from its data file after the stimulus has been read back."""

import math
from dataclasses import dataclass

import numpy as np

from bostart.sim import measure

# gate lines of ota_core and the side each one drives
LINES = {"nbias": "n", "pbias": "p", "ncas": "n", "pcas": "p", "pref": "n"}
BOOSTS = ("boosta", "boostb")
COLUMNS = ["en", "en_bias", "vdd", "vref", "outp", "outn", *LINES, *BOOSTS]
PRESETS = ("low", "high")

BAND = 1e-3
EDGE_TOLERANCE = 0.5e-9
PRESET_TOLERANCE = 10e-3
LINE_SPAN = 5e-9
BEFORE = 1e-9
BOOST_MOVED = 50e-3
BOOST_BAND = 10e-3
DEAD_FRACTION = 0.9
SLEW_SPAN = (0.2, 0.8)
LINEAR_SPAN = (100e-3, 10e-3)

# datasheet conditions of the bench, in ns
TIMES = ("en_bias_first", "en_first", "power_down", "en_bias_second", "en_second", "window")


@dataclass(frozen=True)
class Plan:
    en_bias_first: float
    en_first: float
    power_down: float
    en_bias_second: float
    en_second: float
    window: float
    order: tuple

    @classmethod
    def from_conditions(cls, conditions):
        missing = [name for name in (*TIMES, "first_preset") if conditions.get(name) is None]
        if missing:
            raise measure.MeasureError(f"the datasheet gives no {', '.join(missing)} for the wake bench")
        try:
            times = {name: float(conditions[name]) * 1e-9 for name in TIMES}
            first = float(conditions["first_preset"])
        except (TypeError, ValueError) as error:
            raise measure.MeasureError(f"a wake condition is not a number: {error}") from error
        if first not in (0.0, 1.0):
            raise measure.MeasureError(f"first_preset is {first:g}; 0 starts from vss, 1 from vdd")
        return cls(**times, order=PRESETS if first == 0.0 else PRESETS[::-1])

    def en_edges(self):
        return [(self.en_first, 1), (self.power_down, -1), (self.en_second, 1)]

    def en_bias_edges(self):
        return [(self.en_bias_first, 1), (self.power_down, -1), (self.en_bias_second, 1)]


def read(path, conditions, cload):
    """(figures, absent): every figure of both wakes, and the reason for each one that has no value."""
    plan = Plan.from_conditions(conditions)
    times, columns = measure.read_columns(path, COLUMNS)
    half = columns["vdd"] / 2
    en = measure.check_edges(times, columns["en"], half, plan.en_edges(), EDGE_TOLERANCE, "en")
    measure.check_edges(times, columns["en_bias"], half, plan.en_bias_edges(), EDGE_TOLERANCE, "en_bias")
    last = en[2] + plan.window
    if times[-1] < last:
        raise measure.StimulusError(f"the transient stops at {times[-1] * 1e9:.2f} ns, before the second "
                                   f"window ends at {last * 1e9:.2f} ns")

    found, absent, wakes = {}, {}, {}
    for edge, preset in zip((en[0], en[2]), plan.order):
        wakes[preset] = one_wake(times, columns, edge, edge + plan.window, preset, cload, found, absent)

    for line in LINES:
        found[f"move_{line}_pct"] = max(wakes[preset][line] for preset in PRESETS)
    found["line_restore_pct"] = max(restore(times, columns[line], columns["vdd"], en[0], en[2], side, line)
                                    for line, side in LINES.items())
    found["line_move_pct"] = max(found[f"line_move_{preset}_pct"] for preset in PRESETS)
    recoveries = [found.get(f"boost_recovery_{preset}_ns") for preset in PRESETS]
    if None in recoveries:
        absent["boost_recovery_ns"] = "a boost node has not recovered in one of the wakes"
    else:
        found["boost_recovery_ns"] = max(recoveries)
    return found, absent


def one_wake(times, columns, edge, end, preset, cload, found, absent):
    """The figures of one wake into found (absent gets the reasons); returns each line's move in percent."""
    vdd = measure.value_at(times, columns["vdd"], edge)
    level = 0.0 if preset == "low" else vdd
    for output in ("outp", "outn"):
        held = measure.value_at(times, columns[output], edge)
        if abs(held - level) > PRESET_TOLERANCE:
            raise measure.StimulusError(
                f"{output} is at {held * 1e3:.1f} mV at the en edge ({edge * 1e9:.2f} ns), more than "
                f"{PRESET_TOLERANCE * 1e3:g} mV from its {preset} preset of {level * 1e3:.1f} mV")
    error = (columns["outp"] + columns["outn"]) / 2 - columns["vref"]
    ns, mv = 1e9, 1e3

    # settling into the band around vref
    settle = measure.last_outside(times, error, edge, end, BAND)
    found[f"error_20ns_{preset}_mv"] = mv * measure.value_at(times, error, edge + 20e-9)
    found[f"error_end_{preset}_mv"] = mv * measure.value_at(times, error, end)
    if settle is None:
        absent[f"settle_{preset}_ns"] = (f"the CM error is {found[f'error_end_{preset}_mv']:.2f} mV at the end of "
                                         f"the {(end - edge) * ns:g} ns window, outside the {BAND * mv:g} mV band")
    else:
        found[f"settle_{preset}_ns"] = ns * settle

    # dead time, slewing and the linear phase
    start = abs(measure.value_at(times, error, edge))
    dead = measure.first_inside(times, error, edge, end, DEAD_FRACTION * start)
    put(found, absent, f"dead_{preset}_ns", None if dead is None else ns * dead,
        f"the CM error never falls below {DEAD_FRACTION:g} of its value at the edge")
    direction = "up" if preset == "low" else "down"
    slewing = slew(times, columns, edge, end, level, cload)
    put(found, absent, f"slew_{direction}_ua", None if slewing is None else 1e6 * slewing,
        "an output never covers the slewing span towards vref")
    far, near = (measure.last_outside(times, error, edge, end, band) for band in LINEAR_SPAN)
    tau = None if far is None or near is None or near <= far else (near - far) / math.log(LINEAR_SPAN[0] / LINEAR_SPAN[1])
    put(found, absent, f"tau_{preset}_ns", None if tau is None else ns * tau,
        f"the CM error does not stay inside {LINEAR_SPAN[1] * mv:g} mV by the end of the window")

    # the lines in the 5 ns after the edge
    moves = {line: line_move(times, columns[line], columns["vdd"], edge, side, line) for line, side in LINES.items()}
    found[f"line_move_{preset}_pct"] = max(moves.values())

    # the boost nodes after the outputs leave the rail
    moved = measure.first_outside(times, error - measure.value_at(times, error, edge), edge, end, BOOST_MOVED)
    recoveries, offsets = [], []
    for node in BOOSTS:
        before = measure.value_at(times, columns[node], edge - BEFORE)
        offsets.append(abs(measure.value_at(times, columns[node], end) - before))
        if moved is not None:
            recoveries.append(measure.last_outside(times, columns[node] - before, edge + moved, end, BOOST_BAND))
    found[f"boost_end_{preset}_mv"] = mv * max(offsets)
    if moved is None:
        absent[f"boost_recovery_{preset}_ns"] = f"the output CM never moves {BOOST_MOVED * mv:g} mV from its preset"
    elif None in recoveries:
        absent[f"boost_recovery_{preset}_ns"] = (f"a boost node ends {found[f'boost_end_{preset}_mv']:.1f} mV from "
                                                 f"its value before the edge, outside {BOOST_BAND * mv:g} mV")
    else:
        found[f"boost_recovery_{preset}_ns"] = ns * max(recoveries)
    return moves


def put(found, absent, name, value, reason):
    if value is None:
        absent[name] = reason
    else:
        found[name] = value


def slew(times, columns, edge, end, level, cload):
    """The lesser output's current into cload over the middle of its travel from the preset to vref."""
    target = measure.value_at(times, columns["vref"], edge)
    travel = abs(target - level)
    currents = []
    for output in ("outp", "outn"):
        offset = columns[output] - target
        early, late = (measure.first_inside(times, offset, edge, end, (1 - part) * travel) for part in SLEW_SPAN)
        if early is None or late is None or late <= early:
            return None
        currents.append(cload * (SLEW_SPAN[1] - SLEW_SPAN[0]) * travel / (late - early))
    return min(currents)


def restore(times, values, vdd, first, second, side, name):
    """How far a line sits before the second en edge from where it sat before the first, in percent of its drive."""
    before = measure.value_at(times, values, first - BEFORE)
    drive = gate_drive(times, vdd, first, side, before, name)
    return float(100 * abs(measure.value_at(times, values, second - BEFORE) - before) / drive)


def gate_drive(times, vdd, edge, side, before, name):
    drive = before if side == "n" else measure.value_at(times, vdd, edge - BEFORE) - before
    if drive <= 0:
        raise measure.MeasureError(f"{name} has no gate drive before the en edge at {edge * 1e9:.2f} ns "
                                   f"({before * 1e3:.1f} mV)")
    return drive


def line_move(times, values, vdd, edge, side, name):
    """Largest move in the span after the edge, in percent of the line's gate drive 1 ns before it."""
    before = measure.value_at(times, values, edge - BEFORE)
    drive = gate_drive(times, vdd, edge, side, before, name)
    _, span = measure.window(times, values, edge, edge + LINE_SPAN)
    return float(100 * np.max(np.abs(span - before)) / drive)
