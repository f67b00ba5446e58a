from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import measure
from .spice import ROOT, SimulationError

GATE = "x1.xtail.ng"
INPUT_GATE = "x1.xtail.gin"
TAIL_SOURCE = "x1.xtail.so0"
KICK_TIME = 0.2e-9
DIVIDER = ROOT / "benches" / "divider.inc"

# Whole-circuit transients: trapezoidal steps of at most 10 ps (37 a period at 2.7 GHz). Against
# gear at 5 ps on the same forced runs at ss_cold, codes 0 and 7, they gave the amplitude within
# 0.2%, the frequency within 0.05% and the envelope and hold-node time constants within 1.3%, in
# half the time points.
TRANSIENT = """.options method=trap reltol=3e-4
.control
tran 10p {stop:.4g} 0 10p"""

# code 0 at the top of its band and code 7 at the bottom of its own
END_CASES = {"c0": (0, 0.1), "c7": (7, 1.1)}


def sources(code, vtune):
    """Bench sources and the divider load around the top level, enabled and out of fast-start."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    return f"""
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
rib vdd ibias 1meg
cib vdd ibias 0.2p
vref vrefs 0 0.8
rref vrefs varef 10k
vtune vtunes 0 {vtune}
rtune vtunes vtune 1k
ven ens 0 {{vdd}}
ren ens en 200
vfs fss 0 0
rfs fss fs 200
vb0 b0s 0 {{vdd*{bits[0]}}}
rb0 b0s b0 200
vb1 b1s 0 {{vdd*{bits[1]}}}
rb1 b1s b1 200
vb2 b2s 0 {{vdd*{bits[2]}}}
rb2 b2s b2 200
.include {DIVIDER}
x1 vdd 0 en fs b0 b1 b2 vtune ibias varef outp outn blandtail
"""


def kick(size=0.1):
    """A differential charge kick into the tank, so that a run starts oscillating at once."""
    return f"""
vkick kick 0 pulse(0 {size} {KICK_TIME} 50p 50p 1 2)
ckp kick x1.tp 100f
vkickn kickn 0 pulse(0 {-size} {KICK_TIME} 50p 50p 1 2)
ckn kickn x1.tn 100f
"""


@dataclass
class Point:
    gate: float
    amplitude: float
    frequency: float
    vdet: float
    vrep: float
    cs: float
    envelope_tau: float
    hold_tau: float


@dataclass
class Equilibrium:
    gate: float
    amplitude: float
    frequency: float
    vdet: float
    vrep: float
    vctrl: float
    tail_current: float
    cs: float
    current_per_gate: float
    amplitude_per_gate: float
    vdet_per_amplitude: float
    code: int
    sweep: object = None
    points: list = field(default_factory=list)


def forced_run(corner, name, gate, code, vtune, vdd=None, stop=80e-9, hold=None):
    """Tank and hold nodes with the filter node held at the gate voltage."""
    hold = hold or {}
    ic = " ".join(f"v({node})={value:.5f}" for node, value in hold.items())
    body = sources(code, vtune) + kick() + f"""
vforce {GATE} 0 {gate:.5f}
{".ic " + ic if ic else ""}
.save v(x1.tp) v(x1.tn) v(x1.cs) v(x1.vdet) v(x1.vrep)
{TRANSIENT.format(stop=stop)}
write {name}.raw v(x1.tp) v(x1.tn) v(x1.cs) v(x1.vdet) v(x1.vrep)
.endc
"""
    corner.run(name, body, vdd=vdd)
    plot = corner.raw(name)[-1]
    time = plot["time"]
    tank = plot["v(x1.tp)"] - plot["v(x1.tn)"]
    end = time[-1]
    last = time >= end - 10e-9
    middles, peaks = measure.envelope(time, tank, 5e-9, end)
    return Point(gate=gate,
                 amplitude=measure.amplitude(time, tank, end - 10e-9, end),
                 frequency=measure.frequency(time, tank, end - 10e-9, end),
                 vdet=float(np.mean(plot["v(x1.vdet)"][last])),
                 vrep=float(np.mean(plot["v(x1.vrep)"][last])),
                 cs=float(np.mean(plot["v(x1.cs)"][last])),
                 envelope_tau=_settling_tau(middles, peaks),
                 hold_tau=_settling_tau(time[time >= 5e-9], plot["v(x1.vdet)"][time >= 5e-9]))


def _settling_tau(time, value):
    """Time constant of the last approach to the final value, from a fit of the log of the distance.

    nan where the approach is too short to fit.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    final = float(np.mean(value[time >= time[-1] - 0.1 * (time[-1] - time[0])]))
    distance = np.abs(value - final)
    start = int(np.argmax(distance))
    kept = np.arange(len(value)) >= start
    kept &= (distance <= 0.5 * distance[start]) & (distance >= 0.01 * distance[start])
    kept &= time <= time[-1] - 0.1 * (time[-1] - time[0])
    if kept.sum() < 5:
        return float("nan")
    slope = np.polyfit(time[kept], np.log(distance[kept]), 1)[0]
    return -1 / slope if slope < 0 else float("nan")


def _code(code):
    return "".join(f"vb{bit} b{bit} 0 {{vdd*{(code >> bit) & 1}}}\n" for bit in range(3))


def _loop_path(vrep, vdet, cs_volts, code):
    """Bias, ota, v-to-i and input branch with the hold nodes and the tail output held by bench sources."""
    return _code(code) + f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfs fs 0 0
ibias vdd ibias 50u
rib vdd ibias 1meg
xbias vdd 0 ibias en vbp itail idet irep ibuf vbk bias
xmld idet idet 0 0 sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmlr irep irep 0 0 sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmlb ibuf ibuf 0 0 sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
vrep vrep 0 {vrep:.5f}
vdet vdet 0 dc {vdet:.5f} ac 1
xota vdd 0 vrep vdet vctrl vbp ota
xtail vdd 0 cs vctrl fs en itail b0 b1 b2 tail
vcs cs 0 {cs_volts:.4f}
.options method=gear reltol=1e-4
"""


def transfer(corner, name, vrep, cs_volts, code, vdd=None, span=0.1):
    """.dc of the loop path against the hold node, around the replica's voltage."""
    body = _loop_path(vrep, vrep, cs_volts, code) + f"""
.control
dc vdet {vrep - span:.5f} {vrep + span:.5f} 0.001
write {name}.raw v(vdet) v(xtail.ng) v(vctrl) i(vcs)
.endc
"""
    corner.run(name, body, top=False, vdd=vdd)
    plot = corner.raw(name)[-1]
    return plot["v(vdet)"], plot["v(xtail.ng)"], plot["v(vctrl)"], plot["i(vcs)"]


def equilibrium(corner, tag, code, vtune, vdd=None, vrep_guess=0.2, cs_guess=0.6):
    """Loop equilibrium from three forced core runs, placed by secant steps, and the .dc transfer.

    Holding the filter node with a bench source opens the loop at the filter resistor, so each
    forced run gives the amplitude and hold-node voltages at one tail current. The .dc transfer of
    the ota, v-to-i and input branch, offset included, gives the gate that those hold nodes
    command. The loop stands where the two agree.
    """
    sweep = _Sweep(*transfer(corner, f"{tag}_dc0", vrep_guess, cs_guess, code, vdd=vdd))
    gate = sweep.gate_at(vrep_guess)
    points, errors = [], []
    for index in range(3):
        point = forced_run(corner, f"{tag}_core{index}", gate, code, vtune, vdd=vdd,
                           hold={"x1.vdet": points[-1].vdet, "x1.vrep": points[-1].vrep} if points else None)
        if index == 0:
            sweep = _Sweep(*transfer(corner, f"{tag}_dc", point.vrep, point.cs, code, vdd=vdd))
        points.append(point)
        errors.append(sweep.gate_at(point.vdet) - gate)
        if index == 0:
            gate = gate + float(np.clip(0.5 * errors[0], -0.05, 0.05))
        elif errors[-1] != errors[-2]:
            gate = gate - errors[-1] * (gate - points[-2].gate) / (errors[-1] - errors[-2])
            gate = float(np.clip(gate, points[-1].gate - 0.08, points[-1].gate + 0.08))
        if abs(gate - points[-1].gate) < 2e-4:
            gate += 0.005

    order = np.argsort([point.gate for point in points])
    points = [points[index] for index in order]
    gates = np.array([point.gate for point in points])
    amplitude = np.array([point.amplitude for point in points])
    vdet = np.array([point.vdet for point in points])
    if np.any(np.diff(amplitude) <= 0):
        raise SimulationError(f"{tag}: amplitude does not rise with the tail gate: {amplitude}")
    amplitude_fit = np.polyfit(gates, amplitude, 2)
    vdet_fit = np.polyfit(amplitude, vdet, 1)

    def commanded(candidate):
        return sweep.gate_at(np.polyval(vdet_fit, np.polyval(amplitude_fit, candidate))) - candidate

    low, high = gates[0] - 0.03, gates[-1] + 0.03
    if commanded(low) * commanded(high) > 0:
        raise SimulationError(f"{tag}: no loop equilibrium between gate {low:.3f} and {high:.3f} V "
                              f"(commanded minus forced {commanded(low):.3f}, {commanded(high):.3f} V)")
    solved = brentq(commanded, low, high, xtol=1e-5)
    solved_amplitude = float(np.polyval(amplitude_fit, solved))
    solved_vdet = float(np.polyval(vdet_fit, solved_amplitude))

    def at_gate(values):
        return float(np.polyval(np.polyfit(gates, values, 2), solved))

    return Equilibrium(
        gate=float(solved), amplitude=solved_amplitude,
        frequency=at_gate([point.frequency for point in points]),
        vdet=solved_vdet, vrep=float(np.mean([point.vrep for point in points])),
        vctrl=sweep.at(solved_vdet, sweep.vctrl), tail_current=sweep.at(solved_vdet, sweep.current),
        cs=at_gate([point.cs for point in points]),
        current_per_gate=sweep.at(solved_vdet, np.gradient(sweep.current) / np.gradient(sweep.gate)),
        amplitude_per_gate=float(np.polyval(np.polyder(amplitude_fit), solved)),
        vdet_per_amplitude=float(vdet_fit[0]), code=code, sweep=sweep, points=points)


class _Sweep:
    """The .dc transfer, ordered by the hold-node voltage."""

    def __init__(self, vdet, gate, vctrl, cs_current):
        order = np.argsort(vdet)
        self.vdet, self.gate, self.vctrl = vdet[order], gate[order], vctrl[order]
        self.current = -cs_current[order]

    def at(self, vdet, values):
        return float(np.interp(vdet, self.vdet, values))

    def gate_at(self, vdet):
        return self.at(vdet, self.gate)

    def vdet_at(self, gate):
        """The hold-node voltage that keeps the filter node at this gate voltage."""
        order = np.argsort(self.gate)
        return float(np.interp(gate, self.gate[order], self.vdet[order]))

@dataclass
class LoopGain:
    crossover: float
    phase_margin: float
    dc_gain: float
    ota_gain: float
    core_pole: float
    hold_pole: float


def loop_gain(corner, name, point, vdd=None):
    """.ac of the loop path at the equilibrium, closed with the core and detector gain and pole from transients."""
    body = _loop_path(point.vrep, point.vdet, point.cs, point.code) + f"""
.control
ac dec 40 100 1g
write {name}.raw v(vctrl) i(vcs)
.endc
"""
    corner.run(name, body, top=False, vdd=vdd)
    plot = corner.raw(name)[-1]
    frequency = np.real(plot["frequency"])
    path = -plot["i(vcs)"]
    core_tau = np.nanmedian([one.envelope_tau for one in point.points])
    hold_tau = np.nanmedian([one.hold_tau for one in point.points])
    if not (np.isfinite(core_tau) and np.isfinite(hold_tau)):
        raise SimulationError(f"{name}: the core or hold-node settling gave no time constant")
    amplitude_per_current = point.amplitude_per_gate / point.current_per_gate
    plant = amplitude_per_current / (1 + 2j * np.pi * frequency * core_tau)
    detector = point.vdet_per_amplitude / (1 + 2j * np.pi * frequency * hold_tau)
    loop = -path * plant * detector
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise SimulationError(f"{name}: loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is under one")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise SimulationError(f"{name}: the loop gain never falls under one below {frequency[-1]:.3g} Hz")
    index = below[0]
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossover = float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))
    phase = np.unwrap(np.angle(loop))
    margin = 180 + np.degrees(np.interp(crossover, frequency, phase))
    return LoopGain(crossover=crossover, phase_margin=float(margin), dc_gain=float(magnitude[0]),
                    ota_gain=float(np.abs(plot["v(vctrl)"][0])),
                    core_pole=1 / (2 * np.pi * core_tau), hold_pole=1 / (2 * np.pi * hold_tau))


@dataclass
class Settled:
    start_amplitude: float
    end_amplitude: float
    supply_current: float
    frequency: float
    least_tail_vds: float
    end_gate: float
    end_vdet: float


def settled_run(corner, name, point, code, vtune, vdd=None, stop=300e-9, gate_offset=0.0):
    """The whole circuit started with every slow node at its equilibrium value, or the gate moved off it."""
    gate = point.gate + gate_offset
    hold = {GATE: gate, INPUT_GATE: gate, "x1.vctrl": point.vctrl,
            "x1.vdet": point.vdet, "x1.vrep": point.vrep}
    ic = " ".join(f"v({node})={value:.5f}" for node, value in hold.items())
    body = sources(code, vtune) + kick() + f"""
.ic {ic}
.save v(x1.tp) v(x1.tn) v(x1.cs) v({GATE}) v({TAIL_SOURCE}) v(x1.vdet) i(vdd)
{TRANSIENT.format(stop=stop)}
write {name}.raw v(x1.tp) v(x1.tn) v(x1.cs) v({GATE}) v({TAIL_SOURCE}) v(x1.vdet) i(vdd)
.endc
"""
    corner.run(name, body, vdd=vdd)
    plot = corner.raw(name)[-1]
    time = plot["time"]
    tank = plot["v(x1.tp)"] - plot["v(x1.tn)"]
    tail_start = 40e-9
    settled = time >= tail_start
    return Settled(start_amplitude=measure.amplitude(time, tank, tail_start, tail_start + 20e-9),
                   end_amplitude=measure.amplitude(time, tank, stop - 20e-9, stop),
                   supply_current=-float(np.mean(plot["i(vdd)"][settled])),
                   frequency=measure.frequency(time, tank, stop - 20e-9, stop),
                   least_tail_vds=float(np.min((plot["v(x1.cs)"] - plot[f"v({TAIL_SOURCE})"])[settled])),
                   end_gate=float(np.mean(plot[f"v({GATE.lower()})"][time >= stop - 20e-9])),
                   end_vdet=float(np.mean(plot["v(x1.vdet)"][time >= stop - 20e-9])))


def hold_error(point, run):
    """Hold-node voltage at the end of a run less the one that would keep its filter node still."""
    return run.end_vdet - point.sweep.vdet_at(run.end_gate)


HOLD_RESISTANCE = 20e3


def tail_noise(corner, name, point, offset=1e6):
    """Output noise current of the tail at the settled point, in A/rtHz at the offset.

    The replica, its divider and the VAREF source are real; the hold node is driven at its settled
    voltage through a bench resistor standing for the detector followers' output resistance.
    """
    body = _code(point.code) + f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfs fs 0 0
ibias vdd ibias 50u
rib vdd ibias 1meg
cib vdd ibias 0.2p
vref vrefs 0 dc 0.8 ac 1
rref vrefs varef 10k
xbias vdd 0 ibias en vbp itail idet irep ibuf vbk bias
xmld idet idet 0 0 sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmlb ibuf ibuf 0 0 sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrep vdd 0 varef vrep vb en irep replica
vhold held 0 {point.vdet:.5f}
rhold held vdet {HOLD_RESISTANCE:g}
xota vdd 0 vrep vdet vctrl vbp ota
xtail vdd 0 cs vctrl fs en itail b0 b1 b2 tail
vcs cs csx {point.cs:.4f}
vsense csx 0 0
hsense sense 0 vsense 1
.options method=gear reltol=1e-4
.control
op
let need = v(vdet) - v(vrep)
noise v(sense) vref dec 20 1e5 1e7
setplot noise1
write {name}.raw onoise_spectrum
.endc
"""
    corner.run(name, body, top=False)
    plot = corner.raw(name)[-1]
    frequency = np.real(plot["frequency"])
    density = np.real(plot["onoise_spectrum"])
    return float(np.exp(np.interp(np.log(offset), np.log(frequency), np.log(density))))
