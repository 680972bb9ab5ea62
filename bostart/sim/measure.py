"""Settling figures of transient waveforms, as the runner computes them from a bench's data file."""

import numpy as np


class MeasureError(ValueError):
    pass


class StimulusError(MeasureError):
    """The run's stimulus, read back from its data, is not the one the datasheet gives."""


def read_columns(path, names):
    """A wrdata file of vectors names: one time column, then one value column per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    # wrdata repeats the scale before every vector
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns, {2 * len(names)} expected for {len(names)} vectors")
    times = data[:, 0]
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return times, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def settle_time(times, values, edge, end, band, hold, floor=0.0):
    """Time from edge to the last instant in [edge, end] at which values lie outside band of their final value.

    The final value is the mean over the last hold seconds of the window. A waveform that is still
    outside the band over that stretch, or whose final value is below floor (it never started), has
    not settled inside the window, and the whole window (end - edge) is returned: a figure that
    fails any bound shorter than the window, never a pass.
    """
    if not times[0] <= edge < end <= times[-1]:
        raise MeasureError(f"window {edge:g} to {end:g} s is outside the run ({times[0]:g} to {times[-1]:g} s)")
    if not 0 < band < 1 or hold <= 0 or hold >= end - edge:
        raise MeasureError(f"band {band:g} and hold {hold:g} s do not fit a window of {end - edge:g} s")
    inside_window = (times >= edge) & (times <= end)
    window_times, window_values = times[inside_window], values[inside_window]
    tail = window_times >= end - hold
    if tail.sum() < 2:
        raise MeasureError(f"fewer than two points in the last {hold:g} s before {end:g} s")
    final = float(np.mean(window_values[tail]))
    if abs(final) <= floor or final == 0:
        return float(end - edge)
    outside = np.abs(window_values - final) > band * abs(final)
    if np.any(outside[tail]):
        return float(end - edge)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # the crossing back into the band, by linear interpolation to the band edge
    t0, t1 = window_times[last], window_times[last + 1]
    v0, v1 = window_values[last], window_values[last + 1]
    limit = final + np.sign(v0 - final) * band * abs(final)
    crossing = t0 + (t1 - t0) * (limit - v0) / (v1 - v0) if v1 != v0 else t1
    return float(crossing - edge)


def worst_settle(times, columns, edge, end, band, hold, floors=None):
    """(name, time) of the column that settles last; floors gives each column's least final value."""
    if not columns:
        raise MeasureError("no waveform to settle")
    floors = floors or {}
    found = {name: settle_time(times, values, edge, end, band, hold, floors.get(name, 0.0))
             for name, values in columns.items()}
    name = max(found, key=found.get)
    return name, found[name]


# stimulus read back from a waveform

def value_at(times, values, when):
    """The waveform at one instant, interpolated between samples."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when * 1e9:.3f} ns is outside the run ({times[0] * 1e9:g} to {times[-1] * 1e9:g} ns)")
    return float(np.interp(when, times, values))


def crossings(times, values, level):
    """(time, +1 rising or -1 falling) of every crossing of level, which may be a waveform too."""
    offset = np.asarray(values - level, dtype=float)
    above = offset > 0
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = times[index], times[index + 1]
        d0, d1 = offset[index], offset[index + 1]
        found.append((float(t0 + (t1 - t0) * d0 / (d0 - d1)), 1 if d1 > d0 else -1))
    return found


def check_edges(times, values, level, expected, tolerance, name):
    """The crossings of level, each within tolerance of its expected (time, direction); returns the times."""
    found = crossings(times, values, level)
    shown = ", ".join(f"{'up' if sense > 0 else 'down'} at {time * 1e9:.2f} ns" for time, sense in found) or "none"
    if [sense for _, sense in found] != [sense for _, sense in expected]:
        raise StimulusError(f"{name} has the edges {shown}, not the datasheet's "
                           + ", ".join(f"{'up' if sense > 0 else 'down'} at {time * 1e9:g} ns"
                                       for time, sense in expected))
    for (time, sense), (wanted, _) in zip(found, expected):
        if abs(time - wanted) > tolerance:
            raise StimulusError(f"{name} goes {'up' if sense > 0 else 'down'} at {time * 1e9:.3f} ns, "
                               f"more than {tolerance * 1e9:g} ns from the datasheet's {wanted * 1e9:g} ns")
    return [time for time, _ in found]


# settling into a fixed band

def window(times, values, start, end):
    """Samples inside [start, end], with both ends interpolated in."""
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"window {start * 1e9:g} to {end * 1e9:g} ns is outside the run "
                           f"({times[0] * 1e9:g} to {times[-1] * 1e9:g} ns)")
    inside = (times > start) & (times < end)
    return (np.concatenate([[start], times[inside], [end]]),
            np.concatenate([[np.interp(start, times, values)], values[inside], [np.interp(end, times, values)]]))


def last_outside(times, values, start, end, band):
    """Time from start to the last instant in [start, end] at which |values| exceeds band.

    None when |values| is still past band at end: the waveform has not settled in the window.
    """
    if band <= 0:
        raise MeasureError(f"band {band:g} is not positive")
    times, values = window(times, values, start, end)
    outside = np.abs(values) > band
    if outside[-1]:
        return None
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    t0, t1 = times[last], times[last + 1]
    v0, v1 = abs(values[last]), abs(values[last + 1])
    return float(t0 + (t1 - t0) * (v0 - band) / (v0 - v1) - start)


def first_inside(times, values, start, end, band):
    """Time from start to the first instant in [start, end] at which |values| falls to band; None if never."""
    return first_at(times, values, start, end, band, inside=True)


def first_outside(times, values, start, end, band):
    """Time from start to the first instant in [start, end] at which |values| reaches band; None if never."""
    return first_at(times, values, start, end, band, inside=False)


def first_at(times, values, start, end, band, inside):
    times, values = window(times, values, start, end)
    magnitude = np.abs(values)
    hits = np.nonzero(magnitude <= band if inside else magnitude >= band)[0]
    if not hits.size:
        return None
    first = hits[0]
    if first == 0:
        return 0.0
    t0, t1 = times[first - 1], times[first]
    v0, v1 = magnitude[first - 1], magnitude[first]
    return float(t0 + (t1 - t0) * (band - v0) / (v1 - v0) - start)
