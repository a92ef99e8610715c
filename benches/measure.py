import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in shape")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("samples hold NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Interpolated times at which values cross level in the given direction."""
    time, values = _checked(time, values)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = values >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = values[index]
    v1 = values[index + 1]
    share = (level - v0) / (v1 - v0)
    return time[index] + share * (time[index + 1] - time[index])


def transition_times(time, values, low, high, edge="rise"):
    """Duration of each whole transition between the levels low and high, in the given direction.

    A rising transition runs from a rising crossing of low to the next rising crossing of high;
    a falling one from a falling crossing of high to the next falling crossing of low. A start
    whose end comes after the next start, or never, is dropped.
    """
    if not low < high:
        raise MeasureError("the low level must lie below the high level")
    if edge == "rise":
        starts = crossings(time, values, low, "rise")
        ends = crossings(time, values, high, "rise")
    elif edge == "fall":
        starts = crossings(time, values, high, "fall")
        ends = crossings(time, values, low, "fall")
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    durations = []
    for index, start in enumerate(starts):
        later = ends[ends > start]
        limit = starts[index + 1] if index + 1 < starts.size else np.inf
        if later.size and later[0] < limit:
            durations.append(later[0] - start)
    if not durations:
        raise MeasureError("no whole transition between the levels")
    return np.array(durations)


def edges_in(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


def mean_frequency(edges):
    """Mean frequency over whole periods between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasureError("edges do not advance")
    return (edges.size - 1) / span


def frequency_between(edges, start, stop):
    """Mean frequency from the first edge at or after start to the first edge at or after stop.

    Both ends are taken the same way, so a phase step that recurs once per interval (an
    injection) is counted exactly once per interval.
    """
    edges = np.asarray(edges, dtype=float)
    if not start < stop:
        raise MeasureError("the window must advance")
    first = np.searchsorted(edges, start)
    last = np.searchsorted(edges, stop)
    if last >= edges.size or last <= first:
        raise MeasureError("no whole period between the window's ends")
    return (last - first) / (edges[last] - edges[first])


def frequency_error_ppm(edges, start, stop, target_hz):
    """Mean frequency error between start and stop, in ppm of target_hz."""
    if target_hz <= 0:
        raise MeasureError("target frequency must be positive")
    return (frequency_between(edges, start, stop) / target_hz - 1.0) * 1e6


def cycle_frequencies(edges, boundaries):
    """Mean frequency over each interval between successive boundaries."""
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2:
        raise MeasureError("fewer than two boundaries")
    return np.array([frequency_between(edges, start, stop)
                     for start, stop in zip(boundaries[:-1], boundaries[1:])])


def mean_power(time, volts, amps, start, stop):
    """Mean of volts times amps over [start, stop]; amps is the current delivered by the supply."""
    time, volts = _checked(time, volts)
    _, amps = _checked(time, amps)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("window lies outside the samples")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    power = np.interp(grid, time, volts) * np.interp(grid, time, amps)
    return np.trapezoid(power, grid) / (stop - start)
