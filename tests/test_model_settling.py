import numpy as np
import pytest

from blandtail.measure import MeasureError
from blandtail.model import settling

RUN_AMPLITUDE = 0.8
GAIN = 20.0
VDET_PER_AMPLITUDE = 0.45


def detector(amplitude):
    return 0.2 + VDET_PER_AMPLITUDE * (amplitude - RUN_AMPLITUDE)


def linear_case(**changes):
    """A loop path with an OTA gain of 20, 0.4 V of gate a volt of VCTRL and 20 mA/V of mirror.

    It stands at 0.2 V on the hold node, 0.3 V of VCTRL, 0.40 V of gate and 3 mA, with 0.8 V of
    amplitude, and the preset at 0.43 V gives 3.6 mA.
    """
    vdet = np.linspace(0.1, 0.3, 201)
    vctrl = 0.3 - 0.25 * np.tanh((vdet - 0.2) / (0.25 / GAIN))
    gate = 0.30 + 0.4 * (vctrl - 0.05)
    ota_vdet = np.linspace(0.0, 0.4, 401)
    values = dict(vdet=vdet, vctrl=vctrl, gate=gate, current=1e-3 + 20e-3 * (gate - 0.30),
                  ota_vdet=ota_vdet, ota_current=-10e-6 * np.tanh((ota_vdet - 0.2) / 0.06),
                  operating_vdet=0.2, vctrl_tau=1.9e-6, filter_tau=25e-6, preset_gate=0.43,
                  preset_current=3.6e-3, run_amplitude=RUN_AMPLITUDE, run_current=3e-3, detector=detector)
    values.update(changes)
    return settling.Case(**values)


def saturated_case(filter_tau=10e-6):
    """A V-to-I stuck at its floor: the filter node falls from the 0.36 V preset to 0.30 V with the
    filter's time constant, and the amplitude from 1.2 V to 0.8 V with it."""
    return linear_case(filter_tau=filter_tau, gate=np.full(201, 0.30), current=np.full(201, 1e-3),
                       preset_gate=0.36, preset_current=1.5e-3, run_current=1e-3)


# settling time

def test_settling_of_an_exponential_from_below():
    time = np.arange(0, 30e-6, 10e-9)
    rise = 0.8 * (1 - np.exp(-time / 2e-6))
    assert settling.settling_time(time, rise, 0.8) == pytest.approx(2e-6 * np.log(10), rel=1e-4)


def test_settling_of_an_exponential_from_above():
    time = np.arange(0, 30e-6, 10e-9)
    fall = 0.8 * (1 + 0.5 * np.exp(-time / 2e-6))
    found = settling.settling_time(time, fall, 0.8)
    assert found == pytest.approx(2e-6 * np.log(5), rel=1e-4)
    assert settling.settling_time(time, fall, 0.8, band=0.05) == pytest.approx(2e-6 * np.log(10), rel=1e-4)


def test_overshoot_from_below_settles_where_it_last_enters_the_band():
    time = np.arange(6.0)
    value = np.array([0.0, 1.3, 0.85, 1.05, 1.0, 1.0])
    assert settling.settling_time(time, value, 1.0) == pytest.approx(2.25)


def test_overshoot_from_above_settles_at_the_upper_edge():
    time = np.arange(6.0)
    value = np.array([2.0, 0.7, 1.2, 0.95, 1.0, 1.0])
    assert settling.settling_time(time, value, 1.0) == pytest.approx(2.4)


def test_a_value_inside_the_band_settles_at_the_first_sample():
    time = np.linspace(1e-7, 1e-5, 100)
    assert settling.settling_time(time, np.full(100, 0.85), 0.8) == pytest.approx(1e-7)


def test_a_response_that_never_settles_fails():
    time = np.arange(0, 20e-6, 10e-9)
    slow = 0.8 * (1 + 0.5 * np.exp(-time / 30e-6))
    with pytest.raises(MeasureError, match="outside"):
        settling.settling_time(time, slow, 0.8)


def test_garbled_settling_input_fails():
    time = np.arange(0, 1e-6, 1e-8)
    with pytest.raises(MeasureError):
        settling.settling_time(time, np.ones(len(time)), 0.0)
    with pytest.raises(MeasureError):
        settling.settling_time(time, np.ones(len(time) - 1), 1.0)
    with pytest.raises(MeasureError):
        settling.settling_time(time[::-1], np.ones(len(time)), 1.0)
    broken = np.ones(len(time))
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        settling.settling_time(time, broken, 1.0)


# worst case

def test_worst_picks_the_slowest_in_either_order():
    assert settling.worst({"c0": 3e-6, "c7": 11e-6}) == ("c7", 11e-6)
    assert settling.worst({"c0": 11e-6, "c7": 3e-6}) == ("c0", 11e-6)


def test_worst_of_nothing_or_of_a_failed_time_fails():
    with pytest.raises(MeasureError):
        settling.worst({})
    with pytest.raises(MeasureError):
        settling.worst({"c0": 3e-6, "c7": float("nan")})


# poles

def test_one_pole_of_a_known_response():
    frequency = np.logspace(1, 8, 1401)
    response = -20 / (1 + 1j * frequency / 85e3)
    found = settling.one_pole_hz(frequency, response)
    assert found == pytest.approx(85e3, rel=2e-3)
    assert abs(found - 42.5e3) > 20e3


def test_filter_pole_from_the_ratio_of_two_responses():
    frequency = np.logspace(1, 8, 1401)
    vctrl = -20 / (1 + 1j * frequency / 85e3)
    path = vctrl * 0.1 / (1 + 1j * frequency / 6.4e3)
    assert settling.one_pole_hz(frequency, path / vctrl) == pytest.approx(6.4e3, rel=2e-3)


def test_a_response_without_a_pole_or_with_garbled_frequencies_fails():
    frequency = np.logspace(1, 8, 1401)
    with pytest.raises(MeasureError, match="falls by only"):
        settling.one_pole_hz(frequency, np.full(len(frequency), 3.0 + 0j))
    with pytest.raises(MeasureError):
        settling.one_pole_hz(frequency[::-1], 1 / (1 + 1j * frequency / 1e4))


# the model on made-up cases

def test_vctrl_capacitance_gives_the_ota_pole():
    case = linear_case()
    transconductance = 10e-6 / 0.06
    assert case.vctrl_cap == pytest.approx(transconductance * 1.9e-6 / GAIN, rel=0.02)


def test_equilibrium_and_preset_of_the_linear_case():
    case = linear_case()
    assert case.final_gate() == pytest.approx(0.40, abs=1e-4)
    assert case.amplitude(case.final_gate()) == pytest.approx(0.8, rel=1e-3)
    assert case.preset_amplitude == pytest.approx(0.8 * 3.6 / 3.0, rel=1e-6)


def test_loop_gain_is_the_product_of_the_stages():
    case = linear_case()
    expected = VDET_PER_AMPLITUDE * GAIN * 0.4 * 20e-3 * RUN_AMPLITUDE / 3e-3
    assert case.loop_gain(case.final_gate()) == pytest.approx(expected, rel=0.03)


def test_rates_before_and_after_fast_start():
    case = linear_case()
    vdet = detector(0.8 * 3.6 / 3.0)
    held = case.rates(50e-9, [0.3, 0.43], fast_start=True)
    assert held[1] == 0.0
    assert held[0] == pytest.approx(-10e-6 * np.tanh((vdet - 0.2) / 0.06) / case.vctrl_cap, rel=1e-3)
    assert held[0] < 0
    running = case.rates(200e-9, [0.3, 0.43])
    assert running[1] == pytest.approx((0.40 - 0.43) / 25e-6, rel=1e-3)


def test_vctrl_stops_at_the_ends_of_its_range():
    case = linear_case()
    # a hold node past the one that holds VCTRL at an end pushes it no further
    assert case.rates(200e-9, [case.bottom, 0.48])[0] == 0.0
    assert case.rates(200e-9, [case.top, 0.30])[0] == 0.0
    # and one short of it lets VCTRL leave the end
    assert case.rates(200e-9, [case.bottom, 0.43])[0] > 0
    assert case.rates(200e-9, [case.bottom, 0.30])[0] > 0


def test_saturated_phase_falls_with_the_filter_time_constant():
    case = saturated_case(filter_tau=10e-6)
    time, _, gate, amplitude = case.response(stop=40e-6)
    assert time[0] == pytest.approx(settling.FAST_START)
    assert gate[0] == pytest.approx(0.36, abs=1e-9)
    final = case.amplitude(case.final_gate())
    assert final == pytest.approx(0.8, rel=1e-6)
    # 0.4 V over the final value, inside 10% once 0.4 exp(-t / tau) is 0.08 V
    expected = settling.FAST_START + 10e-6 * np.log(5)
    assert settling.settling_time(time, amplitude, final) == pytest.approx(expected, rel=1e-3)


def test_model_figures_and_worst_case_in_either_order():
    slow, fast = linear_case(filter_tau=40e-6), linear_case(filter_tau=20e-6)
    for cases in ({"c0": slow, "c7": fast}, {"c0": fast, "c7": slow}):
        model = settling.SettlingModel(cases)
        figures = model.figures()
        assert figures["settle_c0_us"] != pytest.approx(figures["settle_c7_us"], rel=0.05)
        assert figures["settle_us"] == max(figures["settle_c0_us"], figures["settle_c7_us"])
        assert figures["amp_final_c7_vpk"] == pytest.approx(0.8, rel=1e-3)
        assert figures["amp_preset_c0_vpk"] == pytest.approx(0.96, rel=1e-6)
        curves = model.curves()
        assert len(curves["settling_time_us"]) == len(curves["settling_amp_c0_vpk"])
        assert curves["settling_time_us"][0] == pytest.approx(0.1)


def test_missing_or_garbled_block_data_fails():
    with pytest.raises(MeasureError):
        linear_case(current=np.ones(10))
    with pytest.raises(MeasureError, match="does not fall"):
        linear_case(vctrl=np.linspace(0.05, 0.55, 201))
    with pytest.raises(MeasureError):
        linear_case(detector=None)
    with pytest.raises(MeasureError):
        linear_case(filter_tau=-25e-6)
    broken = -10e-6 * np.tanh((np.linspace(0.0, 0.4, 401) - 0.2) / 0.06)
    broken[7] = np.nan
    with pytest.raises(MeasureError):
        linear_case(ota_current=broken)
    with pytest.raises(MeasureError):
        settling.SettlingModel({})


def test_a_mirror_whose_current_falls_with_the_gate_fails():
    with pytest.raises(MeasureError, match="against the gate"):
        linear_case(preset_gate=0.45, preset_current=1e-3)


def test_a_case_without_its_detector_transfer_fails():
    with pytest.raises(MeasureError, match="no detector"):
        settling.characterise(None, {"c0": None, "c7": None}, {"c0": detector})


def test_core_amplitude_through_the_forced_and_preset_runs():
    # 2 mA gives 0.8 V, the preset's 3 mA gives 1.0 V where proportion would give 1.2 V
    assert settling.core_amplitude(1e-3, 2e-3, 0.8) == pytest.approx(0.4)
    assert settling.core_amplitude(3e-3, 2e-3, 0.8) == pytest.approx(1.2)
    assert settling.core_amplitude(3e-3, 2e-3, 0.8, 3e-3, 1.0) == pytest.approx(1.0)
    assert settling.core_amplitude(2.5e-3, 2e-3, 0.8, 3e-3, 1.0) == pytest.approx(0.9)
    assert settling.core_amplitude(4e-3, 2e-3, 0.8, 3e-3, 1.0) == pytest.approx(1.2)
    # a preset under the forced run's current, in either order of the points
    assert settling.core_amplitude(1.5e-3, 2e-3, 0.8, 1e-3, 0.45) == pytest.approx(0.625)
    assert settling.core_amplitude(1.5e-3, 1e-3, 0.45, 2e-3, 0.8) == pytest.approx(0.625)


def test_core_amplitude_with_a_garbled_preset_run_fails():
    with pytest.raises(MeasureError):
        settling.core_amplitude(1e-3, 2e-3, 0.8, 3e-3, -1.0)
    with pytest.raises(MeasureError):
        settling.core_amplitude(1e-3, 2e-3, 0.8, 2e-3, 0.9)
