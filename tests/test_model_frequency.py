import json
from types import SimpleNamespace

import numpy as np
import pytest

from blandtail.measure import MeasureError
from blandtail.spice import SimulationError
from blandtail.model import frequency
from blandtail.model.frequency import Reading, Tank, Varactor

WIDTHS = (46e-6, 42e-6)
TAPS = np.linspace(0.497, 0.526, len(frequency.STEPS))


def tank(bits=(110e-15, 220e-15, 450e-15), span=1.2e-9, centre=0.45, spread=0.3, widths=WIDTHS):
    return Tank(inductance=4e-9, fixed=910e-15, bits=bits, varactor=Varactor(span, centre, spread), widths=widths)


def table(truth, bit_vtune=0.6):
    readings = [Reading(0, vtune, tap, float(truth.frequency(0, vtune, tap)))
                for vtune, tap in zip(frequency.STEPS, TAPS)]
    readings += [Reading(code, bit_vtune, 0.5, float(truth.frequency(code, bit_vtune, 0.5)))
                 for code in frequency.BIT_CODES]
    return readings


def model(truth=None, checked=None, errors=(0.0, 0.0, 0.0)):
    truth = truth or tank()
    checked = checked or [Reading(7, vtune, 0.5, 2.2e9, settle=0.1e6) for vtune in frequency.CHECK_VTUNE]
    fitted = table(truth)
    return frequency.FrequencyModel(tank=truth, tap=0.5, fitted=fitted, residuals=np.zeros(len(fitted)),
                                    checked=list(checked), errors=np.asarray(errors, float), cpu=12.5)


# netlist values

def test_spice_values():
    assert frequency.spice_value("2n") == pytest.approx(2e-9)
    assert frequency.spice_value("46u") == pytest.approx(46e-6)
    assert frequency.spice_value("1meg") == pytest.approx(1e6)
    assert frequency.spice_value("1m") == pytest.approx(1e-3)
    assert frequency.spice_value("3.016") == pytest.approx(3.016)
    assert frequency.spice_value("1.5e-9") == pytest.approx(1.5e-9)


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        frequency.spice_value("n2")


def test_coil_of_the_design_is_4_nh():
    assert frequency.differential_inductance(frequency.INDUCTOR.read_text()) == pytest.approx(4e-9)


def test_coil_halves_add():
    text = (".subckt inductor TP TN CT\nlp TP np 3n\nrp np CT 1\nln TN nn 1.5n\nrn nn CT 1\n"
            "cp TP 0 40f\n.ends inductor\n")
    assert frequency.differential_inductance(text) == pytest.approx(4.5e-9)


def test_coupled_or_missing_coil_fails():
    coupled = ".subckt inductor TP TN CT\nlp TP CT 2n\nln TN CT 2n\nk1 lp ln 0.5\n.ends\n"
    with pytest.raises(MeasureError):
        frequency.differential_inductance(coupled)
    with pytest.raises(MeasureError):
        frequency.differential_inductance(".subckt inductor TP TN CT\nrp TP CT 1\n.ends\n")
    with pytest.raises(MeasureError):
        frequency.differential_inductance(".subckt inductor TP TN CT\nlp TP CT 2n\n")


def test_varactor_widths_of_the_design():
    text = frequency.CORE.read_text()
    assert frequency.device_width(text, "xv0p") == pytest.approx(46e-6)
    assert frequency.device_width(text, "xv1p") == pytest.approx(42e-6)
    with pytest.raises(MeasureError):
        frequency.device_width(text, "xv9p")


# tank

def test_tank_frequency_and_capacitance():
    assert frequency.tank_frequency(4e-9, 1e-12) == pytest.approx(2.5165e9, rel=1e-4)
    assert frequency.tank_frequency(4e-9, 4e-12) == pytest.approx(2.5165e9 / 2, rel=1e-4)
    assert frequency.tank_capacitance(4e-9, 2.5165e9) == pytest.approx(1e-12, rel=1e-4)


def test_bit_states_b0_is_the_lsb():
    assert list(frequency.bit_states(1)) == [1, 0, 0]
    assert list(frequency.bit_states(6)) == [0, 1, 1]
    for code in (8, -1, 2.5):
        with pytest.raises(MeasureError):
            frequency.bit_states(code)


def test_varactor_curve():
    varactor = Varactor(span=1.2e-9, centre=0.45, spread=0.3)
    assert varactor.capacitance(46e-6, 0.45) == pytest.approx(46e-6 * 1.2e-9 / 2)
    assert varactor.capacitance(46e-6, 5.0) == pytest.approx(46e-6 * 1.2e-9, rel=1e-6)
    assert varactor.capacitance(46e-6, -5.0) == pytest.approx(0, abs=1e-20)
    assert varactor.slope(46e-6, 0.45) == pytest.approx(46e-6 * 1.2e-9 / 0.6)
    numeric = (varactor.capacitance(46e-6, 0.71) - varactor.capacitance(46e-6, 0.69)) / 0.02
    assert varactor.slope(46e-6, 0.7) == pytest.approx(numeric, rel=1e-4)


def test_tank_capacitance_adds_the_bits_that_are_on():
    flat = tank(span=0.0)
    assert flat.capacitance(0, 0.6, 0.5) == pytest.approx(910e-15)
    assert flat.capacitance(5, 0.6, 0.5) == pytest.approx(910e-15 + 110e-15 + 450e-15)
    assert flat.capacitance(2, 0.6, 0.5) == pytest.approx(910e-15 + 220e-15)


def test_sections_sit_at_ground_and_at_the_tap():
    truth = tank(widths=(0.0, 42e-6))
    assert truth.capacitance(0, 0.95, 0.5) - truth.fixed == pytest.approx(42e-6 * 1.2e-9 / 2)
    truth = tank(widths=(46e-6, 0.0))
    assert truth.capacitance(0, 0.45, 0.5) - truth.fixed == pytest.approx(46e-6 * 1.2e-9 / 2)


def test_kvco_is_the_slope_of_frequency():
    truth = tank()
    numeric = (truth.frequency(3, 0.701, 0.5) - truth.frequency(3, 0.699, 0.5)) / 0.002
    assert truth.kvco(3, 0.7, 0.5) == pytest.approx(numeric, rel=1e-5)
    assert truth.kvco(3, 0.7, 0.5) < 0


# fit

@pytest.mark.parametrize("bits", [(110e-15, 220e-15, 450e-15), (450e-15, 220e-15, 110e-15)])
def test_fit_recovers_known_parameters(bits):
    truth = tank(bits=bits, span=1.1e-9, centre=0.42, spread=0.27)
    found, residuals = frequency.fit(table(truth), 4e-9, WIDTHS)
    assert found.fixed == pytest.approx(truth.fixed, rel=1e-6)
    assert found.bits == pytest.approx(bits, rel=1e-5)
    assert found.varactor.span == pytest.approx(1.1e-9, rel=1e-5)
    assert found.varactor.centre == pytest.approx(0.42, abs=1e-5)
    assert found.varactor.spread == pytest.approx(0.27, rel=1e-5)
    assert np.max(np.abs(residuals)) < 1e3


def test_fit_tells_the_sections_apart():
    # with the tap moved by 0.3 V the same frequencies ask for another curve
    truth = tank()
    readings = [Reading(reading.code, reading.vtune, reading.tap + 0.3, reading.frequency) for reading in table(truth)]
    found, _ = frequency.fit(readings, 4e-9, WIDTHS)
    assert abs(found.varactor.centre - truth.varactor.centre) > 0.01


def test_fit_residuals_are_model_less_run():
    readings = table(tank())
    readings[3] = Reading(0, readings[3].vtune, readings[3].tap, readings[3].frequency + 2e6)
    _, residuals = frequency.fit(readings, 4e-9, WIDTHS)
    assert residuals[3] < 0


def test_fit_without_a_bit_code_fails():
    readings = [reading for reading in table(tank()) if reading.code != 2]
    with pytest.raises(MeasureError, match="code 2"):
        frequency.fit(readings, 4e-9, WIDTHS)


def test_fit_with_too_few_levels_fails():
    readings = [reading for reading in table(tank()) if reading.code != 0 or reading.vtune < 0.55]
    with pytest.raises(MeasureError, match="code 0"):
        frequency.fit(readings, 4e-9, WIDTHS)


def test_fit_of_garbled_readings_fails():
    readings = table(tank())
    with pytest.raises(MeasureError):
        frequency.fit(readings[:-1] + [Reading(4, 0.6, 0.5, float("nan"))], 4e-9, WIDTHS)
    with pytest.raises(MeasureError):
        frequency.fit(readings[:-1] + [Reading(4, 0.6, 0.5, -2.4e9)], 4e-9, WIDTHS)
    with pytest.raises(MeasureError):
        frequency.fit(readings + [Reading(9, 0.6, 0.5, 2.4e9)], 4e-9, WIDTHS)
    with pytest.raises(MeasureError):
        frequency.fit([], 4e-9, WIDTHS)


def test_check_error_is_model_less_run():
    truth = tank()
    expected = float(truth.frequency(7, 0.6, 0.5))
    errors = frequency.check_errors(truth, [Reading(7, 0.6, 0.5, expected - 5e6), Reading(7, 0.6, 0.5, expected + 3e6)])
    assert errors == pytest.approx([5e6, -3e6], abs=1)


def test_check_uses_the_tap_of_the_run():
    truth = tank()
    expected = float(truth.frequency(7, 0.9, 0.52))
    assert frequency.check_errors(truth, [Reading(7, 0.9, 0.52, expected)])[0] == pytest.approx(0, abs=1)


# model

def test_frequency_falls_with_code_and_vtune():
    found = model()
    grid = np.linspace(0.1, 1.1, 21)
    table_hz = np.array([found.frequency(code, grid) for code in range(8)])
    assert np.all(np.diff(table_hz, axis=0) < 0)
    assert np.all(np.diff(table_hz, axis=1) < 0)
    assert np.all(np.array([found.kvco(code, grid) for code in range(8)]) < 0)


def test_steepest_of_a_known_curve():
    # a span this small leaves f/2C nearly flat, so the steepest point is the curve's centre
    truth = tank(span=1e-12, centre=0.37, spread=0.2, widths=(46e-6, 0.0))
    volts, slope = model(truth).steepest(0)
    assert volts == pytest.approx(0.37, abs=1e-3)
    f, capacitance = truth.frequency(0, 0.37, 0.5), truth.capacitance(0, 0.37, 0.5)
    assert slope == pytest.approx(-f / (2 * capacitance) * 46e-6 * 1e-12 / 0.4, rel=1e-3)


@pytest.mark.parametrize("deep, shallow", [(0.3, 0.8), (0.8, 0.3)])
def test_steepest_takes_the_deeper_dip(deep, shallow):
    def kvco(volts):
        return -2 * np.exp(-((volts - deep) / 0.05) ** 2) - np.exp(-((volts - shallow) / 0.05) ** 2)
    volts, slope = frequency.steepest(kvco)
    assert volts == pytest.approx(deep, abs=1e-4)
    assert slope == pytest.approx(-2, rel=1e-3)


def test_steepest_at_an_end_of_the_range():
    volts, _ = frequency.steepest(lambda volts: -np.asarray(volts))
    assert volts == pytest.approx(1.1)
    volts, _ = frequency.steepest(lambda volts: np.asarray(volts))
    assert volts == pytest.approx(0.1)


def test_steepest_of_an_unfinished_curve_fails():
    with pytest.raises(MeasureError):
        frequency.steepest(lambda volts: np.full_like(np.asarray(volts, float), np.nan))


@pytest.mark.parametrize("errors", [(2e6, -7e6, 1e6), (7e6, -2e6, -1e6)])
def test_figures(errors):
    truth = tank()
    checked = [Reading(7, vtune, 0.5, 2.2e9, settle=0.1e6) for vtune in frequency.CHECK_VTUNE]
    found = model(truth, checked, errors).figures()
    assert found["f_high_ghz"] == pytest.approx(float(truth.frequency(0, 0.1, 0.5)) / 1e9)
    assert found["f_low_ghz"] == pytest.approx(float(truth.frequency(7, 1.1, 0.5)) / 1e9)
    assert found["f_high_ghz"] > found["f_low_ghz"]
    assert found["freq_check_c7_worst_mhz"] == pytest.approx(7)
    assert found["freq_check_c7_v060_mhz"] == pytest.approx(errors[1] / 1e6)
    assert found["freq_check_c7_rms_mhz"] == pytest.approx(np.sqrt(np.mean(np.square(errors))) / 1e6)
    assert found["c_bit2_ff"] == pytest.approx(450)
    assert found["kvco_max_c0_mhz_per_v"] > 0
    assert found["freq_cpu_s"] == pytest.approx(12.5)


def test_overlap_is_the_least_between_neighbouring_codes():
    found = model()
    gaps = [found.frequency(code + 1, 0.1) - found.frequency(code, 1.1) for code in range(7)]
    assert found.figures()["overlap_mhz"] == pytest.approx(min(gaps) / 1e6)


def test_curves_cover_every_code_and_serialise():
    curves = json.loads(json.dumps(model().curves()))
    assert sorted(curves["frequency_hz"]) == [str(code) for code in range(8)]
    assert len(curves["kvco_hz_per_v"]["7"]) == len(curves["vtune_v"])
    assert curves["vtune_v"][0] == pytest.approx(0.1) and curves["vtune_v"][-1] == pytest.approx(1.1)


def test_rms():
    assert frequency.rms([3.0, -4.0]) == pytest.approx(np.sqrt(12.5))
    with pytest.raises(MeasureError):
        frequency.rms([])


# runs

def end_cases():
    def slow(bank):
        nodes = {f"x1.xcore.{kind}{bit}": bank for bit in range(3) for kind in "pqm"}
        nodes.update({"x1.vdet": 0.2, "x1.xcore.t1": 0.5})
        return nodes
    c0 = SimpleNamespace(gate=0.35, slow=slow(0.59))
    c7 = SimpleNamespace(gate=0.42, slow=slow(0.0))
    c7.slow["x1.vdet"] = 0.25
    return {"c0": c0, "c7": c7}


def test_gate_in_proportion_to_the_code():
    points = end_cases()
    assert frequency.gate_for(points, 0) == pytest.approx(0.35)
    assert frequency.gate_for(points, 7) == pytest.approx(0.42)
    assert frequency.gate_for(points, 2) == pytest.approx(0.37)
    points["c0"], points["c7"] = points["c7"], points["c0"]
    assert frequency.gate_for(points, 2) == pytest.approx(0.40)


def test_slow_nodes_follow_each_bit():
    points = end_cases()
    slow = frequency.slow_for(points, 4)
    assert slow["x1.vdet"] == pytest.approx(0.25)
    assert slow["x1.xcore.p0"] == pytest.approx(0.59) and slow["x1.xcore.m1"] == pytest.approx(0.59)
    assert slow["x1.xcore.q2"] == pytest.approx(0.0)
    slow = frequency.slow_for(points, 3)
    assert slow["x1.vdet"] == pytest.approx(0.2)
    assert slow["x1.xcore.p0"] == pytest.approx(0.0) and slow["x1.xcore.q1"] == pytest.approx(0.0)
    assert slow["x1.xcore.m2"] == pytest.approx(0.59)
    with pytest.raises(MeasureError):
        frequency.slow_for({"c0": points["c0"]}, 3)


def test_staircase():
    assert frequency.staircase((0.1, 0.2, 0.3), 6e-9, 6e-9, 50e-12) == \
        "pwl(0 0.1000 6e-09 0.1000 6.05e-09 0.2000 1.2e-08 0.2000 1.205e-08 0.3000)"
    assert frequency.staircase((0.6,)) == "pwl(0 0.6000)"
    assert frequency.step_ends(3, 6e-9, 5e-9) == pytest.approx([6e-9, 11e-9, 16e-9])
    with pytest.raises(MeasureError):
        frequency.staircase((0.1, 0.2), 6e-9, 40e-12, 50e-12)
    with pytest.raises(MeasureError):
        frequency.staircase(())


class FakeCorner:
    """Returns a tank sine that steps in frequency at the staircase's ends."""

    def __init__(self, frequencies, first, hold):
        self.frequencies, self.first, self.hold = frequencies, first, hold
        self.bodies = {}

    def run(self, name, body):
        self.bodies[name] = body

    def raw(self, name):
        time = np.arange(0.0, self.first + self.hold * (len(self.frequencies) - 1) + 1e-12, 2e-12)
        index = np.clip(np.ceil((time - self.first) / self.hold), 0, len(self.frequencies) - 1).astype(int)
        step = np.asarray(self.frequencies)[index]
        phase = 2 * np.pi * np.cumsum(step) * 2e-12
        return [{"time": time, "v(x1.tp)": 0.6 + 0.4 * np.sin(phase), "v(x1.tn)": 0.6 - 0.4 * np.sin(phase),
                 "v(x1.xcore.t1)": 0.5 + 0.01 * index}]


def test_tuning_run_reads_each_level_at_its_end():
    frequencies = [2.63e9, 2.62e9, 2.55e9]
    corner = FakeCorner(frequencies, 6e-9, 6e-9)
    readings = frequency.tuning_run(corner, "frequency_test", 0, (0.1, 0.2, 0.3), 0.35, end_cases()["c0"].slow,
                                    first=6e-9, hold=6e-9)
    assert [reading.frequency for reading in readings] == pytest.approx(frequencies, rel=2e-4)
    assert [reading.vtune for reading in readings] == pytest.approx([0.1, 0.2, 0.3])
    assert [reading.tap for reading in readings] == pytest.approx([0.5, 0.51, 0.52], abs=1e-6)
    assert readings[0].amplitude == pytest.approx(0.8, rel=2e-3)
    body = corner.bodies["frequency_test"]
    assert "vtune vtunes 0 pwl(0 0.1000 6e-09" in body and "vtune vtunes 0 0.1\n" not in body
    assert "vforce x1.ng 0 0.35000" in body


def test_tuning_run_without_oscillation_fails():
    class Still(FakeCorner):
        def raw(self, name):
            plot = super().raw(name)[0]
            plot["v(x1.tp)"] = plot["v(x1.tn)"] = np.full_like(plot["time"], 0.6)
            return [plot]
    with pytest.raises(MeasureError):
        frequency.tuning_run(Still([2.6e9], frequency.FIRST, frequency.HOLD), "frequency_test", 0, (0.6,), 0.35, {})


@pytest.mark.parametrize("residuals, settles", [((0.1e6, -0.4e6), (0.2e6, -0.5e6)), ((-0.1e6, 0.4e6), (-0.5e6, 0.2e6))])
def test_worst_fit_error_of_code_0_and_settling_are_magnitudes(residuals, settles):
    found = model()
    found.fitted = [Reading(0, 0.1 * (index + 1), 0.5, 2.6e9, settle=settle) for index, settle in enumerate(settles)]
    found.fitted.append(Reading(4, 0.6, 0.5, 2.3e9, settle=0.0))
    found.residuals = np.array(residuals + (3e6,))
    figures = found.figures()
    assert figures["freq_fit_worst_mhz"] == pytest.approx(0.4)
    assert figures["freq_fit_rms_mhz"] == pytest.approx(np.sqrt((0.1 ** 2 + 0.4 ** 2) / 2))
    assert figures["freq_settle_mhz"] == pytest.approx(0.5)


def test_tuning_run_without_its_vtune_source_fails(monkeypatch):
    monkeypatch.setattr(frequency.loop, "sources", lambda code, vtune: "vtune vtunes 0 dc 0.1\n")
    with pytest.raises(SimulationError):
        frequency.tuning_run(FakeCorner([2.6e9], 6e-9, 6e-9), "frequency_test", 0, (0.1,), 0.35, {})
