"""Figures of a rail over a run of symbols: per-symbol averages and the ripple within a symbol."""

import numpy as np


class RailError(Exception):
    """A record that can't be cut into the symbols asked for."""


def windows(time, values, start, period, count):
    """Each symbol's stretch of the record, its end points interpolated."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if count < 1 or period <= 0:
        raise RailError("no symbols to cut")
    if start < time[0] or start + count * period > time[-1]:
        raise RailError(f"the record ({time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns) does not hold {count} symbols from {start * 1e9:.2f} ns")
    for index in range(count):
        low, high = start + index * period, start + (index + 1) * period
        inner = (time > low) & (time < high)
        at = np.concatenate(([low], time[inner], [high]))
        yield at, np.interp(at, time, values)


def symbol_means(time, values, start, period, count):
    """Time average of the record over each symbol."""
    return np.array([np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / period for t, v in windows(time, values, start, period, count)])


def ripple(time, values, start, period, count):
    """Median over the symbols of the peak-to-peak within a symbol."""
    return float(np.median([np.ptp(v) for _, v in windows(time, values, start, period, count)]))
