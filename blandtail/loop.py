from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import measure
from .spice import ROOT, SimulationError, measures

GATE = "x1.ng"
INPUT_GATE = "x1.gin"
# the output units' sources have no names in the extracted mirror; the input unit's matches them
TAIL_SOURCE = "x1.xmirror.si"
DIVIDER = ROOT / "benches" / "divider.inc"

# nodes that settle in microseconds, read from the forced runs and set at the start of the next:
# the hold nodes, the detector bias and replica tap, the varactor level, and the bank's off nodes;
# and CS, which sits 60 mV higher with the tank swinging than at the operating point
BANK_NODES = tuple(f"x1.xcore.{kind}{bit}" for bit in range(3) for kind in "pqm")
SLOW_NODES = ("x1.vdet", "x1.vrep", "x1.vb", "x1.xrep.vg", "x1.xcore.t1", "x1.vbk", "x1.cs") + BANK_NODES

# Whole-circuit transients: trapezoidal steps of at most 10 ps (37 a period at 2.7 GHz). Against
# gear at 5 ps on the same forced runs at ss_cold, codes 0 and 7, they gave the amplitude within
# 0.2%, the frequency within 0.05% and the envelope and hold-node time constants within 1.3%, in
# half the time points. The KLU solver gave a 30 ns forced run's figures to seven digits in a
# quarter less time. Without rshunt its first Newton step at a cold operating point found a PSP
# noise node singular, which the benches refuse; 1 Tohm to ground at every node moves nothing
# that the benches read.
TRANSIENT = """.options method=trap reltol=3e-4 klu rshunt=1e12
.control
tran 10p {stop:.4g} 0 10p"""

# code 0 at the top of its band and code 7 at the bottom of its own
END_CASES = {"c0": (0, 0.1), "c7": (7, 1.1)}

# differential tank capacitance near 2.4 GHz, for sizing the start charge where the frequency is
# not known yet, and the coil's differential inductance that gives it where it is
TANK_FARADS = 1.1e-12
TANK_HENRIES = 4e-9
KICK_WIDTH = 100e-12

# least amplitude span between an equilibrium's two forced runs, behind its slopes
SPREAD = 0.03

# hold-node volts for each volt of amplitude, the middle of 0.37 to 0.49 over the corners
DETECTOR_GAIN = 0.45

# A forced run starts the hold node this far over its expected value and kicks the tank to the
# expected swing, since it settles faster from above (at ss_cold, code 7, 4 mV over took 11 ns a
# time constant and 20 mV under took 17 ns).
HOLD_START = 0.001

# most that the hold node may move in the last 10 ns of a forced run, and the runs that may
# follow a run that moved more, each started where the last was heading
HOLD_SETTLED = 0.5e-3
HOLD_RETRIES = 2
RETRY_STOP = 40e-9
HOLD_LIMIT = 60e-9

# The first run of an equilibrium only aims the next. Its hold node, still falling from the
# guessed start, is taken halfway between its last 10 ns, which lie over its end value, and
# Aitken's extrapolation, which under-reads a discharge that speeds up as it nears its end
# (at ss_cold, code 0, 149 and 108 mV about an end of 128 mV).
PROBE_STOP = 30e-9


def sources(code, vtune):
    """Bench sources and the divider load around the top level, enabled and out of fast-start."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    return f"""
vdd vdd 0 {{vdd}}
ibias vdd ibias {{ibias}}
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


def kick(volts=0.8, frequency=None):
    """A 100 ps differential current pulse that starts the tank near the given peak swing.

    A current source carries no capacitance, so nothing stays on the tank once the pulse is over.
    A kick sized on 1.1 pF at code 0, where the tank holds 0.94 pF, overshot the swing by 12% in
    the first period, which charged the hold node 4 mV over its level, so where the frequency of
    a run is known its own capacitance sizes the kick.
    """
    farads = TANK_FARADS if frequency is None else 1 / ((2 * np.pi * frequency) ** 2 * TANK_HENRIES)
    amps = volts * farads / KICK_WIDTH
    return f"ikick x1.tn x1.tp pulse(0 {amps:.4g} 0.1n 10p 10p {KICK_WIDTH - 10e-12:.4g} 1)\n"


def _ic(nodes):
    return ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in nodes.items()) if nodes else ""


# A forced run whose hold node still moves at its stop runs on, in steps of HOLD_STEP, until its
# 10 ns means move less than this or it reaches its limit. Whole-period means then judge it.
DECK_SETTLED = 0.4e-3
HOLD_STEP = 5e-9
HOLD_CONTROL = """.control
stop when time > {stop:.4g}
tran 10p {limit:.4g} 0 10p
let until = {stop:.4g}
while until < {limit:.4g}
  let early_from = until - 20e-9
  let late_from = until - 10e-9
  meas tran hold_early avg v(x1.vdet) from=$&early_from to=$&late_from
  meas tran hold_late avg v(x1.vdet) from=$&late_from to=$&until
  if abs(hold_late - hold_early) < {settled:g}
    break
  end
  let until = until + {step:g}
  delete all
  stop when time > $&until
  resume
end"""


def _transient(corner, name, code, vtune, stimulus, initial, saved, stop, vdd, limit=None):
    """(plot, time, differential tank voltage) of a whole-circuit transient.

    With a limit, the run goes on past stop until the hold node holds (HOLD_CONTROL).
    """
    control = TRANSIENT.format(stop=stop)
    if limit:
        control = TRANSIENT.split("\n")[0] + "\n" + HOLD_CONTROL.format(stop=stop, limit=limit, settled=DECK_SETTLED,
                                                                         step=HOLD_STEP)
    body = sources(code, vtune) + stimulus + f"""
{_ic(initial)}
.save {saved}
{control}
write {name}.raw {saved}
.endc
"""
    corner.run(name, body, vdd=vdd)
    plot = corner.raw(name)[-1]
    return plot, plot["time"], plot["v(x1.tp)"] - plot["v(x1.tn)"]


@dataclass
class Point:
    gate: float
    amplitude: float
    frequency: float
    vdet: float
    vrep: float
    cs: float
    slow: dict
    core_tau: float = float("nan")
    hold_tau: float = float("nan")
    hold_moved: float = float("nan")
    heading: float = float("nan")
    runs: int = 1
    name: str = ""


def forced_run(corner, name, gate, code, vtune, vdd=None, stop=30e-9, slow=None, step=None, settled=True, swing=0.8,
               frequency=None):
    """Tank and hold nodes with the filter node held at the gate voltage.

    With step = (time, volts) the gate moves by that much at that time, and the core and hold-node
    time constants are fitted to the response; the point's figures come from the 10 ns before it.
    A run whose hold node still moves more than HOLD_SETTLED in the 10 ns that its figures come
    from runs on, up to HOLD_LIMIT past stop, until it holds. A step run, whose step cannot move,
    is run again instead from where the hold node was heading, and either fails after
    HOLD_RETRIES. Only a caller that reads no hold node from the point as settled passes
    settled=False. The tank is kicked to the expected swing.
    """
    slow = dict(slow or {})
    requested = swing
    for attempt in range(HOLD_RETRIES + 1 if settled else 1):
        label = name if attempt == 0 else f"{name}_again{attempt}"
        plot, time, tank, end = _forced(corner, label, gate, code, vtune, vdd, stop, slow, step, requested, settled,
                                        frequency)
        moved, heading = measure.hold_drift(time, tank, plot["v(x1.vdet)"], end) if end >= 30e-9 else (np.nan, np.nan)
        if not settled or abs(moved) <= HOLD_SETTLED:
            break

        # again from the end state, the hold node where it heads and the tank kicked to its swing
        last = (time >= end - 10e-9) & (time <= end)
        slow = {node: float(np.mean(plot[f"v({node})"][last])) for node in SLOW_NODES}
        slow["x1.vdet"] = heading + HOLD_START
        requested = measure.amplitude(time, tank, end - 10e-9, end)
        frequency = measure.frequency(time, tank, end - 10e-9, end)
        stop = stop if step else min(stop, RETRY_STOP)
    else:
        raise SimulationError(f"{name}: the hold node still moved {1e3 * moved:.2f} mV in the last 10 ns "
                              f"after {HOLD_RETRIES} runs again")
    last = (time >= end - 10e-9) & (time <= end)
    point = Point(gate=gate,
                  amplitude=measure.amplitude(time, tank, end - 10e-9, end),
                  frequency=measure.frequency(time, tank, end - 10e-9, end),
                  vdet=float(np.mean(plot["v(x1.vdet)"][last])),
                  vrep=float(np.mean(plot["v(x1.vrep)"][last])),
                  cs=float(np.mean(plot["v(x1.cs)"][last])),
                  slow={node: float(np.mean(plot[f"v({node})"][last])) for node in SLOW_NODES},
                  hold_moved=moved, heading=heading, runs=attempt + 1, name=label)
    if step:
        at, _ = step
        middles, peaks = measure.envelope(time, tank, at - 10e-9, stop)
        after = middles > at
        point.core_tau = measure.step_tau(middles[after] - at, peaks[after])
        held = measure.period_means(time, tank, plot["v(x1.vdet)"], at - 10e-9, stop)
        point.hold_tau = measure.second_tau(middles[after] - at, held[after], point.core_tau)
    return point


def _forced(corner, name, gate, code, vtune, vdd, stop, slow, step, swing, settled=True, frequency=None):
    """(plot, time, tank, end of the span read) of one forced transient."""
    limit = None
    if step:
        at, volts = step
        gate_source = f"pwl(0 {gate:.5f} {at:.4g} {gate:.5f} {at + 20e-12:.4g} {gate + volts:.5f})"
    else:
        gate_source = f"{gate:.5f}"
        limit = stop + HOLD_LIMIT if settled else None
    saved = " ".join(f"v({node})" for node in ("x1.tp", "x1.tn") + SLOW_NODES)
    plot, time, tank = _transient(corner, name, code, vtune, kick(swing, frequency) + f"vforce {GATE} 0 {gate_source}\n",
                                  slow, saved, stop, vdd, limit)
    return plot, time, tank, step[0] if step else float(time[-1])


def _held_loop(code, vtune, vrep, vdet, cs_volts):
    """The top level at its operating point, the loop opened at the hold node and at CS.

    The tank nodes are held at the CS voltage so that the pair is off and every current at CS is
    the tail's. The hold node and the replica output are held at the given voltages.
    """
    return sources(code, vtune) + f"""
vholdp x1.tp 0 {cs_volts:.4f}
vholdn x1.tn 0 {cs_volts:.4f}
vcs x1.cs 0 {cs_volts:.4f}
vrep x1.vrep 0 {vrep:.5f}
vdet x1.vdet 0 dc {vdet:.5f} ac 1
.options method=gear reltol=1e-4
"""


def replica_level(corner, name, code, vtune, cs_volts, vdd=None):
    """The replica's output at the operating point, where the loop's hold node settles within a few mV.

    The OTA balances the hold node against it, so a forced run started there at the gate that the
    loop commands for it settles in about 40 ns, against 80 to 100 ns from a fixed guess of 0.2 V.
    """
    body = sources(code, vtune) + f"""
vholdp x1.tp 0 {cs_volts:.4f}
vholdn x1.tn 0 {cs_volts:.4f}
vcs x1.cs 0 {cs_volts:.4f}
.options method=gear reltol=1e-4
.control
op
let replica_v = v(x1.vrep)
echo replica_v = $&replica_v
.endc
"""
    found = measures(corner.run(name, body, vdd=vdd))
    if "replica_v" not in found:
        raise SimulationError(f"{name}: the operating point printed no replica level")
    return found["replica_v"]


def transfer(corner, name, code, vtune, vrep, cs_volts, vdd=None, span=0.1):
    """.dc of the loop path against the hold node, around the replica's voltage."""
    body = _held_loop(code, vtune, vrep, vrep, cs_volts) + f"""
.control
dc vdet {vrep - span:.5f} {vrep + span:.5f} 0.001
write {name}.raw v(x1.vdet) v({GATE}) v(x1.vctrl) i(vcs)
.endc
"""
    corner.run(name, body, vdd=vdd)
    plot = corner.raw(name)[-1]
    return Sweep(plot["v(x1.vdet)"], plot[f"v({GATE})"], plot["v(x1.vctrl)"], -plot["i(vcs)"])


class Sweep:
    """The .dc transfer, ordered by the hold-node voltage; current is the tail's, into CS."""

    def __init__(self, vdet, gate, vctrl, current):
        order = np.argsort(vdet)
        self.vdet, self.gate = np.asarray(vdet)[order], np.asarray(gate)[order]
        self.vctrl, self.current = np.asarray(vctrl)[order], np.asarray(current)[order]

    def at(self, vdet, values):
        return float(np.interp(vdet, self.vdet, values))

    def gate_at(self, vdet):
        return self.at(vdet, self.gate)

    def _by_gate(self, gate, values):
        """Values read at a gate voltage, the transfer taken in gate order."""
        order = np.argsort(self.gate)
        return float(np.interp(gate, self.gate[order], np.asarray(values)[order]))

    def vdet_at(self, gate):
        """The hold-node voltage that keeps the filter node at this gate voltage."""
        return self._by_gate(gate, self.vdet)

    def current_at(self, gate):
        return self._by_gate(gate, self.current)

    def current_slope_at(self, gate):
        order = np.argsort(self.gate)
        slope = np.empty_like(self.current)
        slope[order] = np.gradient(self.current[order]) / np.gradient(self.gate[order])
        return self._by_gate(gate, slope)

    def gate_for_current(self, current):
        order = np.argsort(self.gate)
        return float(np.interp(current, self.current[order], self.gate[order]))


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
    frequency_per_gate: float
    vdet_per_amplitude: float
    code: int
    vtune: float
    slow: dict
    sweep: object = None
    points: list = field(default_factory=list)
    settled: object = None


def _probe(corner, tag, code, vtune, cs_guess, vdd=None):
    """(probe run, .dc transfer around it): a short forced run where the hold node would equal the
    replica, its hold node taken where it heads."""
    vrep_guess = replica_level(corner, f"{tag}_replica", code, vtune, cs_guess, vdd=vdd)
    sweep = transfer(corner, f"{tag}_dc0", code, vtune, vrep_guess, cs_guess, vdd=vdd)
    probe = forced_run(corner, f"{tag}_probe", sweep.gate_at(vrep_guess), code, vtune, vdd=vdd, stop=PROBE_STOP,
                       slow={"x1.vdet": vrep_guess + HOLD_START}, settled=False)
    probe.vdet = 0.5 * (probe.vdet + probe.heading)
    return probe, transfer(corner, f"{tag}_dc", code, vtune, probe.vrep, probe.cs, vdd=vdd)


def linear_step(sweep, gate, amplitude, vdet, detector_gain=DETECTOR_GAIN):
    """(gate, amplitude, hold node) where the loop stands, one linear step from a forced run.

    The run held the gate and left the hold node at vdet. Around it the amplitude is taken in
    proportion to the tail current, and the hold node moves with it by the detector gain.
    """
    amplitude_per_gate = amplitude * sweep.current_slope_at(gate) / sweep.current_at(gate)
    solved = measure.linear_equilibrium(gate, vdet, sweep.gate_at, detector_gain * amplitude_per_gate)
    return (solved, amplitude * sweep.current_at(solved) / sweep.current_at(gate),
            vdet + detector_gain * amplitude_per_gate * (solved - gate))


def equilibrium(corner, tag, code, vtune, vdd=None, cs_guess=0.6, step=False):
    """Loop equilibrium from two settled forced runs, the first where a short probe run points and
    the second where the first points, a third at the solution where it falls outside them, and
    the .dc transfer.

    Holding the filter node with a bench source opens the loop at the filter resistor, so each
    forced run gives the amplitude and hold-node voltages at one tail current. The .dc transfer of
    the ota, v-to-i and input branch, offset included, gives the gate that those hold nodes
    command. The loop stands where the two agree. With step, one more run at the solved gate
    checks it and takes a small gate step for the core and hold-node time constants.
    """
    probe, sweep = _probe(corner, tag, code, vtune, cs_guess, vdd)

    # settled runs about where the probe points, so that the fits are local and the equilibrium
    # falls between their points
    def aimed(run, detector_gain):
        return linear_step(sweep, run.gate, run.amplitude, run.vdet, detector_gain)[:2]

    def settled_at(index, gate, expected, reference, detector_gain):
        slow = dict(reference.slow)
        slow["x1.vdet"] = reference.vdet + detector_gain * (expected - reference.amplitude) + HOLD_START
        return forced_run(corner, f"{tag}_core{index}", gate, code, vtune, vdd=vdd, slow=slow, swing=expected,
                          frequency=reference.frequency)

    points = [settled_at(0, *aimed(probe, DETECTOR_GAIN), probe, DETECTOR_GAIN)]

    # The settled detector gain lies between 0.3 and 0.5, so the second aim takes it from the probe
    # and the first run where their amplitudes are far enough apart to tell.
    gain = DETECTOR_GAIN
    if abs(points[0].amplitude - probe.amplitude) > 2 / 3 * SPREAD * probe.amplitude:
        gain = float(np.clip((points[0].vdet - probe.vdet) / (points[0].amplitude - probe.amplitude), 0.25, 0.6))
    # The second run goes where the first points. Where that is within SPREAD of the first, it
    # goes SPREAD beyond the first on the aim's side instead, so that the slopes come
    # from runs far enough apart: at ff_hot, code 0, IBIAS 60 uA two runs 0.1% apart bent the
    # fits, and the settled run drifted 5.1%.
    aim, target = aimed(points[0], gain)
    first = points[0]
    if abs(target - first.amplitude) < SPREAD * first.amplitude:
        share = SPREAD if target >= first.amplitude else -SPREAD
        target, aim = first.amplitude * (1 + share), sweep.gate_for_current(sweep.current_at(first.gate) * (1 + share))
    points.append(settled_at(1, aim, target, first, gain))

    while True:
        order = np.argsort([point.gate for point in points])
        points = [points[index] for index in order]
        gates = np.array([point.gate for point in points])
        amplitude = np.array([point.amplitude for point in points])
        vdet = np.array([point.vdet for point in points])
        if np.any(np.diff(amplitude) <= 0):
            raise SimulationError(f"{tag}: amplitude does not rise with the tail gate: {amplitude}")
        # a quadratic only through three runs of which no two lie much closer than the rest
        curved = len(gates) > 2 and np.min(np.diff(gates)) > 0.2 * (gates[-1] - gates[0]) / (len(gates) - 1)
        amplitude_fit = np.polyfit(gates, amplitude, 2 if curved else 1)
        vdet_fit = np.polyfit(amplitude, vdet, 1)

        def commanded(candidate):
            return sweep.gate_at(np.polyval(vdet_fit, np.polyval(amplitude_fit, candidate))) - candidate

        low, high = gates[0] - 0.03, gates[-1] + 0.03
        if commanded(low) * commanded(high) > 0:
            raise SimulationError(f"{tag}: no loop equilibrium between gate {low:.3f} and {high:.3f} V "
                                  f"(commanded minus forced {commanded(low):.3f}, {commanded(high):.3f} V)")
        solved = brentq(commanded, low, high, xtol=1e-5)
        if gates[0] <= solved <= gates[-1] or len(points) > 2:
            break

        # the probe aimed too far: one more settled run at the solution, fitted with the rest
        expected = float(np.polyval(amplitude_fit, solved))
        reference = min(points, key=lambda point: abs(point.gate - solved))
        slow = dict(reference.slow)
        slow["x1.vdet"] = float(np.polyval(vdet_fit, expected)) + HOLD_START
        points.append(forced_run(corner, f"{tag}_core{len(points)}", solved, code, vtune, vdd=vdd, slow=slow,
                                 swing=expected, frequency=reference.frequency))
    solved_amplitude = float(np.polyval(amplitude_fit, solved))
    solved_vdet = float(np.polyval(vdet_fit, solved_amplitude))

    # the slow nodes follow the runs' history as much as the gate, so they and the figures are
    # taken on a straight line through the runs
    def at_gate(values):
        return float(np.polyval(np.polyfit(gates, values, 1), solved))

    found = Equilibrium(
        gate=float(solved), amplitude=solved_amplitude,
        frequency=at_gate([point.frequency for point in points]),
        vdet=solved_vdet, vrep=float(np.mean([point.vrep for point in points])),
        vctrl=sweep.at(solved_vdet, sweep.vctrl), tail_current=sweep.at(solved_vdet, sweep.current),
        cs=at_gate([point.cs for point in points]),
        current_per_gate=sweep.at(solved_vdet, np.gradient(sweep.current) / np.gradient(sweep.gate)),
        amplitude_per_gate=float(np.polyval(np.polyder(amplitude_fit), solved)),
        frequency_per_gate=float(np.polyfit(gates, [point.frequency for point in points], 1)[0]),
        vdet_per_amplitude=float(vdet_fit[0]), code=code, vtune=vtune,
        slow={node: at_gate([point.slow[node] for point in points]) for node in SLOW_NODES},
        sweep=sweep, points=points)
    found.slow["x1.vdet"] = solved_vdet
    if step:
        slow = dict(found.slow)
        slow["x1.vdet"] += HOLD_START
        # a step worth about 1% of amplitude, small enough to stay linear
        volts = 0.01 * found.amplitude / found.amplitude_per_gate
        found.settled = forced_run(corner, f"{tag}_step", found.gate, code, vtune, vdd=vdd, stop=80e-9,
                                   slow=slow, step=(40e-9, volts), swing=found.amplitude, frequency=found.frequency)
    return found


@dataclass
class QuickPoint:
    """The loop's gate for a case from one forced run, with what led to it."""
    code: int
    vtune: float
    gate: float
    slow: dict
    run: Point
    run_gate: float
    sweep: Sweep

    @property
    def run_current(self):
        return self.sweep.current_at(self.run_gate)

    @property
    def tail_current(self):
        return self.sweep.current_at(self.gate)

    @property
    def amplitude(self):
        """The run's amplitude in proportion to the tail current."""
        return self.run.amplitude * self.tail_current / self.run_current

    @property
    def vctrl(self):
        return self.sweep._by_gate(self.gate, self.sweep.vctrl)

    @property
    def frequency(self):
        return self.run.frequency


def quick_point(corner, tag, code, vtune, cs_guess=0.6, stop=30e-9):
    """The loop's gate for a case from a short probe and one settled forced run, with its slow nodes.

    The probe starts where the hold node would equal the replica, which leaves the amplitude up
    to 11% off, and one linear step through the .dc transfer aims the settled run, with the
    amplitude taken in proportion to the tail current and a detector gain of 0.45. A second such
    step from the settled run closes what is left. A 20% error in either slope moves the gate by
    under a tenth of a step, so the amplitude lands within about 1% of the equilibrium's. Run at
    the probe's gate instead, the settled run started 20 to 35 mV over its end and took 80 to
    100 ns, and its linear step read the loop amplitude 2.9% high at ss_cold, code 0.
    """
    probe, sweep = _probe(corner, tag, code, vtune, cs_guess)
    aim, expected, held = linear_step(sweep, probe.gate, probe.amplitude, probe.vdet)
    slow = dict(probe.slow)
    slow["x1.vdet"] = held + HOLD_START
    run = forced_run(corner, f"{tag}_core", aim, code, vtune, stop=stop, slow=slow, swing=expected,
                     frequency=probe.frequency)
    solved, _, held = linear_step(sweep, run.gate, run.amplitude, run.vdet)
    slow = dict(run.slow)
    slow["x1.vdet"] = held
    return QuickPoint(code=code, vtune=vtune, gate=solved, slow=slow, run=run, run_gate=aim, sweep=sweep)


def near(corner, tag, point, vtune=None, vdd=None):
    """Settled frequency of the same code at another VTUNE or supply, from one forced run.

    The run holds the gate of the known equilibrium. The hold-node error that it leaves is
    closed through the loop's own slopes, and the frequency moved along its slope with the gate.
    """
    vtune = point.vtune if vtune is None else vtune
    sweep = point.sweep if vdd is None else transfer(corner, f"{tag}_dc", point.code, vtune, point.vrep,
                                                     point.cs, vdd=vdd)
    slow = dict(point.slow)
    slow["x1.vdet"] += HOLD_START
    run = forced_run(corner, f"{tag}_core", point.gate, point.code, vtune, vdd=vdd, slow=slow, swing=point.amplitude,
                     frequency=point.frequency)
    gate = measure.linear_equilibrium(point.gate, run.vdet, sweep.gate_at,
                                      point.amplitude_per_gate * point.vdet_per_amplitude)
    return run.frequency + point.frequency_per_gate * (gate - point.gate), run


@dataclass
class LoopGain:
    crossover: float
    phase_margin: float
    dc_gain: float
    ota_gain: float
    core_pole: float
    hold_pole: float


def _loop_path(corner, name, point):
    """(frequency, tail current per hold-node volt, VCTRL per hold-node volt) from .ac at the equilibrium."""
    body = _held_loop(point.code, point.vtune, point.vrep, point.vdet, point.cs) + f"""
.control
ac dec 40 100 1g
write {name}.raw v(x1.vctrl) i(vcs)
.endc
"""
    corner.run(name, body)
    plot = corner.raw(name)[-1]
    return np.real(plot["frequency"]), -plot["i(vcs)"], plot["v(x1.vctrl)"]


def loop_gain(corner, name, point):
    """.ac of the loop path at the equilibrium, closed with the core and detector gain and pole from the gate step."""
    if point.settled is None:
        raise SimulationError(f"{name}: the equilibrium has no gate-step run")
    frequency, path, vctrl = _loop_path(corner, name, point)
    core_tau, hold_tau = point.settled.core_tau, point.settled.hold_tau
    if not (np.isfinite(core_tau) and np.isfinite(hold_tau)):
        raise SimulationError(f"{name}: the gate step gave no core or hold-node time constant")
    amplitude_per_current = point.amplitude_per_gate / point.current_per_gate
    plant = amplitude_per_current / (1 + 2j * np.pi * frequency * core_tau)
    detector = point.vdet_per_amplitude / (1 + 2j * np.pi * frequency * hold_tau)
    crossover, margin, dc_gain = measure.loop_margins(frequency, -path * plant * detector)
    return LoopGain(crossover=crossover, phase_margin=margin, dc_gain=dc_gain,
                    ota_gain=float(np.abs(vctrl[0])),
                    core_pole=1 / (2 * np.pi * core_tau), hold_pole=1 / (2 * np.pi * hold_tau))


def dc_loop_gain(corner, name, point):
    """The loop's gain at 100 Hz, where the core and detector poles play no part."""
    _, path, _ = _loop_path(corner, name, point)
    return float(np.abs(path[0]) * point.amplitude_per_gate / point.current_per_gate * point.vdet_per_amplitude)


@dataclass
class Settled:
    start_amplitude: float
    end_amplitude: float
    supply_current: float
    frequency: float
    least_tail_vds: float
    end_gate: float
    end_vdet: float


def settled_run(corner, name, point, vdd=None, stop=150e-9, gate_offset=0.0):
    """The whole circuit started with every slow node at its equilibrium value, or the gate moved off it.

    A moved gate starts the tank and the hold node where the equilibrium's slopes put them, so
    the whole state starts off and only the slow loop has to move. Started at the equilibrium's
    hold level, the hold node was still climbing 1.5 mV in 10 ns at 60 ns.
    """
    gate = point.gate + gate_offset
    swing = point.amplitude
    nodes = dict(point.slow)
    nodes.update({GATE: gate, INPUT_GATE: gate, "x1.vctrl": point.vctrl})
    if gate_offset:
        swing += point.amplitude_per_gate * gate_offset
        nodes["x1.vdet"] = point.vdet + point.vdet_per_amplitude * (swing - point.amplitude)
    saved = f"v(x1.tp) v(x1.tn) v(x1.cs) v({GATE}) v({TAIL_SOURCE}) v(x1.vdet) i(vdd)"
    plot, time, tank = _transient(corner, name, point.code, point.vtune, kick(swing, point.frequency), nodes, saved,
                                  stop, vdd)
    # the envelope follows a moved gate within a few core time constants
    begin = 15e-9
    settled = time >= begin
    return Settled(start_amplitude=measure.amplitude(time, tank, begin, begin + 10e-9),
                   end_amplitude=measure.amplitude(time, tank, stop - 20e-9, stop),
                   supply_current=-float(np.mean(plot["i(vdd)"][settled])),
                   frequency=measure.frequency(time, tank, stop - 20e-9, stop),
                   least_tail_vds=float(np.min((plot["v(x1.cs)"] - plot[f"v({TAIL_SOURCE})"])[settled])),
                   end_gate=float(np.mean(plot[f"v({GATE})"][time >= stop - 20e-9])),
                   end_vdet=float(np.mean(plot["v(x1.vdet)"][time >= stop - 20e-9])))


def hold_error(point, run):
    """Hold-node voltage at the end of a run less the one that would keep its filter node still."""
    return run.end_vdet - point.sweep.vdet_at(run.end_gate)


HOLD_RESISTANCE = 20e3


def tail_spectrum(corner, name, point, stop=1e7, points=20):
    """(frequency, output noise current of the tail in A/rtHz) at the settled point, from 0.1 MHz to stop.

    The replica, its divider, the bias and the VAREF source are the top level's own. The hold node
    sits at its settled voltage behind a bench resistor that stands for the detector followers'
    output resistance. The followers are off at the operating point, so the detector's sink current
    flows in that resistor, and one step of the source behind it puts the node on that voltage.
    VB starts the operating point from its settled value: from 0 V the first Newton steps found a
    singular matrix there at IBIAS 60 uA (Design failures, "Tail-noise operating point at IBIAS 60 uA").
    """
    body = sources(point.code, point.vtune).replace("vref vrefs 0 0.8", "vref vrefs 0 dc 0.8 ac 1") + f"""
vholdp x1.tp 0 {point.cs:.4f}
vholdn x1.tn 0 {point.cs:.4f}
vcs x1.cs csx {point.cs:.4f}
vsense csx 0 0
hsense sense 0 vsense 1
vhold held 0 {point.vdet:.5f}
rhold held x1.vdet {HOLD_RESISTANCE:g}
.nodeset v(x1.vb)={point.slow["x1.vb"]:.5f}
.options method=gear reltol=1e-4
.control
op
let held_volts = {2 * point.vdet:.6f} - v(x1.vdet)
alter vhold dc = $&held_volts
noise v(sense) vref dec {points} 1e5 {stop:.6g}
setplot noise1
write {name}.raw onoise_spectrum
.endc
"""
    corner.run(name, body)
    plot = corner.raw(name)[-1]
    return np.real(plot["frequency"]), np.real(plot["onoise_spectrum"])


# every varactor section's gate node on one side; the other side is its mirror image
VARACTOR_GATES = ("x1.xcore.g0p", "x1.xcore.g1p")


def gate_noise(corner, name, code, vtune, nodes, offset=1e6):
    """{node: noise density in V^2/Hz at the offset} at the operating point."""
    body = sources(code, vtune).replace(f"vtune vtunes 0 {vtune}", f"vtune vtunes 0 dc {vtune} ac 1")
    body += ".options method=gear reltol=1e-4\n.control\nop\n"
    for index, node in enumerate(nodes):
        body += f"noise v({node}) vtune dec 10 1e5 1e7\nsetplot noise{2 * index + 1}\nwrite {name}_{index}.raw onoise_spectrum\n"
    corner.run(name, body + ".endc\n")
    found = {}
    for index, node in enumerate(nodes):
        plot = corner.raw(f"{name}_{index}")[-1]
        found[node] = measure.density_at(np.real(plot["frequency"]), np.real(plot["onoise_spectrum"]) ** 2, offset)
    return found
