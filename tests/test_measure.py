import numpy as np
import pytest

from blandtail import measure


def sine(frequency=2.4e9, peak=0.4, phase=0.0, stop=20e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    return time, peak * np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_of_known_sine():
    time, signal = sine()
    assert measure.frequency(time, signal, 2e-9, 18e-9) == pytest.approx(2.4e9, rel=1e-4)


def test_frequency_tells_a_factor_of_two():
    time, signal = sine(frequency=1.2e9)
    found = measure.frequency(time, signal, 2e-9, 18e-9)
    assert found == pytest.approx(1.2e9, rel=1e-4)
    assert abs(found - 2.4e9) > 0.4e9


def test_amplitude_of_known_sine():
    time, signal = sine(peak=0.4)
    assert measure.amplitude(time, signal, 2e-9, 18e-9) == pytest.approx(0.4, rel=2e-3)
    time, signal = sine(peak=0.8)
    assert measure.amplitude(time, signal, 2e-9, 18e-9) == pytest.approx(0.8, rel=2e-3)


def test_rising_and_falling_edges_are_not_swapped():
    time, signal = sine(frequency=1e9, stop=5e-9)
    rising = measure.crossings(time, signal, rising=True)
    falling = measure.crossings(time, signal, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.5e-9, abs=2e-12)
    inverted = measure.crossings(time, -signal, rising=True)
    assert inverted[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_level_crossing_sign():
    time = np.linspace(0, 1e-6, 1001)
    ramp = time / 1e-6
    assert measure.first_time_above(time, ramp, 0.25) == pytest.approx(0.25e-6, rel=1e-6)
    assert measure.first_time_above(time, -ramp, 0.25) is None


def test_too_short_a_window_fails():
    time, signal = sine(stop=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, signal, 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.amplitude(time, np.zeros_like(time), 0, 1e-9)


def test_envelope_follows_a_decay():
    time = np.arange(0, 40e-9, 1e-12)
    peak = 0.4 * np.exp(-time / 20e-9)
    middles, peaks = measure.envelope(time, peak * np.sin(2 * np.pi * 2.4e9 * time), 1e-9, 39e-9)
    assert peaks == pytest.approx(0.4 * np.exp(-middles / 20e-9), rel=0.01)


def relaxation(start_error, loop_gain=15.0, detector_gain=0.36, run_share=0.05):
    """A loop of one pole started off its equilibrium, read at a share of its time constant."""
    equilibrium = 0.80
    amplitude = equilibrium * (1 + start_error * np.exp(-np.array([0.0, run_share])))
    # the hold node that keeps the filter still belongs to the equilibrium amplitude
    hold_error = detector_gain * (amplitude[-1] - equilibrium) * (1 + loop_gain) / loop_gain
    remaining = measure.still_commanded(hold_error, loop_gain, detector_gain)
    return measure.drift_pct(amplitude[0], amplitude[-1], remaining)


def test_drift_of_a_settled_start_is_small():
    assert relaxation(0.0) == pytest.approx(0.0, abs=1e-9)
    assert relaxation(0.005) < 2


def test_drift_of_a_start_ten_percent_off_reads_ten_percent():
    for loop_gain in (5.0, 15.0, 30.0):
        for error in (0.10, -0.10):
            found = relaxation(error, loop_gain) * (1 + error)
            assert found == pytest.approx(10.0, abs=0.3)


def test_drift_sign_does_not_hide_an_error():
    assert measure.drift_pct(0.8, 0.78, -0.02) == pytest.approx(100 * 0.04 / 0.8)
    assert measure.drift_pct(0.8, 0.82, 0.02) == pytest.approx(100 * 0.04 / 0.8)


def test_hold_error_commands_the_opposite_move():
    assert measure.still_commanded(0.01, 15.0, 0.36) < 0
    assert measure.still_commanded(-0.01, 15.0, 0.36) > 0
    assert measure.still_commanded(0.0, 15.0, 0.36) == 0
    with pytest.raises(measure.MeasureError):
        measure.still_commanded(0.01, 0.0, 0.36)


@pytest.mark.parametrize("order", [1, -1])
def test_pickers_in_both_orders(order):
    values = dict(list({"code0": 0.74, "code7": 0.85, "code4": 0.80}.items())[::order])
    assert measure.farthest(values, 0.80) == ("code0", 0.74)
    assert measure.largest(values) == ("code7", 0.85)
    assert measure.smallest(values) == ("code0", 0.74)


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_above_and_below(order):
    values = dict(list({"low": 0.78, "high": 0.86}.items())[::order])
    assert measure.farthest(values, 0.80) == ("high", 0.86)


def test_pickers_refuse_nothing():
    for pick in (measure.largest, measure.smallest):
        with pytest.raises(measure.MeasureError):
            pick({})
    with pytest.raises(measure.MeasureError):
        measure.farthest({}, 0.8)


@pytest.mark.parametrize("order", [1, -1])
def test_three_sigma_of_known_values(order):
    # mean 0.80, sample sigma 0.02: the bounds are 0.74 and 0.86, in either order of the values
    values = [0.78, 0.80, 0.82][::order]
    low, high = measure.three_sigma(values)
    assert low == pytest.approx(0.74)
    assert high == pytest.approx(0.86)


def test_three_sigma_uses_the_sample_sigma():
    # two values 0.1 apart: n - 1 gives a sigma of 0.0707, n would give 0.05
    low, high = measure.three_sigma([0.75, 0.85])
    assert high - low == pytest.approx(6 * 0.1 / np.sqrt(2))


def test_three_sigma_refuses_one_value():
    with pytest.raises(measure.MeasureError):
        measure.three_sigma([0.8])
