# =============================================================================
# edges.py                  logic edges of sampled waveforms
# =============================================================================

import numpy as np


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    return time, value


def logic_state(time, value, low, high):
    """Logic level of every sample with hysteresis between low and high.

    A sample inside the band keeps the state before it. Samples ahead of the
    first one outside the band read -1 (unknown).
    """
    time, value = _check(time, value)
    if not low < high:
        raise ValueError("the low threshold must lie below the high one")

    decided = np.full(value.shape, -1, dtype=int)
    decided[value >= high] = 1
    decided[value <= low] = 0

    # carry the last decided sample forward
    index = np.where(decided >= 0, np.arange(value.size), -1)
    index = np.maximum.accumulate(index)
    state = np.where(index >= 0, decided[np.maximum(index, 0)], -1)
    return state


def edges(time, value, low, high):
    """Rising and falling edge times of a waveform, with hysteresis.

    A rising edge is timed where the waveform crosses the high threshold, a
    falling edge where it crosses the low one, both by linear interpolation.
    Leaving the band for the first time sets the state and is no edge.
    """
    time, value = _check(time, value)
    state = logic_state(time, value, low, high)

    change = np.flatnonzero((state[1:] != state[:-1]) & (state[:-1] >= 0)) + 1
    rising = change[state[change] == 1]
    falling = change[state[change] == 0]
    return _cross(time, value, rising, high), _cross(time, value, falling, low)


def _cross(time, value, index, level):
    # the threshold lies between sample index - 1 and index
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    span = v1 - v0
    fraction = np.where(span != 0, (level - v0) / np.where(span != 0, span, 1), 1.0)
    return t0 + np.clip(fraction, 0.0, 1.0) * (t1 - t0)


def edges_per_cycle(edge_times, start, stop, period):
    """Number of edges in each whole carrier cycle from start to stop.

    The cycle boundaries are placed half a period away from the median edge
    phase, so jitter of a regular clock never moves an edge into the next
    cycle.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    if not period > 0:
        raise ValueError("the carrier period must be positive")
    if not stop > start:
        raise ValueError("the window must end after it starts")

    inside = edge_times[(edge_times >= start) & (edge_times < stop)]
    offset = 0.0
    if inside.size:
        phase = np.median(np.mod(inside - start, period))
        offset = np.mod(phase + 0.5 * period, period)

    cycles = int(np.floor((stop - start - offset) / period))
    if cycles < 1:
        return np.zeros(0, dtype=int)
    bounds = start + offset + period * np.arange(cycles + 1)
    counts, _ = np.histogram(inside, bins=bounds)
    return counts
