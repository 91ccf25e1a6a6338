"""Measurements on waveforms, and the picks between them."""
import numpy as np


class MeasureError(Exception):
    pass


def crossing(time, values, level, rising, after=0.0, where="signal"):
    """First time after `after` at which the values cross `level` in the given direction."""
    time = np.asarray(time)
    values = np.asarray(values)
    above = values >= level if rising else values <= level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if above[index] and not above[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = values[index - 1], values[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    edge = "rise" if rising else "fall"
    raise MeasureError(f"{where} does not {edge} through {level:.4g} V after {after * 1e9:.4g} ns")


def share(low, high, fraction):
    return low + fraction * (high - low)


def delay(time, source, source_levels, source_rising, output, output_levels, output_rising, after=0.0,
          threshold=0.5, where="arc"):
    start = crossing(time, source, share(*source_levels, threshold), source_rising, after, f"{where} input")
    end = crossing(time, output, share(*output_levels, threshold), output_rising, after, f"{where} output")
    return end - start


def transition(time, values, levels, rising, after=0.0, lower=0.2, upper=0.8, where="output"):
    first, second = (lower, upper) if rising else (upper, lower)
    start = crossing(time, values, share(*levels, first), rising, after, where)
    end = crossing(time, values, share(*levels, second), rising, start, where)
    return end - start


def integral(time, values, start, end):
    """Trapezoidal integral between two times, with the ends interpolated."""
    time = np.asarray(time)
    values = np.asarray(values)
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"window {start * 1e9:.4g} to {end * 1e9:.4g} ns is outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def value_at(time, values, when):
    time = np.asarray(time)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when * 1e9:.4g} ns is outside the run")
    return float(np.interp(when, time, values))


def excursion(time, values, start):
    """The furthest the values move from their level at `start`, from then on."""
    time = np.asarray(time)
    values = np.asarray(values)
    reference = value_at(time, values, start)
    return float(np.max(np.abs(values[time >= start] - reference), initial=0.0))


def holds(value, complement, levels, high):
    """True when an output pair stores `high`: the true rail at or beyond its level and the complement too."""
    highest_zero, lowest_one = levels
    if high:
        return value >= lowest_one and complement <= highest_zero
    return value <= highest_zero and complement >= lowest_one


def boundary(offsets, passes, where="constraint"):
    """The least offset from which every larger one passes, and the greatest failing one below it."""
    pairs = sorted(zip(offsets, passes))
    if not pairs:
        raise MeasureError(f"{where}: no offsets were run")
    if not pairs[-1][1]:
        raise MeasureError(f"{where}: fails even at {pairs[-1][0] * 1e12:.4g} ps, the end of the range")
    if all(passed for _, passed in pairs):
        raise MeasureError(f"{where}: passes already at {pairs[0][0] * 1e12:.4g} ps, the start of the range")
    index = len(pairs) - 1
    while pairs[index - 1][1]:
        index -= 1
    return pairs[index - 1][0], pairs[index][0]


def slowest(values, where="arc"):
    """The greatest of values measured in several side states, with its state."""
    if not values:
        raise MeasureError(f"{where}: no side state was measured")
    state = max(values, key=lambda key: values[key])
    return state, values[state]


def least(values, where="figure"):
    if not values:
        raise MeasureError(f"{where}: nothing was measured")
    state = min(values, key=lambda key: values[key])
    return state, values[state]
