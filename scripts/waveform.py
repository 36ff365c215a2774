"""Crossings, delays and worst cases on sampled waveforms."""

import numpy as np


class MeasureError(Exception):
    pass


def crossings(time, value, level, edge="either", start=None, stop=None):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform needs matching time and value arrays")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        span = value[index + 1] - value[index]
        fraction = (level - value[index]) / span
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if start is not None and moment < start:
            continue
        if stop is not None and moment > stop:
            continue
        found.append(moment)
    return found


def first_crossing(time, value, level, edge, start=None, stop=None):
    """The first crossing in the window; a window without one is an error."""
    found = crossings(time, value, level, edge, start, stop)
    if not found:
        raise MeasureError(f"no {edge} crossing of {level:g} between {start} and {stop}")
    return found[0]


def value_at(time, value, moment):
    time = np.asarray(time, dtype=float)
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"time {moment:g} outside the waveform")
    return float(np.interp(moment, time, value))


def extreme(time, value, start, stop, kind="max"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    return float(value[inside].max() if kind == "max" else value[inside].min())


def worst(results, kind="max"):
    """(name, value) of the worst entry of a {name: value} map; ties go to the first name in sorted order."""
    if not results:
        raise MeasureError("nothing to pick a worst from")
    pick = max if kind == "max" else min
    best = pick(results.values())
    return min(name for name, value in results.items() if value == best), best
