"""Waveform measures shared by the benches."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, signal, level=0.0, rising=True):
    """Times at which the signal passes the level, linearly interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float) - level
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    share = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def window(time, signal, start, stop):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 8:
        raise MeasureError(f"fewer than 8 samples between {start:g} and {stop:g} s")
    return time[inside], signal[inside]


def frequency(time, signal, start, stop):
    """Mean frequency over whole periods between rising crossings of zero, in Hz."""
    edges = crossings(*window(time, signal, start, stop))
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def amplitude(time, signal, start, stop):
    """Peak amplitude: half the mean of each whole period's peak-to-peak swing."""
    time, signal = window(time, signal, start, stop)
    edges = crossings(time, signal)
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings between {start:g} and {stop:g} s")
    swings = []
    for first, second in zip(edges[:-1], edges[1:]):
        period = signal[(time >= first) & (time < second)]
        if len(period) < 4:
            raise MeasureError("fewer than 4 samples in a period; shorten the time step")
        swings.append(period.max() - period.min())
    return 0.5 * float(np.mean(swings))


def envelope(time, signal, start, stop):
    """(period midpoints, peak amplitude of each period)."""
    time, signal = window(time, signal, start, stop)
    edges = crossings(time, signal)
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings between {start:g} and {stop:g} s")
    middles, peaks = [], []
    for first, second in zip(edges[:-1], edges[1:]):
        period = signal[(time >= first) & (time < second)]
        middles.append(0.5 * (first + second))
        peaks.append(0.5 * (period.max() - period.min()))
    return np.array(middles), np.array(peaks)


def first_time_above(time, value, level):
    """First time the value reaches the level, interpolated; None where it never does."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = np.nonzero(value >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(time[0])
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def drift_pct(start_amplitude, end_amplitude, still_commanded):
    """Change over the run plus the change that the end state still commands, in % of the start."""
    if start_amplitude <= 0:
        raise MeasureError("the starting amplitude must be positive")
    return 100.0 * abs(end_amplitude + still_commanded - start_amplitude) / start_amplitude


def still_commanded(hold_error, loop_gain, detector_gain):
    """Amplitude change that a hold-node error still commands once the loop has closed on it.

    The error is the hold-node voltage less the one that would keep the filter node still. Taken
    through the loop's small-signal gain, so it holds where the loop is saturated too.
    """
    if loop_gain <= 0 or detector_gain <= 0:
        raise MeasureError("loop and detector gains must be positive")
    return -hold_error / detector_gain * loop_gain / (1 + loop_gain)


def farthest(values, target):
    """(key, value) of the entry furthest from the target; the first one wins a tie."""
    if not values:
        raise MeasureError("nothing to pick from")
    return max(values.items(), key=lambda item: abs(item[1] - target))


def largest(values):
    if not values:
        raise MeasureError("nothing to pick from")
    return max(values.items(), key=lambda item: item[1])


def smallest(values):
    if not values:
        raise MeasureError("nothing to pick from")
    return min(values.items(), key=lambda item: item[1])


def three_sigma(values):
    """(mean - 3 sigma, mean + 3 sigma), with the sample's sigma (n - 1)."""
    values = np.asarray(values, float)
    if len(values) < 2:
        raise MeasureError("a spread needs at least two values")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean - 3 * sigma, mean + 3 * sigma
