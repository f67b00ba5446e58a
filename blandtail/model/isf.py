"""Impulse sensitivity of the oscillator's phase, from charge injected at its nodes in one transient."""

from dataclasses import dataclass

import numpy as np

from ..measure import MeasureError, crossings


def phase_steps(edges, times, end, delay, period, guard=50e-12, before=1.0e-9, neighbours=3):
    """Phase change in radians across each disturbance at the given times, from the zero crossings.

    Edges are every crossing of the differential tank voltage, rising and falling, in order, so
    their spacing is half a period. The crossings between one disturbance's settled reading, delay
    after it, and the next disturbance (or end after the last one) form a plateau; the first
    plateau is the before-width ahead of the first disturbance. Each disturbance's plateaus and
    those of its neighbours on both sides are fitted by one half-period and an offset a plateau,
    so the half-period comes from some 40 ns of crossings and the offset of each plateau from its
    own. A phase that advances brings the crossings early, so a step is minus the offset change in
    periods, times 2 pi.
    """
    edges, times = np.asarray(edges, float), np.asarray(times, float)
    if len(times) < 1 or np.any(np.diff(times) <= 0) or end <= times[-1]:
        raise MeasureError("disturbance times must rise and end after the last")
    index = np.arange(len(edges))
    starts = np.concatenate([[times[0] - before], times + delay])
    stops = np.concatenate([times - guard, [end - guard]])
    plateaus = []
    for start, stop in zip(starts, stops):
        inside = (edges >= start) & (edges <= stop)
        if inside.sum() < 3:
            raise MeasureError(f"fewer than 3 crossings between {start:g} and {stop:g} s")
        plateaus.append(inside)
    steps = []
    for number in range(len(times)):
        chosen = range(max(0, number - neighbours), min(len(plateaus), number + neighbours + 2))
        rows = np.concatenate([np.nonzero(plateaus[j])[0] for j in chosen])
        design = np.zeros((len(rows), 1 + len(chosen)))
        design[:, 0] = index[rows]
        position = 0
        for column, j in enumerate(chosen, start=1):
            count = plateaus[j].sum()
            design[position:position + count, column] = 1.0
            position += count
        solved, *_ = np.linalg.lstsq(design, edges[rows], rcond=None)
        half = solved[0]
        if not 0.4 * period < half < 0.6 * period:
            raise MeasureError(f"fitted half period {half:g} s against a period of {period:g} s")
        offsets = dict(zip(chosen, solved[1:]))
        steps.append(float(-2 * np.pi * (offsets[number + 1] - offsets[number]) / (2 * half)))
    return steps


def oscillation_phase(time, tank, at):
    """Phase of the oscillation at a time, zero at the rising crossing of the tank voltage before it."""
    rising = crossings(time, tank)
    earlier = rising[rising < at]
    if len(earlier) < 2:
        raise MeasureError(f"no whole period before {at:g} s")
    period = earlier[-1] - earlier[-2]
    return float(2 * np.pi * ((at - earlier[-1]) / period % 1.0))


@dataclass
class Series:
    """h(theta) = mean + sum of cosine[n] cos(n theta) + sine[n] sin(n theta), n from 1."""
    mean: float
    cosine: np.ndarray
    sine: np.ndarray

    def __call__(self, phase):
        phase = np.asarray(phase, float)
        value = np.full_like(phase, self.mean)
        for order, (a, b) in enumerate(zip(self.cosine, self.sine), start=1):
            value = value + a * np.cos(order * phase) + b * np.sin(order * phase)
        return value

    def harmonic(self, order):
        """Peak amplitude of a harmonic, or the mean for order 0."""
        if order == 0:
            return abs(self.mean)
        return float(np.hypot(self.cosine[order - 1], self.sine[order - 1]))

    def shifted(self, phase):
        """The same function taken at theta + phase."""
        orders = np.arange(1, len(self.cosine) + 1)
        cosine = self.cosine * np.cos(orders * phase) + self.sine * np.sin(orders * phase)
        sine = self.sine * np.cos(orders * phase) - self.cosine * np.sin(orders * phase)
        return Series(self.mean, cosine, sine)

    def __sub__(self, other):
        return Series(self.mean - other.mean, self.cosine - other.cosine, self.sine - other.sine)


def fourier(phases, values, harmonics):
    """Least-squares Fourier series through samples at any phases.

    Every harmonic needs two samples and the mean one more, and the phases must spread over the
    period, since samples bunched in one half leave the odd harmonics undetermined.
    """
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if len(phases) != len(values) or len(phases) < 2 * harmonics + 2:
        raise MeasureError(f"{len(phases)} samples for {harmonics} harmonics")
    reduced = np.sort(phases % (2 * np.pi))
    gaps = np.diff(np.concatenate([reduced, [reduced[0] + 2 * np.pi]]))
    if gaps.max() > np.pi / 2:
        raise MeasureError(f"the phases leave a gap of {np.degrees(gaps.max()):.0f} degrees")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    solved, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return Series(float(solved[0]), solved[1::2].copy(), solved[2::2].copy())


def sideband_density(series, low_density, harmonic_densities):
    """Density of the phase's rate of change, rad^2/s^2/Hz, for a stationary noise current.

    A noise current i at a node moves the phase at h(theta) i. Its density at the offset takes
    the mean of h with the noise at the offset, and each harmonic n with the noise near n f0 on
    both sides of it, each side with half the harmonic's power.
    """
    total = series.harmonic(0) ** 2 * low_density
    for order, density in enumerate(harmonic_densities, start=1):
        total += 0.5 * series.harmonic(order) ** 2 * density
    return float(total)


def cyclostationary_density(sensitivity, thermal, flicker):
    """Rate density for a noise whose size follows the cycle, from values at the same phases.

    The white part adds its power at every phase, the mean of h^2 S. The flicker part is one
    slow noise whose amplitude follows the cycle, so its root density is averaged with h first.
    """
    sensitivity, thermal, flicker = (np.asarray(values, float) for values in (sensitivity, thermal, flicker))
    if np.any(thermal < 0) or np.any(flicker < 0):
        raise MeasureError("a noise density must not be negative")
    return float(np.mean(sensitivity ** 2 * thermal) + np.mean(sensitivity * np.sqrt(flicker)) ** 2)


def ssb_dbc(rate_density, offset):
    """L(fm) in dBc/Hz from the density of the phase's rate of change, S_phi / 2 with S_phi = S / (2 pi fm)^2."""
    if rate_density <= 0 or offset <= 0:
        raise MeasureError("the density and the offset must be positive")
    return float(10 * np.log10(rate_density / (2 * np.pi * offset) ** 2 / 2))


def frequency_noise_dbc(sensitivity, voltage_density, offset):
    """L(fm) of a slow voltage noise that moves the frequency at sensitivity Hz/V: K^2 S_v / (2 fm^2)."""
    if voltage_density <= 0 or offset <= 0:
        raise MeasureError("the density and the offset must be positive")
    return float(10 * np.log10(sensitivity ** 2 * voltage_density / (2 * offset ** 2)))


def power_sum_dbc(terms):
    """Sum of independent terms given in dBc/Hz."""
    if not terms:
        raise MeasureError("no terms to add")
    return float(10 * np.log10(np.sum(10 ** (np.asarray(list(terms), float) / 10))))


def integrated_rms(frequency, density):
    """Root of a one-sided density integrated over its frequency span, power taken linear between points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must rise")
    if np.any(density < 0):
        raise MeasureError("a noise density must not be negative")
    return float(np.sqrt(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency))))
