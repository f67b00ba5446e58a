import numpy as np
import pytest

from blandtail import loop, measure
from blandtail.benches import settle


def one_pole(gain, pole, sign=1):
    frequency = np.logspace(2, 9, 1401)
    return frequency, sign * gain / (1 + 1j * frequency / pole)


def test_margins_of_a_one_pole_loop():
    frequency, loop_gain = one_pole(20.0, 5e3)
    crossover, margin, dc_gain = measure.loop_margins(frequency, loop_gain)
    assert crossover == pytest.approx(5e3 * np.sqrt(20.0 ** 2 - 1), rel=1e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(crossover / 5e3)), abs=0.05)
    assert dc_gain == pytest.approx(20.0, rel=1e-3)


def test_margins_of_a_two_pole_loop():
    frequency = np.logspace(2, 9, 2801)
    loop_gain = 20.0 / (1 + 1j * frequency / 5e3) / (1 + 1j * frequency / 200e3)
    crossover, margin, _ = measure.loop_margins(frequency, loop_gain)
    magnitude = 20.0 / np.abs(1 + 1j * crossover / 5e3) / np.abs(1 + 1j * crossover / 200e3)
    assert magnitude == pytest.approx(1.0, rel=2e-3)
    expected = 180 - np.degrees(np.arctan(crossover / 5e3) + np.arctan(crossover / 200e3))
    assert margin == pytest.approx(expected, abs=0.1)
    assert 50 < margin < 90


def test_positive_feedback_fails():
    frequency, loop_gain = one_pole(20.0, 5e3, sign=-1)
    with pytest.raises(measure.MeasureError, match="positive feedback"):
        measure.loop_margins(frequency, loop_gain)


def test_loop_without_gain_or_crossover_fails():
    frequency, loop_gain = one_pole(0.5, 5e3)
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(frequency, loop_gain)
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(frequency[:10], 100 * np.ones(10))


def two_bands(order):
    # code 0 from 2.60 to 2.50 GHz, code 1 from 2.55 to 2.45 GHz: 50 MHz of overlap
    table = {(0, 0.1): 2.60e9, (0, 1.1): 2.50e9, (1, 0.1): 2.55e9, (1, 1.1): 2.45e9}
    return dict(list(table.items())[::order])


@pytest.mark.parametrize("order", [1, -1])
def test_overlap_of_two_bands(order):
    assert measure.overlaps_mhz(two_bands(order), 0.1, 1.1) == {0: pytest.approx(50.0)}


@pytest.mark.parametrize("order", [1, -1])
def test_overlap_edges_are_not_swapped(order):
    table = two_bands(order)
    table[1, 0.1] = 2.48e9
    assert measure.overlaps_mhz(table, 0.1, 1.1)[0] == pytest.approx(-20.0)


def test_overlap_needs_both_edges():
    table = two_bands(1)
    del table[1, 0.1]
    with pytest.raises(measure.MeasureError):
        measure.overlaps_mhz(table, 0.1, 1.1)


@pytest.mark.parametrize("order", [1, -1])
def test_kvco_steps_sign_and_spread(order):
    volts = np.round(np.arange(0.1, 1.11, 0.1), 2)
    # falling frequency, slope -100 MHz/V below 0.6 V and -300 MHz/V above
    frequency = 2.6e9 - 100e6 * np.minimum(volts, 0.6) - 300e6 * np.maximum(volts - 0.6, 0)
    middles, slopes = measure.kvco_steps(volts[::order], frequency[::order])
    assert middles[0] == pytest.approx(0.15)
    assert np.all(slopes < 0)
    assert slopes[0] == pytest.approx(-100e6)
    assert slopes[-1] == pytest.approx(-300e6)
    assert measure.kvco_spread(middles, slopes, 0.2, 1.0) == pytest.approx(3.0)


def test_kvco_rising_steps_are_seen():
    middles, slopes = measure.kvco_steps([0.1, 0.2, 0.3], [2.50e9, 2.49e9, 2.495e9])
    assert int(np.sum(slopes >= 0)) == 1


def test_kvco_spread_refuses_a_flat_step():
    with pytest.raises(measure.MeasureError):
        measure.kvco_spread([0.25, 0.35], [-1e8, 0.0], 0.2, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.kvco_steps([0.1, 0.1], [1.0, 2.0])


def test_pushing_ratio():
    assert measure.pushing_mhz_per_v(2.400e9, 2.403e9, 0.12) == pytest.approx(25.0)
    assert measure.pushing_mhz_per_v(2.403e9, 2.400e9, 0.12) == pytest.approx(25.0)
    with pytest.raises(measure.MeasureError):
        measure.pushing_mhz_per_v(2.4e9, 2.4e9, 0.0)


def test_density_at_one_megahertz():
    frequency = np.logspace(5, 7, 41)
    white = np.full_like(frequency, 4e-22)
    flicker = 1e-10 / frequency
    assert measure.density_at(frequency, white, 1e6) == pytest.approx(4e-22)
    assert measure.density_at(frequency, flicker, 1e6) == pytest.approx(1e-16, rel=1e-6)
    assert measure.density_at(frequency, flicker, 2e6) == pytest.approx(5e-17, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.density_at(frequency, white, 1e8)


def test_varactor_phase_noise_bound():
    # 100 MHz/V and 1e-16 V^2/Hz: 1e16 * 1e-16 / 4e12 is 2.5e-13, -126.02 dBc/Hz
    assert measure.varactor_pn_dbc(100e6, 1e-16, 1e6) == pytest.approx(-126.02, abs=0.01)
    assert measure.varactor_pn_dbc(200e6, 1e-16, 1e6) == pytest.approx(-126.02 + 6.02, abs=0.01)
    assert measure.varactor_pn_dbc(-100e6, 1e-16, 1e6) == pytest.approx(-126.02, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.varactor_pn_dbc(100e6, 0.0, 1e6)


def test_linear_equilibrium_of_a_known_loop():
    # the path commands gate = 1.2 - 2 vdet; around the run vdet = 0.25 + 0.5 (gate - 0.6)
    gate = measure.linear_equilibrium(0.6, 0.25, lambda vdet: 1.2 - 2 * vdet, 0.5)
    assert gate == pytest.approx(0.65)
    assert 1.2 - 2 * (0.25 + 0.5 * (gate - 0.6)) == pytest.approx(gate)
    with pytest.raises(measure.MeasureError):
        measure.linear_equilibrium(0.6, 0.25, lambda vdet: 1.2 - 2 * vdet, -0.5)


def test_hold_error_against_a_known_transfer():
    sweep = loop.Sweep(np.linspace(0.3, 0.1, 21), np.linspace(0.5, 0.9, 21), np.zeros(21), np.zeros(21))
    # the gate falls 2 V for each volt of hold node: 0.7 V of gate is kept still by 0.2 V
    assert sweep.gate_at(0.2) == pytest.approx(0.7)
    assert sweep.vdet_at(0.7) == pytest.approx(0.2)

    class Run:
        end_gate, end_vdet = 0.7, 0.21

    class Point:
        pass

    Point.sweep = sweep
    assert loop.hold_error(Point, Run) == pytest.approx(0.01)
    Run.end_vdet = 0.19
    assert loop.hold_error(Point, Run) == pytest.approx(-0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_time_constants(sign):
    time = np.linspace(0, 40e-9, 200)
    envelope = 0.80 + sign * 0.01 * (1 - np.exp(-time / 2e-9))
    assert measure.step_tau(time, envelope) == pytest.approx(2e-9, rel=0.01)
    hold = 0.25 + sign * 0.004 * (1 - (2e-9 * np.exp(-time / 2e-9) - 6e-9 * np.exp(-time / 6e-9)) / (2e-9 - 6e-9))
    assert measure.second_tau(time, hold, 2e-9) == pytest.approx(6e-9, rel=0.02)


def test_flat_step_response_fails():
    time = np.linspace(0, 40e-9, 200)
    with pytest.raises(measure.MeasureError):
        measure.step_tau(time, np.full_like(time, 0.8))


def test_period_means_remove_the_ripple():
    time = np.arange(0, 20e-9, 1e-12)
    tank = np.sin(2 * np.pi * 2.4e9 * time)
    hold = 0.25 + 0.006 * np.sin(2 * np.pi * 4.8e9 * time)
    means = measure.period_means(time, tank, hold, 1e-9, 19e-9)
    assert means == pytest.approx(0.25, abs=2e-4)


@pytest.mark.parametrize("vdd, other", [(1.2, 1.32), (1.08, 1.2), (1.32, 1.2)])
def test_other_supply_stays_in_range(vdd, other):
    assert settle.other_supply(vdd) == pytest.approx(other)


@pytest.mark.parametrize("order", [1, -1])
def test_transfer_read_by_gate(order):
    # the tail current rises 10 mA for each volt of gate, from 2 mA at 0.3 V, whatever the sweep's order
    gate = np.linspace(0.3, 0.4, 11)[::order]
    sweep = loop.Sweep(np.linspace(0.3, 0.1, 11)[::order], gate, np.zeros(11), (2e-3 + 10e-3 * (gate - 0.3)))
    assert sweep.current_at(0.35) == pytest.approx(2.5e-3)
    assert sweep.current_slope_at(0.35) == pytest.approx(10e-3)
    assert sweep.gate_for_current(2.5e-3 * 1.06) == pytest.approx(0.35 + 0.15e-3 / 10e-3)
