import numpy as np
import pytest

from blandtail import loop, measure
from blandtail.spice import SimulationError

F0 = 2.4e9
STEP = 5e-12


def waveform(stop, start_vdet, end_vdet, tau):
    """A plot of a forced run: a 0.8 V tank and a hold node that approaches its end value with tau."""
    time = np.arange(0, stop + STEP / 2, STEP)
    tank = 0.8 * np.sin(2 * np.pi * F0 * time)
    ripple = 0.002 * np.sin(2 * np.pi * F0 * time + 0.4)
    plot = {"time": time, "v(x1.tp)": 0.6 + tank / 2, "v(x1.tn)": 0.6 - tank / 2,
            "v(x1.vdet)": end_vdet + (start_vdet - end_vdet) * np.exp(-time / tau) + ripple}
    for node in ("x1.cs",) + loop.SLOW_NODES:
        plot.setdefault(f"v({node})", np.full_like(time, 0.3))
    return plot


def test_hold_drift_of_a_first_order_approach():
    plot = waveform(40e-9, 0.150, 0.128, 11e-9)
    tank = plot["v(x1.tp)"] - plot["v(x1.tn)"]
    moved, heading = measure.hold_drift(plot["time"], tank, plot["v(x1.vdet)"], 40e-9)
    expected = 0.022 * (np.exp(-35 / 11) - np.exp(-25 / 11))
    assert moved == pytest.approx(expected, abs=0.1e-3)
    assert heading == pytest.approx(0.128, abs=0.2e-3)


def test_hold_drift_needs_three_spans():
    plot = waveform(20e-9, 0.150, 0.128, 11e-9)
    tank = plot["v(x1.tp)"] - plot["v(x1.tn)"]
    with pytest.raises(measure.MeasureError):
        measure.hold_drift(plot["time"], tank, plot["v(x1.vdet)"], 20e-9)


class Runs:
    """Stands for ngspice: each run's hold node starts where it is told and settles with tau."""

    def __init__(self, end_vdet, tau):
        self.end_vdet, self.tau, self.names = end_vdet, tau, []

    def __call__(self, corner, name, gate, code, vtune, vdd, stop, slow, step, swing, settled=True, frequency=None):
        self.names.append(name)
        plot = waveform(stop, slow["x1.vdet"], self.end_vdet, self.tau)
        return plot, plot["time"], plot["v(x1.tp)"] - plot["v(x1.tn)"], stop


def test_settled_run_is_read_once(monkeypatch):
    runs = Runs(0.128, 11e-9)
    monkeypatch.setattr(loop, "_forced", runs)
    point = loop.forced_run(None, "case", 0.5, 0, 0.1, stop=40e-9, slow={"x1.vdet": 0.132})
    assert runs.names == ["case"]
    assert abs(point.hold_moved) <= loop.HOLD_SETTLED
    assert point.vdet == pytest.approx(0.128, abs=0.3e-3)


def test_moving_hold_node_runs_again_from_where_it_heads(monkeypatch):
    runs = Runs(0.128, 18e-9)
    monkeypatch.setattr(loop, "_forced", runs)
    point = loop.forced_run(None, "case", 0.5, 0, 0.1, slow={"x1.vdet": 0.180})
    assert runs.names == ["case", "case_again1"]
    assert point.name == "case_again1" and point.runs == 2
    assert abs(point.hold_moved) <= loop.HOLD_SETTLED


class Drifting(Runs):
    """A hold node that falls 1 mV every 10 ns wherever it starts."""

    def __call__(self, corner, name, gate, code, vtune, vdd, stop, slow, step, swing, settled=True, frequency=None):
        plot, time, tank, end = super().__call__(corner, name, gate, code, vtune, vdd, stop, slow, step, swing, settled, frequency)
        plot["v(x1.vdet)"] = slow["x1.vdet"] - 1e5 * time
        return plot, time, tank, end


def test_hold_node_that_never_settles_fails(monkeypatch):
    runs = Drifting(0.128, 11e-9)
    monkeypatch.setattr(loop, "_forced", runs)
    with pytest.raises(SimulationError):
        loop.forced_run(None, "case", 0.5, 0, 0.1, slow={"x1.vdet": 0.180})
    assert len(runs.names) == loop.HOLD_RETRIES + 1


def test_unread_hold_node_is_not_checked(monkeypatch):
    runs = Drifting(0.128, 11e-9)
    monkeypatch.setattr(loop, "_forced", runs)
    loop.forced_run(None, "case", 0.5, 0, 0.1, slow={"x1.vdet": 0.180}, settled=False)
    assert runs.names == ["case"]
