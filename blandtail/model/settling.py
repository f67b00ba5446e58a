"""Amplitude after enable at the end cases, through fast-start, the loop's saturated phase and the
linear loop.

While FS is high the pre-charge copy holds the filter node (NG) at the preset gate, the V-to-I is
off and the OTA charges VCTRL alone. When FS falls the filter node follows the mirror's input gate
(GIN) through Rf and Cf, and GIN follows VCTRL through the V-to-I and the input branch. The model
has two states, VCTRL and the filter node:

    C dVCTRL/dt = Iota(VDET) - Iota(Vhold(VCTRL))
    tau dNG/dt  = GIN(VCTRL) - NG

Iota is the OTA's output current against the hold node with VCTRL held at its operating value.
Vhold(VCTRL) is the hold-node voltage at which the OTA would keep VCTRL still, from the loop path's
.dc transfer, so the second term stands for the OTA's output conductance and goes to the OTA's
full current at the ends of its output range, where VCTRL stops. GIN(VCTRL) comes from the same
transfer. The tail current follows the filter node through the mirror's transfer, the amplitude
follows the tail current through the case's forced run and a forced run at the preset gate, and the hold node is the
detector's transfer of that amplitude. The VCTRL capacitance and the filter's time constant come
from one .ac of the loop path at the case's operating point, so the model's linear loop has the
OTA pole and the filter pole of that .ac and the gains of the .dc transfer.

What the model leaves out:

- start-up itself (32 to 75 ns) and the hold node's settling: the OTA sees the preset amplitude
  from enable, and VCTRL starts at the bottom of its range, since nothing charges it while EN is
  low
- the core envelope, the detector hold node, the V-to-I and the input branch, whose poles lie far
  above the OTA's and which are taken as instant (the hold-node and core poles are in the settle
  bench's loop gain)
- the OTA's current away from the operating VCTRL, where it is split into a hold-node term and a
  VCTRL term, which is exact along the .dc transfer and at the operating VCTRL
- the change of Cf with its gate voltage, since Cf is a MOS capacitor whose capacitance is taken
  at the operating point, and the leakage of the open Rf shorting switch
- the pre-charge error and the switch charge at FS fall
- the core's swing between the forced run's current and the preset's, taken straight between the
  two runs
"""

import resource
from dataclasses import dataclass
from typing import Callable

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from .. import loop, measure
from ..measure import MeasureError

FAST_START = 100e-9
WINDOW = 50e-6
STEP = 10e-9
BAND = 0.10

# readings of the recorded 25 us closed-loop runs
READINGS = (1e-6, 5e-6, 10e-6, 20e-6)
RECORD_END = 25e-6

# hold-node span of the OTA's current sweep either side of the replica
OTA_SPAN = 0.3
OTA_STEP = 2e-3
CURVE_STEP = 50e-9

# forced run at the preset gate; the swing settles within a few envelope time constants of the kick
PRESET_STOP = 20e-9


def one_pole_hz(frequency, response):
    """Frequency at which the phase has fallen 45 degrees from 0 or 180 degrees, whichever is nearer
    the phase at the lowest frequency."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if len(frequency) < 2 or len(frequency) != len(response) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a pole needs rising frequencies, one response each")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("the response has a zero or an unreadable value")
    phase = np.unwrap(np.angle(response))
    lag = -np.degrees(phase - np.pi * np.round(phase[0] / np.pi))
    past = np.nonzero(lag >= 45)[0]
    if len(past) == 0:
        raise MeasureError(f"the phase falls by only {lag.max():.1f} degrees up to {frequency[-1]:.3g} Hz")
    index = past[0]
    share = (45 - lag[index - 1]) / (lag[index] - lag[index - 1])
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


def settling_time(time, value, final, band=BAND):
    """Time after which the value stays within the band around its final value.

    The value is interpolated between samples to the edge of the band that it last left. A value
    inside the band at every sample settles at the first one. A value outside it at the last sample
    never settles and fails.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 2 or len(time) != len(value) or np.any(np.diff(time) <= 0):
        raise MeasureError("settling needs rising times, one value each")
    if not np.all(np.isfinite(value)) or not np.isfinite(final) or final <= 0:
        raise MeasureError("settling needs finite values and a positive final value")
    outside = np.nonzero(np.abs(value / final - 1) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"{100 * abs(value[-1] / final - 1):.1f}% from the final value at {time[-1]:.3g} s, "
                           f"outside the {100 * band:g}% band")
    edge = final * (1 + band if value[last] > final else 1 - band)
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + share * (time[last + 1] - time[last]))


def core_amplitude(current, run_current, run_amplitude, preset_current=None, preset_amplitude=float("nan")):
    """Amplitude of the core at a tail current, through zero, the forced run and the preset's run.

    Straight between the points and on along the last segment past them. The swing falls below
    proportion as it grows (1.04 V at ff_hot's preset current, where proportion gives 1.15 V),
    so without the preset's run the line through the forced run alone is taken.
    """
    if not (run_current > 0 and run_amplitude > 0):
        raise MeasureError("the forced run must have a positive current and amplitude")
    currents, amplitudes = [0.0, run_current], [0.0, run_amplitude]
    if preset_current is not None and np.isfinite(preset_amplitude):
        if not (preset_current > 0 and preset_amplitude > 0) or np.isclose(preset_current, run_current):
            raise MeasureError("the preset's run must have its own positive current and amplitude")
        currents.append(preset_current)
        amplitudes.append(preset_amplitude)
    order = np.argsort(currents)
    currents, amplitudes = np.asarray(currents)[order], np.asarray(amplitudes)[order]
    if current <= currents[-1]:
        return float(np.interp(current, currents, amplitudes))
    slope = (amplitudes[-1] - amplitudes[-2]) / (currents[-1] - currents[-2])
    return float(amplitudes[-1] + slope * (current - currents[-1]))


def worst(times):
    """(tag, time) of the slowest case."""
    if not times:
        raise MeasureError("no settling time to pick from")
    if not all(np.isfinite(value) for value in times.values()):
        raise MeasureError(f"a settling time is not a number: {times}")
    return max(times.items(), key=lambda item: item[1])


def _falling(values, name):
    """Values that must fall along a sweep, with wobbles under 2% of their span flattened."""
    values = np.asarray(values, float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} has an unreadable value")
    lowest = np.minimum.accumulate(values)
    if np.max(values - lowest) > 0.02 * (values.max() - values.min()):
        raise MeasureError(f"{name} does not fall along the sweep")
    return lowest


def _rising_in(x, *columns):
    """The points at which x first reaches each new value, so that x rises strictly."""
    keep = np.concatenate(([True], np.diff(x) > 0))
    return (x[keep],) + tuple(column[keep] for column in columns)


@dataclass
class Case:
    """One end case as its block runs give it.

    The loop path's .dc transfer (vdet, vctrl, gate, current) is the one that loop.transfer takes,
    the tail current into CS. The OTA's current sweep was taken with VCTRL held at its value at
    operating_vdet, where the .ac gave the two time constants.
    """
    vdet: np.ndarray
    vctrl: np.ndarray
    gate: np.ndarray
    current: np.ndarray
    ota_vdet: np.ndarray
    ota_current: np.ndarray
    operating_vdet: float
    vctrl_tau: float
    filter_tau: float
    preset_gate: float
    preset_current: float
    run_amplitude: float
    run_current: float
    detector: Callable
    preset_swing: float = float("nan")

    def __post_init__(self):
        columns = [np.asarray(values, float) for values in (self.vdet, self.vctrl, self.gate, self.current)]
        if len({len(values) for values in columns}) != 1 or len(columns[0]) < 8:
            raise MeasureError("the loop path's transfer needs 8 or more points, a value of each a point")
        if len(self.ota_vdet) != len(self.ota_current) or len(self.ota_vdet) < 8:
            raise MeasureError("the OTA's sweep needs 8 or more points, a current each")
        scalars = (self.vctrl_tau, self.filter_tau, self.preset_current, self.run_amplitude, self.run_current)
        if not all(np.isfinite(value) and value > 0 for value in scalars):
            raise MeasureError(f"time constants, currents and the run's amplitude must be positive: {scalars}")
        if not callable(self.detector):
            raise MeasureError("no detector transfer")

        # loop path in hold-node order, every column falling as the hold node rises
        order = np.argsort(columns[0])
        vdet = columns[0][order]
        vctrl, gate, current = (_falling(values[order], name) for values, name in
                                zip(columns[1:], ("VCTRL", "the gate", "the tail current")))
        if not vdet[0] < self.operating_vdet < vdet[-1]:
            raise MeasureError(f"the operating hold node {self.operating_vdet:.4f} V lies outside the transfer")
        self._vdet, self._vctrl = vdet, vctrl
        self.bottom, self.top = float(vctrl[-1]), float(vctrl[0])
        self._by_vctrl = _rising_in(vctrl[::-1], vdet[::-1], gate[::-1])

        # mirror, with the preset as one more point of it
        gates = np.append(gate, self.preset_gate)
        currents = np.append(current, self.preset_current)
        order = np.argsort(gates)
        self._mirror = _rising_in(gates[order], -_falling(-currents[order], "the tail current against the gate"))
        if len(self._mirror[0]) < 2:
            raise MeasureError("the mirror's transfer needs two gate voltages or more")

        order = np.argsort(self.ota_vdet)
        ota_vdet = np.asarray(self.ota_vdet, float)[order]
        self._ota = (ota_vdet, _falling(np.asarray(self.ota_current, float)[order], "the OTA's current"))

        # VCTRL capacitance that gives the .ac's OTA pole with the model's own output conductance
        low, high = self.operating_vdet - 2e-3, self.operating_vdet + 2e-3
        transconductance = (self.ota(low) - self.ota(high)) / (high - low)
        gain = (self.static_vctrl(low) - self.static_vctrl(high)) / (high - low)
        if transconductance <= 0 or gain <= 0:
            raise MeasureError("the OTA's current and VCTRL must fall as the hold node rises")
        self.vctrl_cap = transconductance * self.vctrl_tau / gain

    def amplitude(self, gate):
        return core_amplitude(float(np.interp(gate, *self._mirror)), self.run_current, self.run_amplitude,
                              self.preset_current, self.preset_swing)

    def ota(self, vdet):
        return float(np.interp(vdet, *self._ota))

    def static_vctrl(self, vdet):
        return float(np.interp(vdet, self._vdet, self._vctrl))

    def holding_vdet(self, vctrl):
        """Hold-node voltage at which the OTA would keep VCTRL still."""
        return float(np.interp(vctrl, self._by_vctrl[0], self._by_vctrl[1]))

    def input_gate(self, vctrl):
        """GIN, where the filter node settles, for a VCTRL."""
        return float(np.interp(vctrl, self._by_vctrl[0], self._by_vctrl[2]))

    def commanded_gate(self, gate):
        """Gate that the loop commands when the filter node stands at this gate."""
        return self.input_gate(self.static_vctrl(self.detector(self.amplitude(gate))))

    @property
    def preset_amplitude(self):
        return self.amplitude(self.preset_gate)

    def final_gate(self):
        low, high = self._mirror[0][0], self._mirror[0][-1]

        def error(gate):
            return gate - self.commanded_gate(gate)

        if error(low) * error(high) > 0:
            raise MeasureError(f"no loop equilibrium between gate {low:.3f} and {high:.3f} V")
        return float(brentq(error, low, high, xtol=1e-7))

    def loop_gain(self, gate, span=1e-3):
        """DC gain around the loop at a filter-node voltage."""
        return -(self.commanded_gate(gate + span) - self.commanded_gate(gate - span)) / (2 * span)

    def rates(self, time, state, fast_start=False):
        vctrl, gate = state
        vdet = self.detector(self.amplitude(gate))
        charge = self.ota(vdet) - self.ota(self.holding_vdet(vctrl))

        # VCTRL stops at the ends of the OTA's output range
        if (vctrl >= self.top and charge > 0) or (vctrl <= self.bottom and charge < 0):
            charge = 0.0
        if fast_start:
            return [charge / self.vctrl_cap, 0.0]
        return [charge / self.vctrl_cap, (self.input_gate(vctrl) - gate) / self.filter_tau]

    def response(self, stop=WINDOW, step=STEP):
        """(time after enable from FS fall, VCTRL, filter node, amplitude)."""
        state = [self.bottom, self.preset_gate]
        held = solve_ivp(self.rates, (0.0, FAST_START), state, args=(True,), max_step=5e-9, rtol=1e-7, atol=1e-9)
        if not held.success:
            raise MeasureError(f"fast-start integration failed: {held.message}")
        time = np.arange(FAST_START, stop + step / 2, step)
        run = solve_ivp(self.rates, (FAST_START, time[-1]), held.y[:, -1], t_eval=time, max_step=50e-9,
                        rtol=1e-7, atol=1e-9)
        if not run.success:
            raise MeasureError(f"loop integration failed: {run.message}")
        vctrl, gate = run.y
        amplitude = np.array([self.amplitude(value) for value in gate])

        # the OTA's current is known only over its sweep
        vdet = np.array([self.detector(value) for value in amplitude])
        if vdet.min() < self._ota[0][0] or vdet.max() > self._ota[0][-1]:
            raise MeasureError(f"the hold node reaches {vdet.min():.3f} to {vdet.max():.3f} V, outside the "
                               f"OTA's sweep of {self._ota[0][0]:.3f} to {self._ota[0][-1]:.3f} V")
        return time, vctrl, gate, amplitude


@dataclass
class Result:
    time: np.ndarray
    amplitude: np.ndarray
    preset: float
    final: float
    settling: float
    settling_at_record_end: float
    loop_gain: float
    crossover: float
    phase_margin: float


def solve(case):
    time, _, gate, amplitude = case.response()
    final_gate = case.final_gate()
    final = case.amplitude(final_gate)

    # as the recorded runs read it, against the amplitude at 25 us
    recorded = time <= RECORD_END + STEP / 2
    at_end = float(np.interp(RECORD_END, time, amplitude))

    gain = case.loop_gain(final_gate)
    frequency = np.logspace(1, 8, 1401)
    path = gain / (1 + 2j * np.pi * frequency * case.vctrl_tau) / (1 + 2j * np.pi * frequency * case.filter_tau)
    crossover, margin, _ = measure.loop_margins(frequency, path)
    return Result(time=time, amplitude=amplitude, preset=case.preset_amplitude, final=final,
                  settling=settling_time(time, amplitude, final),
                  settling_at_record_end=settling_time(time[recorded], amplitude[recorded], at_end),
                  loop_gain=gain, crossover=crossover, phase_margin=margin)


class SettlingModel:
    """Amplitude against time after enable, and the settling time, of each end case.

    Times count from enable. The curves begin at FS fall with the preset amplitude, since start-up
    is the startup bench's, and the settling time can be no earlier than FS fall.
    """

    def __init__(self, cases, cpu_seconds=float("nan")):
        if not cases:
            raise MeasureError("no end case to model")
        self.cases = cases
        self.results = {tag: solve(case) for tag, case in cases.items()}
        self.cpu_seconds = cpu_seconds

    def figures(self):
        found = {}
        for tag, result in self.results.items():
            case = self.cases[tag]
            found[f"settle_{tag}_us"] = 1e6 * result.settling
            found[f"amp_preset_{tag}_vpk"] = result.preset
            found[f"amp_final_{tag}_vpk"] = result.final
            for moment in READINGS:
                found[f"env_{tag}_{moment * 1e6:g}us_vpk"] = float(np.interp(moment, result.time, result.amplitude))
            found[f"settle_25us_{tag}_us"] = 1e6 * result.settling_at_record_end
            found[f"tail_preset_{tag}_ma"] = 1e3 * case.preset_current
            found[f"filter_tau_{tag}_us"] = 1e6 * case.filter_tau
            found[f"vctrl_cap_{tag}_pf"] = 1e12 * case.vctrl_cap
            found[f"loop_gain_{tag}"] = result.loop_gain
            found[f"loop_ugf_{tag}_khz"] = result.crossover / 1e3
            found[f"loop_pm_{tag}_deg"] = result.phase_margin
        found["settle_us"] = 1e6 * worst({tag: result.settling for tag, result in self.results.items()})[1]
        return found

    def curves(self):
        first = next(iter(self.results.values()))
        stride = int(round(CURVE_STEP / STEP))
        found = {"settling_time_us": [round(1e6 * value, 6) for value in first.time[::stride]]}
        for tag, result in self.results.items():
            found[f"settling_amp_{tag}_vpk"] = [round(float(value), 6) for value in result.amplitude[::stride]]
        return found


def _cpu():
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def measure_case(corner, tag, point, detector):
    """A case's block runs: one .ac of the loop path with the preset after it, and the OTA's current.

    The .ac and the preset share the top level with the tank held at the forced run's CS voltage
    and the hold node and replica held at the case's operating point. The preset is the .op that
    follows with FS high. The OTA's current is a .dc of the hold node with VCTRL held.
    """
    sweep = point.sweep
    vdet = point.slow["x1.vdet"]
    held = loop._held_loop(point.code, point.vtune, point.run.vrep, vdet, point.run.cs)
    name = f"settling_{tag}"

    corner.run(f"{name}_ac", held + f"""
.control
ac dec 40 100 10meg
write {name}_ac.raw v(x1.vctrl) i(vcs)
alter vfs dc = {corner.vdd:.4f}
op
write {name}_fs.raw v({loop.GATE}) i(vcs)
.endc
""")
    ac = corner.raw(f"{name}_ac")[-1]
    frequency, vctrl = np.real(ac["frequency"]), ac["v(x1.vctrl)"]
    preset = corner.raw(f"{name}_fs")[-1]

    corner.run(f"{name}_ota", held + f"""
vctrlheld x1.vctrl 0 {sweep.at(vdet, sweep.vctrl):.5f}
.control
dc vdet {point.run.vrep - OTA_SPAN:.5f} {point.run.vrep + OTA_SPAN:.5f} {OTA_STEP:g}
write {name}_ota.raw v(x1.vdet) i(vctrlheld)
.endc
""")
    ota = corner.raw(f"{name}_ota")[-1]

    # the swing at the preset current, which proportion to the forced run overstates
    preset_gate = float(np.real(preset[f"v({loop.GATE})"][0]))
    swing = loop.forced_run(corner, f"{name}_preset", preset_gate, point.code, point.vtune, stop=PRESET_STOP,
                            slow=point.slow, settled=False)

    return Case(vdet=sweep.vdet, vctrl=sweep.vctrl, gate=sweep.gate, current=sweep.current,
                ota_vdet=np.real(ota["v(x1.vdet)"]), ota_current=np.real(ota["i(vctrlheld)"]),
                operating_vdet=vdet,
                vctrl_tau=1 / (2 * np.pi * one_pole_hz(frequency, vctrl)),
                filter_tau=1 / (2 * np.pi * one_pole_hz(frequency, -ac["i(vcs)"] / vctrl)),
                preset_gate=preset_gate, preset_current=-float(np.real(preset["i(vcs)"][0])),
                run_amplitude=point.run.amplitude, run_current=point.run_current, detector=detector,
                preset_swing=swing.amplitude)


def characterise(corner, points, detector):
    """The settling model of the end cases from their quick points and detector transfers.

    detector[tag](amplitude) gives the hold-node voltage of a differential peak amplitude.
    """
    missing = set(points) - set(detector)
    if missing:
        raise MeasureError(f"no detector transfer for {sorted(missing)}")
    start = _cpu()
    cases = {tag: measure_case(corner, tag, point, detector[tag]) for tag, point in points.items()}
    return SettlingModel(cases, cpu_seconds=_cpu() - start)
