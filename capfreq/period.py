"""Period of the oscillator output from a sampled waveform."""

import numpy as np


class WaveformError(ValueError):
    """The waveform holds too few clean edges to give the figure asked for."""


def load(path, columns=1):
    """Read an ngspice wrdata file written with wr_singlescale: time, then `columns` signals."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != columns + 1:
        raise WaveformError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, {columns + 1} expected")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return [time] + [data[:, k] for k in range(1, columns + 1)]


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(time, value, level):
    """Rising-edge to rising-edge periods."""
    edges = crossings(time, value, level, rising=True)
    result = np.diff(edges)
    if result.size == 0:
        raise WaveformError(f"{edges.size} rising edges through {level} V: no full period")
    return result


def phases(time, value, level):
    """High and low durations of the last full period (rise to fall, fall to rise)."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    if rises.size < 2 or falls.size < 1:
        raise WaveformError(f"{rises.size} rising and {falls.size} falling edges: no full period")
    last, previous = rises[-1], rises[-2]
    inside = falls[(falls > previous) & (falls < last)]
    if inside.size != 1:
        raise WaveformError(f"{inside.size} falling edges inside the last period")
    return inside[0] - previous, last - inside[0]


SETTLED_SPREAD = 0.01


def settled_period(time, value, level, count=2):
    """Mean of the last `count` full periods, which must agree within SETTLED_SPREAD.

    A runt pulse or an oscillator still settling shows as periods that disagree, and
    fails here rather than giving a mean that is no period at all.
    """
    result = periods(time, value, level)
    if result.size < count:
        raise WaveformError(f"{result.size} full periods, {count} needed")
    last = result[-count:]
    if last.max() - last.min() > SETTLED_SPREAD * last.mean():
        raise WaveformError(f"the last {count} periods disagree: {', '.join(f'{p:.4g}' for p in last)} s")
    return float(np.mean(last))


def average_over_periods(time, value, signal, level, count=2):
    """Mean of `signal` over the last `count` whole periods of `value`."""
    edges = crossings(time, value, level, rising=True)
    if edges.size < count + 1:
        raise WaveformError(f"{edges.size} rising edges, {count + 1} needed")
    start, stop = edges[-count - 1], edges[-1]
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
