import numpy as np
import pytest

from blandtail import measure
from blandtail.model import isf, phase_noise


def kicked_oscillator(frequency, amplitude, capacitance, kicks, stop, step=0.5e-12):
    """An ideal LC tank with charge kicks at given times; each kick moves the voltage by q / C.

    A lossless linear tank keeps any new amplitude, so its phase moves only at the kicks, by
    atan2 of the new state, which is the answer the measurement must find.
    """
    omega = 2 * np.pi * frequency
    time = np.arange(0, stop, step)
    voltage = np.empty_like(time)
    start, phase, size = 0.0, 0.0, amplitude
    edges = [(at, charge) for at, charge in sorted(kicks)] + [(stop, 0.0)]
    for at, charge in edges:
        inside = (time >= start) & (time < at)
        voltage[inside] = size * np.cos(omega * time[inside] + phase)
        angle = omega * at + phase
        real, imaginary = size * np.cos(angle) + charge / capacitance, size * np.sin(angle)
        size, phase = np.hypot(real, imaginary), np.arctan2(imaginary, real) - omega * at
        start = at
    return time, voltage


def test_phase_step_of_a_kicked_tank_is_its_known_sensitivity():
    frequency, amplitude, capacitance = 2.5e9, 0.4, 1e-12
    period = 1 / frequency
    plan, stop = phase_noise.schedule([("tp", 1e-15, 16, 16)], period, start=5e-9)
    time, voltage = kicked_oscillator(frequency, amplitude, capacitance, [(item.at, item.charge) for item in plan],
                                      stop + 0.5e-9)
    edges = np.sort(np.concatenate([measure.crossings(time, voltage), measure.crossings(time, voltage, rising=False)]))
    steps = isf.phase_steps(edges, [item.at for item in plan], stop, phase_noise.READ_DELAY, period)
    for item, step in zip(plan, steps):
        item.phase = isf.oscillation_phase(time, voltage, item.at)
        item.step = step
    series = phase_noise.series_of(plan, "tp")
    # phase zero at the rising crossing: the kick advances the phase by q cos(theta) / (C A)
    assert series.cosine[0] == pytest.approx(1 / (capacitance * amplitude), rel=0.01)
    assert abs(series.mean) < 0.01 / (capacitance * amplitude)
    assert abs(series.sine[0]) < 0.01 / (capacitance * amplitude)
    assert series.harmonic(2) < 0.01 / (capacitance * amplitude)


def test_phase_steps_sign_and_size():
    period = 400e-12
    edges = np.arange(0, 40e-9, period / 2)
    times = [10e-9, 20e-9]
    # early crossings after the first: an advance; late after the second: a retard
    shifted = np.where(edges > 10e-9, edges - 0.01 * period, edges)
    shifted = np.where(edges > 20e-9, shifted + 0.03 * period, shifted)
    steps = isf.phase_steps(shifted, times, 30e-9, 6e-9, period)
    assert steps[0] == pytest.approx(2 * np.pi * 0.01, rel=1e-6)
    assert steps[1] == pytest.approx(-2 * np.pi * 0.03, rel=1e-6)


def test_phase_steps_are_not_moved_by_a_slow_drift():
    period = 400e-12
    count = np.arange(200)
    # the period creeps by 1e-5 over the run; a step of 0.02 periods at 30 ns
    edges = count * period / 2 * (1 + 1e-5 * count / 200)
    edges = np.where(edges > 30e-9, edges - 0.02 * period, edges)
    steps = isf.phase_steps(edges, [30e-9], 38e-9, 6e-9, period)
    assert steps[0] == pytest.approx(2 * np.pi * 0.02, rel=0.02)


def test_phase_steps_need_crossings_on_both_sides():
    edges = np.arange(0, 10.5e-9, 200e-12)
    with pytest.raises(measure.MeasureError):
        isf.phase_steps(edges, [10e-9], 10.4e-9, 6e-9, 400e-12)
    with pytest.raises(measure.MeasureError):
        isf.phase_steps(edges, [5e-9, 4e-9], 10e-9, 1e-9, 400e-12)


def test_oscillation_phase_of_a_sine():
    time = np.arange(0, 4e-9, 1e-12)
    signal = np.sin(2 * np.pi * 1e9 * time)  # rising crossings at whole ns
    assert isf.oscillation_phase(time, signal, 2.25e-9) == pytest.approx(np.pi / 2, abs=0.01)
    assert isf.oscillation_phase(time, signal, 3.75e-9) == pytest.approx(1.5 * np.pi, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_fourier_recovers_a_known_series_from_uneven_phases(order):
    phases = np.sort(np.random.default_rng(3).uniform(0, 2 * np.pi, 16))
    phases = np.concatenate([phases, np.linspace(0, 2 * np.pi, 8, endpoint=False)])[::order]
    values = 1 + 2 * np.cos(phases) - 0.5 * np.sin(2 * phases) + 0.25 * np.cos(3 * phases + 1)
    series = isf.fourier(phases, values, 4)
    assert series.mean == pytest.approx(1)
    assert series.harmonic(1) == pytest.approx(2)
    assert series.harmonic(2) == pytest.approx(0.5)
    assert series.harmonic(3) == pytest.approx(0.25)
    assert series(np.array([0.3]))[0] == pytest.approx(1 + 2 * np.cos(0.3) - 0.5 * np.sin(0.6) + 0.25 * np.cos(1.9))
    assert series.shifted(np.pi)(np.array([0.3]))[0] == pytest.approx(series(np.array([0.3 + np.pi]))[0])


def test_fourier_takes_phases_past_a_whole_turn():
    phases = np.radians(np.concatenate([np.arange(173, 316, 20.3), np.arange(173, 316, 20.3) + 180]))
    series = isf.fourier(phases, 1 + 0.5 * np.cos(2 * phases), 3)
    assert series.harmonic(2) == pytest.approx(0.5)


def test_fourier_refuses_bunched_or_few_samples():
    with pytest.raises(measure.MeasureError):
        isf.fourier(np.linspace(0, np.pi, 16), np.ones(16), 3)
    with pytest.raises(measure.MeasureError):
        isf.fourier(np.linspace(0, 2 * np.pi, 6, endpoint=False), np.ones(6), 3)


def test_white_noise_takes_the_mean_square_sensitivity():
    phases = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    series = isf.fourier(phases, 0.5 + np.cos(phases) + 0.3 * np.sin(2 * phases), 3)
    density = 2e-24
    # Parseval: the mean of h^2 is 0.25 + 0.5 + 0.045
    assert isf.sideband_density(series, density, [density] * 3) == pytest.approx(0.795 * density)
    # a noise only near the offset meets the mean alone
    assert isf.sideband_density(series, density, [0, 0, 0]) == pytest.approx(0.25 * density)
    assert isf.sideband_density(series, 0, [0, density, 0]) == pytest.approx(0.045 * density)


def test_cyclostationary_noise():
    phases = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    sensitivity = 1 + np.cos(phases)
    on = np.where(np.cos(phases) > 0, 4e-24, 0.0)
    # white part: the mean of h^2 S over the half cycle that conducts
    assert isf.cyclostationary_density(sensitivity, on, np.zeros(32)) == pytest.approx(np.mean(sensitivity ** 2 * on))
    # flicker with a constant size: the mean of h, squared
    assert isf.cyclostationary_density(sensitivity, np.zeros(32), np.full(32, 1e-20)) == pytest.approx(1e-20)
    with pytest.raises(measure.MeasureError):
        isf.cyclostationary_density(sensitivity, -on, np.zeros(32))


def test_single_sideband_of_known_densities():
    assert isf.ssb_dbc((2 * np.pi * 1e6) ** 2 * 2e-12, 1e6) == pytest.approx(-120.0)
    assert isf.frequency_noise_dbc(1e8, 1e-18, 1e6) == pytest.approx(10 * np.log10(5e-15))
    assert isf.power_sum_dbc([-120.0, -120.0]) == pytest.approx(-120 + 10 * np.log10(2))
    with pytest.raises(measure.MeasureError):
        isf.ssb_dbc(0.0, 1e6)
    with pytest.raises(measure.MeasureError):
        isf.power_sum_dbc([])


def test_white_density_integrates_to_its_rms():
    frequency = np.linspace(1e5, 1e7, 50)
    assert isf.integrated_rms(frequency, np.full(50, 4e-18)) == pytest.approx(np.sqrt(4e-18 * (1e7 - 1e5)))
    with pytest.raises(measure.MeasureError):
        isf.integrated_rms(frequency[::-1], np.full(50, 4e-18))


def test_pulses_carry_their_charge():
    plan, _ = phase_noise.schedule([("x1.tp", 20e-15, 2, 16), ("x1.cs", 5e-15, 1, 16)], 400e-12)
    lines = phase_noise.pulses(plan).splitlines()
    assert len(lines) == 2
    for line, charge in zip(lines, (40e-15, 5e-15)):
        values = np.array(line[line.index("pwl(") + 4:-1].split(), float)
        time, current = values[0::2], values[1::2]
        assert np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)) == pytest.approx(charge, rel=0.06)


def test_schedule_spreads_the_phases():
    period = 400e-12
    plan, stop = phase_noise.schedule([("a", 1e-15, 16, 16), ("b", 1e-15, 12, 12)], period)
    times = np.array([item.at for item in plan])
    assert np.all(np.diff(times) > phase_noise.READ_DELAY + phase_noise.READ_WIDTH)
    assert np.allclose((times[:16] - times[0]) / period % 1, np.arange(16) / 16, atol=1e-9)
    assert np.allclose((times[16:] - times[16]) / period % 1, np.arange(12) / 12, atol=1e-9)
    assert stop > times[-1]


NETLIST = """* core
.subckt core VDD VSS TP TN CS VTUNE B0 B1 B2 VBK VAREF
X2 CS TP TN VSS sg13_lv_nmos w=0.00024 l=0.13u ng=48
X4 CS TN TP VSS sg13_lv_nmos w=0.00024 l=0.13u ng=48
X285 g0p VSS VSS rhigh l=3.6u w=1u
X321 g1p t1 VSS rhigh l=3.6u w=1u
X300 g0n VSS VSS rhigh l=3.6u w=1u
X301 g1n t1 VSS rhigh l=3.6u w=1u
X63 t1 net_1 VSS rhigh l=44.5u w=0.5u
.ends core
"""


def test_netlist_finds_the_pair_half_and_gate_resistors():
    devices = phase_noise.pair_devices(NETLIST)
    assert [nodes[:3] for nodes, _ in devices] == [["cs", "tn", "tp"]]
    gates = phase_noise.gate_resistors(NETLIST)
    assert [nodes[:2] for nodes, _, _ in gates["g0p"]] == [["g0p", "vss"]]
    assert [nodes[:2] for nodes, _, _ in gates["g1p"]] == [["g1p", "t1"]]
    assert phase_noise.excluded_prefixes(NETLIST) == tuple(f"onoise_n.x1.xcore.x{n}." for n in ("285", "300", "301", "321"))


def test_netlist_without_core_or_pair_fails():
    with pytest.raises(phase_noise.SimulationError):
        phase_noise.pair_devices("* nothing\n")
    with pytest.raises(phase_noise.SimulationError):
        phase_noise.pair_devices(NETLIST.replace("X4 CS TN TP", "X4 CS VSS TP"))


def test_missing_or_garbled_pulse_run_fails(tmp_path):
    from pathlib import Path

    from blandtail import rawfile, spice

    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    here = spice.Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                         "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt",
                         "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})
    with pytest.raises(spice.SimulationError):
        here.raw("pn_isf")
    garbled = Path(__file__).parent / "cases" / "garbled_raw.txt"
    (tmp_path / "pn_isf.raw").write_bytes(garbled.read_bytes())
    with pytest.raises(rawfile.RawFileError):
        here.raw("pn_isf")
