"""Waveform measurements of the rail."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, signal, level, rising=True):
    """Interpolated times at which signal crosses level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def interval_mean(time, signal, start, stop):
    """Time-weighted mean of a piecewise-linear signal over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"interval {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def interval_span(time, signal, start, stop):
    """Peak-to-peak value of a signal over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    values = np.concatenate((signal[inside], np.interp([start, stop], time, signal)))
    return float(values.max() - values.min())


def bursts(rising_edges, period):
    """Group rising edges into bursts split by gaps longer than 1.5 clock periods."""
    groups = []
    for edge in rising_edges:
        if groups and edge - groups[-1][-1] < 1.5 * period:
            groups[-1].append(edge)
        else:
            groups.append([edge])
    return groups


def cycle_starts(rising_edges, period):
    """Start times of the cycles over which the output is averaged.

    While the pump has not skipped yet every clock pulse is a cycle, and after the first skip a
    cycle runs from one burst start to the next (a whole skip cycle)."""
    groups = bursts(rising_edges, period)
    if not groups:
        raise MeasureError("the pump never switched")
    return list(groups[0]) + [group[0] for group in groups[1:]]


def window_cycles(starts, begin, end):
    """The whole cycles that lie inside [begin, end], as (first start, last start)."""
    inside = [start for start in starts if begin <= start <= end]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two cycle starts between {begin:g} and {end:g} s")
    return inside[0], inside[-1]


def burst_packets(rising_edges, falling_edges, period, begin, end):
    """Most packets (bottom-plate edges of one branch) in a burst that lies inside the window.

    Where the pump never skips inside the window, the packets inside it are counted instead."""
    inside = (rising_edges >= begin) & (rising_edges < end)
    if np.all(np.diff(rising_edges[inside]) < 1.5 * period):
        falls = np.count_nonzero((falling_edges >= begin) & (falling_edges < end))
        return int(np.count_nonzero(inside)) + int(falls)
    most = 0
    for group in bursts(rising_edges, period):
        if group[0] < begin or group[-1] + period > end:
            continue
        falls = np.count_nonzero((falling_edges > group[0]) & (falling_edges < group[-1] + 1.5 * period))
        most = max(most, len(group) + int(falls))
    if most == 0:
        raise MeasureError("no whole burst inside the window")
    return most


def skew(first_rising, second_falling, begin, end):
    """Largest time between an edge of one bottom plate and the nearest opposite edge of the other."""
    edges = first_rising[(first_rising >= begin) & (first_rising <= end)]
    if len(edges) == 0 or len(second_falling) == 0:
        raise MeasureError("no edges to compare for skew")
    nearest = np.abs(edges[:, None] - second_falling[None, :]).min(axis=1)
    return float(nearest.max())


def settle_time(time, signal, starts, release, low, high):
    """Time from release until every later cycle mean lies within [low, high]."""
    starts = [start for start in starts if start >= release]
    means = [interval_mean(time, signal, a, b) for a, b in zip(starts[:-1], starts[1:])]
    if not means or not low <= means[-1] <= high:
        raise MeasureError("the cycle mean never settled inside the window")
    entry = len(means) - 1
    while entry > 0 and low <= means[entry - 1] <= high:
        entry -= 1
    return starts[entry] - release
