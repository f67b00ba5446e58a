"""Waveform measures shared by the benches."""

import numpy as np
from scipy.optimize import brentq, least_squares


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


def period_means(time, reference, signal, start, stop):
    """Mean of the signal over each whole period of the reference, the periods of envelope()."""
    time, reference, signal = (np.asarray(values, float) for values in (time, reference, signal))
    inside = (time >= start) & (time <= stop)
    edges = crossings(time[inside], reference[inside])
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings between {start:g} and {stop:g} s")
    means = []
    for first, second in zip(edges[:-1], edges[1:]):
        period = (time >= first) & (time < second)
        means.append(float(np.mean(signal[period])))
    return np.array(means)


def hold_drift(time, reference, signal, stop, span=10e-9):
    """(change of the signal over the last span, the value it heads for) from whole-period means.

    The means over the three last spans give the end value by Aitken's extrapolation of a
    first-order approach; where they do not bend as one, the last change is taken again.
    """
    time, reference, signal = (np.asarray(values, float) for values in (time, reference, signal))
    inside = (time >= stop - 3 * span) & (time <= stop)
    edges = crossings(time[inside], reference[inside])
    if len(edges) < 7:
        raise MeasureError(f"only {len(edges)} rising crossings in the last {3 * span:g} s before {stop:g} s")
    middles, means = [], []
    for first, second in zip(edges[:-1], edges[1:]):
        period = (time >= first) & (time < second)
        middles.append(0.5 * (first + second))
        means.append(float(np.mean(signal[period])))
    middles, means = np.array(middles), np.array(means)
    spans = [means[(middles >= stop - (k + 1) * span) & (middles < stop - k * span)] for k in (2, 1, 0)]
    if any(len(values) == 0 for values in spans):
        raise MeasureError(f"a {span:g} s span before {stop:g} s holds no whole period")
    first, middle, last = (float(np.mean(values)) for values in spans)
    change, before = last - middle, middle - first
    if before != 0 and 0 < change / before < 1:
        return change, last - change ** 2 / (change - before)
    return change, last + change


def step_tau(time, value):
    """Time constant of a first-order response to a step at time zero, by least squares."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 8:
        raise MeasureError("fewer than 8 samples after the step")
    span = time[-1]
    scaled = time / span

    def error(parameters):
        final, start, tau = parameters
        return final + (start - final) * np.exp(-scaled / tau) - value

    fit = least_squares(error, [value[-1], value[0], 0.2], bounds=([-np.inf, -np.inf, 1e-3], [np.inf, np.inf, 10]))
    final, start, tau = fit.x
    if not fit.success or abs(final - start) < 1e-9:
        raise MeasureError("the step response has no fitted time constant")
    return float(tau * span)


def second_tau(time, value, first_tau):
    """Time constant of a pole behind a known first-order one, from the step response of the two.

    The response is final + (start - final) * (t1 exp(-t/t1) - t2 exp(-t/t2)) / (t1 - t2).
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 8:
        raise MeasureError("fewer than 8 samples after the step")
    span = time[-1]
    scaled, first = time / span, first_tau / span

    def error(parameters):
        final, start, tau = parameters
        if abs(tau - first) < 1e-3 * first:
            tau = first * 1.001
        shape = (first * np.exp(-scaled / first) - tau * np.exp(-scaled / tau)) / (first - tau)
        return final + (start - final) * shape - value

    fit = least_squares(error, [value[-1], value[0], 0.2], bounds=([-np.inf, -np.inf, 1e-3], [np.inf, np.inf, 10]))
    final, start, tau = fit.x
    if not fit.success or abs(final - start) < 1e-9:
        raise MeasureError("the step response has no fitted second time constant")
    return float(tau * span)


def loop_margins(frequency, loop):
    """(crossover in Hz, phase margin in degrees, gain at the lowest frequency) of a return ratio.

    The return ratio is that of a negative-feedback loop, 1 + loop in the denominator, so its
    phase at low frequency is near zero. A phase near 180 degrees there is positive feedback and fails.
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must rise")
    magnitude = np.abs(loop)
    if abs(np.degrees(np.angle(loop[0]))) > 90:
        raise MeasureError(f"the loop's phase at {frequency[0]:.3g} Hz is {np.degrees(np.angle(loop[0])):.0f} "
                           "degrees: positive feedback")
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is under one")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError(f"the loop gain never falls under one below {frequency[-1]:.3g} Hz")
    index = below[0]
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossover = float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))
    phase = np.unwrap(np.angle(loop))
    margin = 180 + np.degrees(np.interp(np.log(crossover), np.log(frequency), phase))
    return crossover, float(margin), float(magnitude[0])


def density_at(frequency, density, offset):
    """A noise density read at the offset, interpolated on log scales."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or not frequency[0] <= offset <= frequency[-1]:
        raise MeasureError(f"{offset:g} Hz lies outside the spectrum")
    if np.any(density <= 0):
        raise MeasureError("a noise density must be positive")
    return float(np.exp(np.interp(np.log(offset), np.log(frequency), np.log(density))))


def linear_equilibrium(gate, vdet, gate_at, vdet_per_gate):
    """Gate at which the loop stands, from one forced run near it.

    The run held the gate and left the hold node at vdet. Around the run the hold node moves with
    the gate at vdet_per_gate, and gate_at is the loop path's transfer from hold node to gate.
    """
    if vdet_per_gate <= 0:
        raise MeasureError("the hold node must rise with the tail gate")

    def error(candidate):
        return gate_at(vdet + vdet_per_gate * (candidate - gate)) - candidate

    low, high = gate - 0.2, gate + 0.2
    if error(low) * error(high) > 0:
        raise MeasureError(f"no loop equilibrium within 0.2 V of the gate {gate:.3f} V")
    return float(brentq(error, low, high, xtol=1e-6))


def pushing_mhz_per_v(low_hz, high_hz, step_volts):
    """Magnitude of the frequency change with supply, in MHz/V."""
    if step_volts <= 0:
        raise MeasureError("the supply step must be positive")
    return abs(high_hz - low_hz) / step_volts / 1e6


def overlaps_mhz(table, low_volts, high_volts):
    """{code: MHz} by which each band reaches into the next, from {(code, vtune): Hz}.

    Frequency falls as the code rises, so code + 1 at its top (low VTUNE) must lie above code at
    its bottom (high VTUNE).
    """
    codes = sorted({code for code, _ in table})
    if len(codes) < 2:
        raise MeasureError("overlap needs at least two codes")
    try:
        return {code: (table[code + 1, low_volts] - table[code, high_volts]) / 1e6 for code in codes[:-1]}
    except KeyError as missing:
        raise MeasureError(f"no frequency at code and VTUNE {missing}") from None


def kvco_steps(volts, frequencies):
    """(middle VTUNE, slope in Hz/V) of each step between neighbouring points, in rising VTUNE."""
    volts, frequencies = np.asarray(volts, float), np.asarray(frequencies, float)
    if len(volts) < 2 or len(volts) != len(frequencies):
        raise MeasureError("Kvco needs two or more points, a frequency each")
    order = np.argsort(volts)
    volts, frequencies = volts[order], frequencies[order]
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("two points at the same VTUNE")
    return 0.5 * (volts[1:] + volts[:-1]), np.diff(frequencies) / np.diff(volts)


def kvco_spread(middles, slopes, low_volts, high_volts):
    """Steepest over shallowest |Kvco| of the steps that lie between the two voltages."""
    middles, slopes = np.asarray(middles, float), np.abs(np.asarray(slopes, float))
    inside = (middles > low_volts) & (middles < high_volts)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two Kvco steps between {low_volts} and {high_volts} V")
    if np.min(slopes[inside]) == 0:
        raise MeasureError("a flat step makes the spread unbounded")
    return float(np.max(slopes[inside]) / np.min(slopes[inside]))


def varactor_pn_dbc(kvco_hz_per_v, density, offset):
    """Phase noise that a gate-node noise density makes through Kvco, Kvco^2 S / (4 fm^2), in dBc/Hz.

    Each side's gate node moves half of the varactor, so the two sides' independent noise gives a
    frequency noise of Kvco^2 S / 2, and L(fm) is half of that over fm^2.
    """
    if offset <= 0 or density <= 0:
        raise MeasureError("the offset and the density must be positive")
    return float(10 * np.log10(kvco_hz_per_v ** 2 * density / (4 * offset ** 2)))
