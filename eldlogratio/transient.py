"""Readings and settling on transient records."""

import numpy as np


def high_intervals(time, logic, threshold):
    """(start, end) of every interval where logic is above threshold."""
    time = np.asarray(time, dtype=float)
    high = np.asarray(logic, dtype=float) > threshold
    edges = np.diff(high.astype(int))
    starts = list(time[1:][edges == 1])
    ends = list(time[1:][edges == -1])
    if high[0]:
        starts.insert(0, time[0])
    if high[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def reading(time, signal, start, end, share=0.2):
    """Mean of signal over the last share of [start, end]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not end > start:
        raise ValueError("empty interval")
    # the sample at end already belongs to the next state
    window = (time >= end - share * (end - start)) & (time < end)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"fewer than two samples from {end - share * (end - start):.4g} to {end:.4g} s")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def settling_time(time, signal, start, final, band, hold_share=0.1):
    """Time after start until signal stays within band of final.

    The signal must then stay inside for at least hold_share of the record
    after start, so that a passing crossing does not count as settled.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise ValueError("no samples after start")
    outside = np.nonzero(np.abs(signal[after] - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    span = time[after][-1] - start
    if last + 1 >= np.count_nonzero(after) or time[after][-1] - time[after][last + 1] < hold_share * span:
        raise ValueError("signal never settles within the band")
    return float(time[after][last + 1] - start)
