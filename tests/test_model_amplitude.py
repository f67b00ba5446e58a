import json

import numpy as np
import pytest

from blandtail import loop, spice
from blandtail.measure import MeasureError
from blandtail.model import amplitude


def corner(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return spice.Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                         "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt",
                         "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})


def linear_sweep(vdet0=0.2, gate0=0.35, gate_per_vdet=-2.0, current0=2e-3, current_per_gate=0.02):
    vdet = np.linspace(0.15, 0.25, 101)
    gate = gate0 + gate_per_vdet * (vdet - vdet0)
    current = current0 + current_per_gate * (gate - gate0)
    return loop.Sweep(vdet, gate, 0.5 + 0 * vdet, current)


# equilibrium

def line(offset, slope, centre):
    return lambda value: offset + slope * (value - centre)


def test_equilibrium_of_a_linear_loop():
    # 3 mA - 0.05 A/V * 0.4 (A - 0.8) = 2.5 mA/V * A gives A = 0.019 / 0.0225
    found = amplitude.equilibrium(line(0.2, 0.4, 0.8), line(3e-3, -0.05, 0.2), lambda value: 2.5e-3 * value, 0.6, 1.0)
    assert found == pytest.approx(0.019 / 0.0225, abs=1e-6)


def test_equilibrium_with_both_slopes_flipped():
    found = amplitude.equilibrium(line(0.2, -0.4, 0.8), line(3e-3, 0.05, 0.2), lambda value: 2.5e-3 * value, 0.6, 1.0)
    assert found == pytest.approx(0.019 / 0.0225, abs=1e-6)


def test_equilibrium_of_a_positive_feedback_loop_fails():
    with pytest.raises(MeasureError, match="positive feedback"):
        amplitude.equilibrium(line(0.2, 0.4, 0.8), line(3e-3, 0.05, 0.2), lambda value: 2.5e-3 * value, 0.6, 1.0)


def test_equilibrium_outside_the_bracket_fails():
    with pytest.raises(MeasureError, match="no equilibrium"):
        amplitude.equilibrium(line(0.2, 0.4, 0.8), line(3e-3, -0.05, 0.2), lambda value: 2.5e-3 * value, 0.6, 0.8)
    with pytest.raises(MeasureError):
        amplitude.equilibrium(line(0.2, 0.4, 0.8), line(3e-3, -0.05, 0.2), lambda value: 2.5e-3 * value, 1.0, 0.6)


def test_core_need_is_in_proportion_to_amplitude():
    assert amplitude.core_need(0.84, 0.80, 2e-3) == pytest.approx(2.1e-3)
    assert amplitude.core_need(0.40, 0.80, 2e-3) == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        amplitude.core_need(0.8, 0.0, 2e-3)
    with pytest.raises(MeasureError):
        amplitude.core_need(0.8, 0.8, -1e-3)


def test_solve_through_a_linear_transfer():
    # hold node 0.2 + 0.4 (A - 0.8), tail current 2 mA - 0.04 A/V (vdet - 0.2), need 2 mA at 0.8 V
    detector = amplitude.Detector((0.72, 0.80, 0.88), (0.168, 0.2, 0.232))
    found = amplitude.solve(detector, linear_sweep(), 0.8, 2e-3)
    # 2e-3 - 0.016 (A - 0.8) = 2.5e-3 A
    assert found == pytest.approx(0.0148 / 0.0185, abs=1e-6)


def test_solve_outside_the_sweep_fails():
    detector = amplitude.Detector((0.72, 0.80, 0.88), (0.268, 0.3, 0.332))
    with pytest.raises(MeasureError):
        amplitude.solve(detector, linear_sweep(), 0.8, 2e-3)


# worst case

def test_error_is_taken_against_the_transistors():
    assert amplitude.error_pct(0.84, 0.80) == pytest.approx(5.0)
    assert amplitude.error_pct(0.76, 0.80) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        amplitude.error_pct(0.8, 0.0)


def test_worst_error_in_both_orders():
    model = {"c0": 0.80, "c7": 0.82}
    assert amplitude.worst_error(model, {"c0": 0.81, "c7": 0.80}) == ("c7", pytest.approx(2.5))
    assert amplitude.worst_error(model, {"c0": 0.78, "c7": 0.81}) == ("c0", pytest.approx(100 * 0.02 / 0.78))
    assert amplitude.worst_error({"c7": 0.82, "c0": 0.80}, {"c7": 0.80, "c0": 0.81}) == ("c7", pytest.approx(2.5))


def test_worst_error_of_unmatched_cases_fails():
    with pytest.raises(MeasureError):
        amplitude.worst_error({"c0": 0.8}, {"c7": 0.8})
    with pytest.raises(MeasureError):
        amplitude.worst_error({}, {})


# detector table

def test_detector_through_a_known_quadratic():
    def curve(value):
        return 0.2 + 0.36 * (value - 0.8) + 0.5 * (value - 0.8) ** 2

    points = (0.88, 0.72, 0.80)
    detector = amplitude.Detector(points, tuple(curve(value) for value in points))
    assert detector.amplitudes == (0.72, 0.80, 0.88)
    assert detector(0.85) == pytest.approx(curve(0.85), abs=1e-9)
    assert detector.slope(0.85) == pytest.approx(0.36 + 2 * 0.5 * 0.05, abs=1e-9)
    assert detector.shifted(-0.01)(0.85) == pytest.approx(curve(0.85) - 0.01, abs=1e-9)
    assert detector.span == (0.72, 0.88)


def test_detector_through_two_points_is_a_line():
    detector = amplitude.Detector((0.76, 0.84), (0.19, 0.22))
    assert detector.slope(0.5) == pytest.approx(0.375)
    assert detector(0.80) == pytest.approx(0.205)


def test_detector_with_one_amplitude_fails():
    with pytest.raises(MeasureError):
        amplitude.Detector((0.8,), (0.2,))


def test_garbled_detector_tables_fail():
    with pytest.raises(MeasureError):
        amplitude.Detector((0.72, 0.80, 0.88), (0.18, 0.21))
    with pytest.raises(MeasureError):
        amplitude.Detector((0.80, 0.80), (0.18, 0.21))
    with pytest.raises(MeasureError):
        amplitude.Detector((0.72, 0.80), (0.18, float("nan")))
    with pytest.raises(MeasureError):
        amplitude.Detector((-0.72, 0.80), (0.18, 0.21))


# settling fit

def approach(final=0.21, start=0.19, tau=16e-9, stop=20e-9, step=0.38e-9):
    time = np.arange(0, stop, step)
    return time, final + (start - final) * np.exp(-time / tau)


def test_settled_value_of_a_known_approach():
    time, value = approach()
    final, tau = amplitude.settled_value(time, value)
    assert final == pytest.approx(0.21, abs=1e-6)
    assert tau == pytest.approx(16e-9, rel=1e-3)
    time, value = approach(final=0.19, start=0.21)
    assert amplitude.settled_value(time, value)[0] == pytest.approx(0.19, abs=1e-6)


def test_settled_value_of_a_flat_trace():
    time = np.arange(0, 20e-9, 0.38e-9)
    assert amplitude.settled_value(time, 0.2 + 0 * time)[0] == pytest.approx(0.2, abs=1e-9)


def test_settling_fit_that_reaches_too_far_fails():
    time, value = approach(final=0.3, start=0.1, tau=40e-9, stop=10e-9)
    with pytest.raises(MeasureError):
        amplitude.settled_value(time, value)


def test_settling_fit_with_too_few_samples_fails():
    with pytest.raises(MeasureError):
        amplitude.settled_value([0, 1e-9, 2e-9], [0.2, 0.2, 0.2])
    with pytest.raises(MeasureError):
        amplitude.settled_value(np.arange(10) * 1e-9, np.arange(9) * 1e-3)


# conditions

def test_conditions_at_the_typical_corner():
    assert amplitude.conditions(1.2, 27.0) == [(1.2, 27.0), (1.08, 27.0), (1.32, 27.0), (1.2, -40.0), (1.2, 125.0)]


def test_conditions_at_a_cold_low_corner():
    assert amplitude.conditions(1.08, -40.0) == [(1.08, -40.0), (1.2, -40.0), (1.32, -40.0), (1.08, 27.0),
                                                 (1.08, 125.0)]


def test_labels_of_conditions():
    assert amplitude.label(1.08, -40.0) == "vdd108_tm40"
    assert amplitude.label(1.2, 125.0) == "vdd120_t125"


# loop path

def test_commanded_gate_moves_the_hold_node_by_the_vrep_difference():
    sweep = linear_sweep()
    assert amplitude.commanded_gate(sweep, 0.21, 0.2096, 0.2091) == pytest.approx(0.35 - 2 * 0.0095)
    assert amplitude.commanded_gate(sweep, 0.21, 0.2091, 0.2096) == pytest.approx(0.35 - 2 * 0.0105)


def test_loop_amplitude_of_a_linear_loop():
    # amplitude per gate 0.8 * 0.02 / 2e-3 = 8, hold node per gate 3.2; the gate solves
    # 0.35 - 2 (0.005 + 3.2 (x - 0.35)) = x, so x = 2.58 / 7.4
    found = amplitude.loop_amplitude(linear_sweep(), 0.35, 0.8, 0.205, 0.4)
    gate = 2.58 / 7.4
    assert found == pytest.approx(0.8 * (2e-3 + 0.02 * (gate - 0.35)) / 2e-3, abs=1e-6)
    assert found < 0.8
    assert amplitude.loop_amplitude(linear_sweep(), 0.35, 0.8, 0.195, 0.4) > 0.8


# decks and runs

class RecordingCorner:
    def __init__(self, plot=None, temp=27.0):
        self.bodies, self.plot, self.temp, self.vdd, self.name = [], plot, temp, 1.2, "tt"

    def run(self, name, body, **options):
        self.bodies.append((name, body, options))
        return ""

    def raw(self, name):
        return [self.plot]


def test_a_deck_at_another_temperature_begins_with_its_temp_line():
    here = RecordingCorner()
    amplitude.at(here, 125.0).run("deck", "r1 a 0 1k\n", top=False)
    name, body, options = here.bodies[0]
    assert body.startswith(".temp 125\n") and options == {"top": False}
    assert amplitude.at(here, 27.0) is here
    assert amplitude.at(here, None) is here


def test_a_later_temp_line_overrides_the_header(tmp_path):
    here = amplitude.at(corner(tmp_path), 125.0)
    here.run("warm", """
v1 a 0 1
r1 a 0 1k tc1=0.01
.control
op
write warm.raw i(v1)
.endc
""", top=False)
    assert -here.raw("warm")[-1]["i(v1)"][0] == pytest.approx(1 / (1e3 * (1 + 0.01 * 98)), rel=1e-6)


def test_block_body_holds_one_block_for_each_case():
    body = amplitude.block_body([amplitude.BlockCase("c0_080", 0.8, 2.63e9, -0.007),
                                 amplitude.BlockCase("c7_080", 0.8, 2.14e9, -0.012)])
    assert "xc0_080 vdd amplitude_block amp=0.80000 freq=2.63e+09 offset=-0.00700" in body
    assert "xc7_080 vdd amplitude_block amp=0.80000 freq=2.14e+09 offset=-0.01200" in body
    assert "time < 3e-09" in body and "{presettle}" not in body
    with pytest.raises(spice.SimulationError):
        amplitude.block_body([])


def test_a_failed_block_run_raises(tmp_path):
    # the cell netlist holds none of the blocks, so ngspice stops on the deck
    with pytest.raises(spice.SimulationError):
        amplitude.block_runs(corner(tmp_path), "amplitude_blocks", [amplitude.BlockCase("c0", 0.8, 2.6e9, 0.0)], 25e-9)


def test_a_block_run_without_its_vectors_raises():
    here = RecordingCorner(plot={"time": np.arange(0, 25e-9, 10e-12)})
    with pytest.raises(spice.SimulationError, match="no vector"):
        amplitude.block_runs(here, "amplitude_blocks", [amplitude.BlockCase("c0", 0.8, 2.6e9, 0.0)], 25e-9)


def test_block_run_reads_amplitude_hold_node_and_replica():
    stop = 25e-9
    time = np.arange(0, stop, 10e-12)
    tank = 0.4 * np.sin(2 * np.pi * 2.6e9 * time)
    plot = {"time": time, "v(xc0.tp)": 1.2 + tank, "v(xc0.tn)": 1.2 - tank,
            "v(xc0.vdet)": 0.212 - 0.01 * np.exp(-time / 16e-9), "v(xc0.vrep)": 0.2091 + 0 * time}
    here = RecordingCorner(plot=plot)
    found = amplitude.block_runs(here, "amplitude_blocks", [amplitude.BlockCase("c0", 0.8, 2.6e9, 0.0)], stop)["c0"]
    assert found.amplitude == pytest.approx(0.8, rel=2e-3)
    assert found.vdet == pytest.approx(0.212, abs=5e-5)
    assert found.vrep == pytest.approx(0.2091)
    assert "tran 10p 2.5e-08" in here.bodies[0][1]


# model object

def model():
    detector = amplitude.Detector((0.72, 0.80, 0.88), (0.183, 0.212, 0.241))
    runs = {tag: loop.Point(gate=0.35, amplitude=value, frequency=2.6e9, vdet=0.2, vrep=0.209, cs=0.78, slow={})
            for tag, value in (("c0", 0.792), ("c7", 0.798))}
    conditions = [amplitude.Condition(1.2, 27.0, {"c0": 0.791, "c7": 0.793}, {"c0": 0.2091, "c7": 0.2091}),
                  amplitude.Condition(1.32, 27.0, {"c0": 0.794, "c7": 0.798}, {"c0": 0.2092, "c7": 0.2092}),
                  amplitude.Condition(1.08, 27.0, {"c0": 0.790, "c7": 0.789}, {"c0": 0.2097, "c7": 0.2097}),
                  amplitude.Condition(1.2, 125.0, {"c0": 0.789, "c7": 0.794}, {"c0": 0.2439, "c7": 0.2439}),
                  amplitude.Condition(1.2, -40.0, {"c0": 0.791, "c7": 0.790}, {"c0": 0.1872, "c7": 0.1872})]
    return amplitude.AmplitudeModel(corner="tt", vdd=1.2, temp=27.0, detectors={"c0": detector, "c7": detector},
                                    vrep={"c0": 0.2091, "c7": 0.2091}, amplitudes={"c0": 0.791, "c7": 0.793},
                                    tail_current={"c0": 1.85e-3, "c7": 2.59e-3}, gates={"c0": 0.346, "c7": 0.398},
                                    transistor=runs, transistor_hold={"c0": 0.201, "c7": 0.193},
                                    transistor_loop={"c0": 0.814, "c7": 0.842}, conditions=conditions, cpu=50.0)


def test_model_figures():
    figures = model().figures()
    assert figures["amp_c7_vpk"] == pytest.approx(0.793)
    assert figures["amp_forced_err_c0_pct"] == pytest.approx(100 * 0.001 / 0.792)
    assert figures["amp_forced_err_pct"] == pytest.approx(100 * 0.005 / 0.798)
    # the row holds the model against the amplitude the whole circuit's loop stands at
    assert figures["amp_err_c0_pct"] == pytest.approx(100 * 0.023 / 0.814)
    assert figures["amp_err_pct"] == pytest.approx(100 * 0.049 / 0.842)
    assert figures["det_slope_c0_v_per_v"] == pytest.approx(0.3625)
    # the whole circuit's hold node less the table's 0.212 - 0.3625 * 0.002 V at 0.798 V
    assert figures["det_err_c7_mv"] == pytest.approx(-18.275, abs=1e-6)
    assert figures["amp_c7_supply_spread_mv"] == pytest.approx(9.0)
    assert figures["amp_c0_temp_spread_mv"] == pytest.approx(2.0)
    assert figures["amp_c0_vdd120_tm40_vpk"] == pytest.approx(0.791)
    assert figures["tail_c7_ma"] == pytest.approx(2.59)


def test_model_curves_rise_along_supply_and_temperature():
    curves = json.loads(json.dumps(model().curves()))
    assert curves["supply"]["vdd_v"] == [1.08, 1.2, 1.32]
    assert curves["supply"]["amp_c7_vpk"] == [0.789, 0.793, 0.798]
    assert curves["temperature"]["temp_c"] == [-40.0, 27.0, 125.0]
    assert curves["temperature"]["amp_c0_vpk"] == [0.791, 0.791, 0.789]
    assert curves["temperature"]["vrep_c0_v"] == [0.1872, 0.2091, 0.2439]
    assert curves["detector"]["c0"]["amp_vpk"] == [0.72, 0.80, 0.88]


def test_model_hands_out_its_detector_and_amplitudes():
    found = model()
    assert found.amplitude("c7") == pytest.approx(0.793)
    assert found.detector("c0")(0.80) == pytest.approx(0.212)
    with pytest.raises(KeyError):
        found.amplitude("c3")


def symmetric_tank(shape, phase=0.7, frequency=2.5e9):
    time = np.arange(0, 20e-9, 1e-12)
    angle = 2 * np.pi * frequency * time + phase

    def side(turn):
        wave = np.sin(angle + turn)
        for order, (ratio, degrees) in zip(amplitude.HARMONICS, shape):
            wave = wave + ratio * np.sin(order * (angle + turn) + np.radians(degrees))
        return 1.2 + 0.4 * wave

    return time, side(0.0), side(np.pi)


@pytest.mark.parametrize("phase", [0.7, -2.1])
def test_tank_shape_of_a_known_waveform(phase):
    shape = ((0.08, 75.0), (0.03, 40.0), (0.05, 300.0))
    time, positive, negative = symmetric_tank(shape, phase)
    found = amplitude.tank_shape(time, positive, negative, 2e-9, 19e-9)
    for (ratio, degrees), (want_ratio, want_degrees) in zip(found, shape):
        assert ratio == pytest.approx(want_ratio, rel=1e-3)
        assert (degrees - want_degrees + 180) % 360 - 180 == pytest.approx(0, abs=0.1)


def test_tank_shape_is_the_same_from_either_side():
    shape = ((0.08, 75.0), (0.03, 40.0), (0.05, 300.0))
    time, positive, negative = symmetric_tank(shape)
    # each side is the other half a period on, so its harmonics in its own frame are the same
    found = amplitude.tank_shape(time, negative, positive, 2e-9, 19e-9)
    for (ratio, degrees), (want_ratio, want_degrees) in zip(found, shape):
        assert ratio == pytest.approx(want_ratio, rel=1e-3)
        assert degrees == pytest.approx(want_degrees, abs=0.1)


def test_tank_shape_needs_whole_periods():
    time, positive, negative = symmetric_tank(((0.0, 0.0), (0.0, 0.0), (0.0, 0.0)))
    with pytest.raises(MeasureError):
        amplitude.tank_shape(time, positive, negative, 2e-9, 2.5e-9)


def test_drive_starts_where_its_harmonics_leave_it():
    shape = ((0.1, 90.0), (0.02, 90.0), (0.05, 0.0))
    positive, negative = amplitude.drive_start(0.8, shape)
    # sin(90) of the second and third harmonics, the third turned on the negative side
    assert positive == pytest.approx(0.4 * (0.1 + 0.02))
    assert negative == pytest.approx(0.4 * (0.1 - 0.02))


def test_block_body_starts_each_gate_above_its_bias():
    case = amplitude.BlockCase("c0", 0.8, 2.6e9, 0.0, ((0.1, 90.0), (0.0, 0.0), (0.0, 0.0)), 0.2)
    body = amplitude.block_body([case])
    assert ".ic v(xc0.xdet.gp)=0.24000 v(xc0.xdet.gn)=0.24000 v(xc0.vb)=0.20000" in body
