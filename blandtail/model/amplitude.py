import resource
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, least_squares

from .. import loop, measure
from ..measure import MeasureError
from ..spice import SimulationError

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40.0, 27.0, 125.0)

# tank amplitudes of the detector table at the corner, in proportion to the whole circuit's at the loop gate
SPAN = (0.9, 1.0, 1.1)

# how far under the whole circuit's hold node the block runs start theirs
BLOCK_BELOW = 0.01

# The hold node settles with a time constant near 16 ns at tt, so no block run waits for it.
# Each reading is fitted with one exponential from FIT_START on and taken at its final value.
# At the corner the hold node starts BLOCK_BELOW under the whole circuit's, so those runs are
# longer. The other conditions start at the corner's fitted offset, within 1 or 2 mV.
PRESETTLE = 3e-9
FIT_START = 5e-9
CORNER_STOP = 25e-9
CONDITION_STOP = 15e-9
TAU_RANGE = (4e-9, 40e-9)
# largest step from the last period to the fitted final value that a reading may take
MOST_EXTRAPOLATED = 0.01

TRANSFER_SPAN = 0.05

_SAVED = ("vdet", "vrep", "tp", "tn")

# A bench around the bias, detector, replica and ota of the top level, each block loaded by the
# input of its next stage: the ota by the tail's 10 pF control capacitor, ITAIL by the tail's
# input diode, IBUF by the buffer's bias branch, VAREF by the core's varactor level divider.
# Without that divider VREP read 0.5 mV high. The tail's V-to-I gate on VCTRL draws no current and
# the hold node does not depend on the ota's output, so the tail, mirror and buffer themselves are
# left out, which halved the CPU time of a 20 ns run at tt (2.3 s against 4.6 s).
BLOCK = """
.subckt amplitude_block vdd params: amp=0.8 freq=2.4g offset=0 r2=0 p2=0 r3=0 p3=0 r4=0 p4=0
ven ens 0 {vdd}
ren ens en 200
vfs fss 0 0
rfs fss fs 200
ibias vdd ibias {ibias}
rib vdd ibias 1meg
cib vdd ibias 0.2p
vref vrefs 0 0.8
rref vrefs varef 10k

* tank drive, the fundamental with the harmonics of the core's own forced run
* The second and fourth harmonics are common to both sides and lower each side's crest, which the
* followers detect: with a pure sine the hold node read 9 mV (code 0) and 19 mV (code 7) over the
* whole circuit's at tt.
vtp tps tp2 sin({vdd} {amp/2} {freq} 0 0 0)
vtp2 tp2 tp3 sin(0 {amp/2*r2} {2*freq} 0 0 {p2})
vtp3 tp3 tp4 sin(0 {amp/2*r3} {3*freq} 0 0 {p3})
vtp4 tp4 0 sin(0 {amp/2*r4} {4*freq} 0 0 {p4})
vtn tns tn2 sin({vdd} {amp/2} {freq} 0 0 180)
vtn2 tn2 tn3 sin(0 {amp/2*r2} {2*freq} 0 0 {p2})
vtn3 tn3 tn4 sin(0 {amp/2*r3} {3*freq} 0 0 {p3+180})
vtn4 tn4 0 sin(0 {amp/2*r4} {4*freq} 0 0 {p4})
rtp tps tp 20
rtn tns tn 20

xbias vdd 0 ibias en fs vbp itail idet irep ibuf vbk bias
xdet vdd 0 tp tn vdet vb en idet detector
xrep vdd 0 varef vrep vb en irep replica
xota vdd 0 vrep vdet vctrl vbp ota

* next stages
xcv vctrl 0 cap_cmim w=82u l=82u
xmb itail itail 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrb ibuf nref 0 rppd w=1u l=81u
xmbr nref nref 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrlt varef t1 0 rhigh w=0.5u l=1015u
xrlb t1 0 0 rhigh w=0.5u l=1691u
xclt t1 0 cap_cmim w=63.2u l=63.2u

* top-level wires
xwtp tp 0 cparasitic c=15f
xwtn tn 0 cparasitic c=15f
xwvc vctrl 0 cparasitic c=10f
xwvd vdet 0 cparasitic c=5f
xwvr vrep 0 cparasitic c=5f

* hold-node pre-settle
* For the first 3 ns a bench current pulls the hold node to the replica output plus the expected
* offset, and then it is zero.
bpre 0 vdet i = time < {presettle} ? (v(vrep) + offset - v(vdet)) * 1m : 0
.ends amplitude_block
"""


@dataclass(frozen=True)
class BlockCase:
    name: str
    amplitude: float
    frequency: float
    offset: float
    shape: tuple = ()
    gate_bias: float = float("nan")


HARMONICS = (2, 3, 4)


def drive_start(amplitude, shape):
    """(positive, negative) side's drive less its mean at time zero, where the fundamental is zero."""
    positive = sum(0.5 * amplitude * ratio * np.sin(np.radians(phase)) for ratio, phase in shape)
    negative = sum(0.5 * amplitude * ratio * np.sin(np.radians(phase) + (order % 2) * np.pi)
                   for order, (ratio, phase) in zip(HARMONICS, shape))
    return float(positive), float(negative)


def tank_shape(time, positive, negative, start, stop):
    """((ratio, phase in degrees) of harmonics 2 to 4 to each side's fundamental), in SIN form.

    Each side is written a1 sin(w t) + an sin(n w t + phase) in the time frame of its own
    fundamental, and the two sides are averaged. Fitted over the whole periods of the
    differential voltage between start and stop.
    """
    time, positive, negative = (np.asarray(values, float) for values in (time, positive, negative))
    edges = measure.crossings(time, positive - negative)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"fewer than 3 rising crossings between {start:g} and {stop:g} s")
    first, last = edges[0], edges[-1]
    period = (last - first) / (len(edges) - 1)
    grid = np.linspace(first, last, 64 * (len(edges) - 1), endpoint=False)
    angle = 2 * np.pi * (grid - first) / period
    shape = []
    for order in HARMONICS:
        ratios, phases = [], []
        for side in (positive, negative):
            wave = np.interp(grid, time, side)
            fundamental = 2 * np.mean(wave * np.exp(-1j * angle))
            harmonic = 2 * np.mean(wave * np.exp(-1j * order * angle))
            if abs(fundamental) == 0:
                raise MeasureError("a tank side has no fundamental")
            # cosine phases to sine phases, then into the side's own frame
            ratios.append(abs(harmonic) / abs(fundamental))
            phases.append(np.exp(1j * (np.angle(harmonic) + np.pi / 2 - order * (np.angle(fundamental) + np.pi / 2))))
        shape.append((float(np.mean(ratios)), float(np.degrees(np.angle(np.mean(phases))) % 360)))
    return tuple(shape)


@dataclass
class Reading:
    amplitude: float
    vdet: float
    vrep: float
    tau: float


class AtTemperature:
    """A corner whose decks run at another temperature.

    A `.temp` line after the header's overrides it (checked in a run at tt), where an
    `.options temp=` does not.
    """

    def __init__(self, corner, temp):
        self.corner, self.temp = corner, temp

    def run(self, name, body, **options):
        return self.corner.run(name, f".temp {self.temp:g}\n" + body, **options)

    def raw(self, name):
        return self.corner.raw(name)

    def __getattr__(self, name):
        return getattr(self.corner, name)


def at(corner, temp):
    return corner if temp is None or np.isclose(temp, corner.temp) else AtTemperature(corner, temp)


def settled_value(time, value, tau_range=TAU_RANGE):
    """(final value, time constant) of a first-order approach, by least squares."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 8 or len(time) != len(value) or not np.all(np.isfinite(value)):
        raise MeasureError("a settling fit needs 8 or more finite samples, one a time")
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasureError("the samples must span some time")
    scaled = (time - time[0]) / span
    low, high = (bound / span for bound in tau_range)

    def error(parameters):
        final, start, tau = parameters
        return final + (start - final) * np.exp(-scaled / tau) - value

    guess = np.clip(0.5, low, high)
    fit = least_squares(error, [value[-1], value[0], guess], bounds=([-np.inf, -np.inf, low], [np.inf, np.inf, high]))
    if not fit.success:
        raise MeasureError("the settling fit did not converge")
    final, _, tau = fit.x
    if abs(final - value[-1]) > MOST_EXTRAPOLATED:
        raise MeasureError(f"the fitted final value lies {1e3 * abs(final - value[-1]):.1f} mV from the last sample")
    return float(final), float(tau * span)


@dataclass
class Detector:
    """Hold-node voltage against differential peak amplitude: a quadratic fit, or a line through two points."""
    amplitudes: tuple
    vdet: tuple

    def __post_init__(self):
        amplitudes, vdet = np.asarray(self.amplitudes, float), np.asarray(self.vdet, float)
        if amplitudes.ndim != 1 or amplitudes.shape != vdet.shape:
            raise MeasureError("a detector table needs one hold-node voltage for each amplitude")
        if len(amplitudes) < 2:
            raise MeasureError("a detector table needs two or more amplitudes")
        if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(vdet))) or np.any(amplitudes <= 0):
            raise MeasureError("a detector table holds positive, finite amplitudes and finite voltages")
        if len(np.unique(amplitudes)) != len(amplitudes):
            raise MeasureError("two entries of a detector table share an amplitude")
        order = np.argsort(amplitudes)
        self.amplitudes, self.vdet = tuple(amplitudes[order]), tuple(vdet[order])
        self._fit = np.polyfit(amplitudes[order], vdet[order], min(2, len(amplitudes) - 1))

    def __call__(self, amplitude):
        return float(np.polyval(self._fit, amplitude))

    def slope(self, amplitude):
        return float(np.polyval(np.polyder(self._fit), amplitude))

    def shifted(self, volts):
        return Detector(self.amplitudes, tuple(value + volts for value in self.vdet))

    @property
    def span(self):
        return self.amplitudes[0], self.amplitudes[-1]


def core_need(amplitude, run_amplitude, run_current):
    """Tail current that the core needs for an amplitude, in proportion to a forced run's."""
    if run_amplitude <= 0 or run_current <= 0:
        raise MeasureError("the forced run must have a positive amplitude and tail current")
    return run_current * amplitude / run_amplitude


def equilibrium(detector, loop_current, core_current, low, high):
    """Amplitude at which the loop's tail current, commanded through the hold node, meets the core's need.

    The loop must be a negative-feedback one: its current less the core's falls as the amplitude
    rises, whichever signs the detector and the loop path have on their own.
    """
    def excess(amplitude):
        return loop_current(detector(amplitude)) - core_current(amplitude)

    if not low < high:
        raise MeasureError("the amplitude bracket must rise")
    at_low, at_high = excess(low), excess(high)
    if at_low < at_high:
        raise MeasureError("the loop's current rises against the core's with amplitude: positive feedback")
    if at_low * at_high > 0:
        raise MeasureError(f"no equilibrium between {low:.3f} and {high:.3f} V "
                           f"(excess current {1e3 * at_low:.3f} and {1e3 * at_high:.3f} mA)")
    return float(brentq(excess, low, high, xtol=1e-7))


def error_pct(model, transistor):
    if not transistor > 0:
        raise MeasureError("the transistor amplitude must be positive")
    return 100.0 * abs(model - transistor) / transistor


def worst_error(model, transistor):
    """(case, % error) of the case whose model amplitude lies farthest from the transistors'."""
    if not model or set(model) != set(transistor):
        raise MeasureError("the model and the transistors must have the same cases")
    return measure.largest({tag: error_pct(model[tag], transistor[tag]) for tag in model})


def conditions(vdd, temp, supplies=SUPPLIES, temperatures=TEMPERATURES):
    """Distinct (supply, temperature) pairs: the supplies at the corner's temperature and the
    temperatures at its supply, the corner's own first."""
    found = [(vdd, temp)]
    for pair in [(supply, temp) for supply in supplies] + [(vdd, value) for value in temperatures]:
        if not any(np.isclose(pair, known).all() for known in found):
            found.append(pair)
    return found


def block_body(cases, presettle=PRESETTLE):
    """Deck body of one amplitude_block for each case, all in one transient."""
    if not cases:
        raise SimulationError("a block run needs at least one case")
    body = "vdd vdd 0 {vdd}\n" + BLOCK.replace("{presettle}", f"{presettle:.4g}")
    for case in cases:
        harmonics = " ".join(f"r{order}={ratio:.5f} p{order}={phase:.2f}"
                             for order, (ratio, phase) in zip(HARMONICS, case.shape))
        body += (f"x{case.name} vdd amplitude_block amp={case.amplitude:.5f} freq={case.frequency:.6g} "
                 f"offset={case.offset:.5f} {harmonics}\n")
        # The harmonics leave each side away from its mean at time zero, which would charge the
        # coupling capacitors off their settled level and take the 16 ns of the gate bias to
        # clear. The gates start that far above VB instead, and VB is held at its own level for
        # the operating point, since its divider would otherwise take the gates' pull for 1 us.
        if case.shape and np.isfinite(case.gate_bias):
            positive, negative = drive_start(case.amplitude, case.shape)
            body += (f".ic v(x{case.name}.xdet.gp)={case.gate_bias + positive:.5f} "
                     f"v(x{case.name}.xdet.gn)={case.gate_bias + negative:.5f} v(x{case.name}.vb)={case.gate_bias:.5f}\n")
    return body


def block_runs(corner, name, cases, stop, vdd=None, temp=None):
    """{case name: Reading} from one transient of a bench block for each case."""
    saved = " ".join(f"v(x{case.name}.{node})" for case in cases for node in _SAVED)
    body = block_body(cases) + f"""
.save {saved}
{loop.TRANSIENT.format(stop=stop)}
write {name}.raw {saved}
.endc
"""
    at(corner, temp).run(name, body, top=False, vdd=vdd)
    plot = corner.raw(name)[-1]
    time = plot["time"]
    readings = {}
    for case in cases:
        try:
            tank = plot[f"v(x{case.name}.tp)"] - plot[f"v(x{case.name}.tn)"]
            vdet, vrep = plot[f"v(x{case.name}.vdet)"], plot[f"v(x{case.name}.vrep)"]
        except KeyError as missing:
            raise SimulationError(f"{name}: no vector {missing} in the raw file") from None
        middles, _ = measure.envelope(time, tank, FIT_START, stop)
        held = measure.period_means(time, tank, vdet, FIT_START, stop)
        final, tau = settled_value(middles, held)
        readings[case.name] = Reading(amplitude=measure.amplitude(time, tank, stop - 10e-9, stop), vdet=final,
                                      vrep=float(np.mean(vrep[time >= stop - 5e-9])), tau=tau)
    return readings


@dataclass
class Condition:
    vdd: float
    temp: float
    amplitudes: dict = field(default_factory=dict)
    vrep: dict = field(default_factory=dict)


@dataclass
class AmplitudeModel:
    corner: str
    vdd: float
    temp: float
    detectors: dict
    vrep: dict
    amplitudes: dict
    tail_current: dict
    gates: dict
    transistor: dict
    transistor_hold: dict
    transistor_loop: dict
    conditions: list
    cpu: float

    def amplitude(self, tag):
        return self.amplitudes[tag]

    def detector(self, tag):
        return self.detectors[tag]

    def _along(self, key):
        """The conditions that move only this key from the corner's, in rising order."""
        held = "temp" if key == "vdd" else "vdd"
        along = [condition for condition in self.conditions if np.isclose(getattr(condition, held), getattr(self, held))]
        return sorted(along, key=lambda condition: getattr(condition, key))

    def figures(self):
        found = {}
        for tag in self.amplitudes:
            detector, run = self.detectors[tag], self.transistor[tag]
            found[f"amp_{tag}_vpk"] = self.amplitudes[tag]
            found[f"amp_forced_{tag}_vpk"] = run.amplitude
            found[f"amp_forced_err_{tag}_pct"] = error_pct(self.amplitudes[tag], run.amplitude)
            found[f"det_slope_{tag}_v_per_v"] = detector.slope(self.amplitudes[tag])
            found[f"vdet_{tag}_v"] = detector(self.amplitudes[tag])
            found[f"vrep_{tag}_v"] = self.vrep[tag]
            found[f"tail_{tag}_ma"] = 1e3 * self.tail_current[tag]
            found[f"gate_{tag}_v"] = self.gates[tag]
            found[f"vdet_transistor_{tag}_v"] = self.transistor_hold[tag]
            # hold node of the whole circuit against the block's at the same amplitude
            found[f"det_err_{tag}_mv"] = 1e3 * (self.transistor_hold[tag] - detector(run.amplitude))
            found[f"amp_transistor_{tag}_vpk"] = self.transistor_loop[tag]
            found[f"amp_err_{tag}_pct"] = error_pct(self.amplitudes[tag], self.transistor_loop[tag])
            for condition in self.conditions[1:]:
                found[f"amp_{tag}_{label(condition.vdd, condition.temp)}_vpk"] = condition.amplitudes[tag]
            for key, title in (("vdd", "supply"), ("temp", "temp")):
                values = [condition.amplitudes[tag] for condition in self._along(key)]
                found[f"amp_{tag}_{title}_spread_mv"] = 1e3 * (max(values) - min(values))
        found["amp_forced_err_pct"] = worst_error(self.amplitudes, {tag: run.amplitude for tag, run in self.transistor.items()})[1]
        found["amp_err_pct"] = worst_error(self.amplitudes, self.transistor_loop)[1]
        found["amp_model_cpu_s"] = self.cpu
        return found

    def curves(self):
        found = {}
        for key, title, unit in (("vdd", "supply", "vdd_v"), ("temp", "temperature", "temp_c")):
            along = self._along(key)
            found[title] = {unit: [float(getattr(condition, key)) for condition in along]}
            for tag in self.amplitudes:
                found[title][f"amp_{tag}_vpk"] = [float(condition.amplitudes[tag]) for condition in along]
                found[title][f"vrep_{tag}_v"] = [float(condition.vrep[tag]) for condition in along]
        found["detector"] = {tag: {"amp_vpk": list(map(float, detector.amplitudes)),
                                   "vdet_v": list(map(float, detector.vdet))}
                             for tag, detector in self.detectors.items()}
        return found


def label(vdd, temp):
    sign = "m" if temp < 0 else ""
    return f"vdd{int(round(vdd * 100)):03d}_t{sign}{int(round(abs(temp)))}"


def commanded_gate(sweep, vdet, vrep, sweep_vrep):
    """Gate that a hold-node voltage commands through a transfer taken with VREP held elsewhere.

    The ota compares the hold node with VREP, so the hold node is moved by the difference. At tt
    0.5 mV of VREP moves the tail current by about 2.5%.
    """
    return sweep.gate_at(vdet - vrep + sweep_vrep)


def loop_amplitude(sweep, gate, amplitude, vdet, detector_slope):
    """Amplitude at which the transistor loop stands, one linear step from a forced run.

    The hold node moves with the block detector's slope (loop.linear_step).
    """
    return loop.linear_step(sweep, gate, amplitude, vdet, detector_slope)[1]


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def solve(detector, sweep, run_amplitude, run_current):
    """Model amplitude from a detector table, the loop's .dc transfer and a forced run of the core.

    The search reaches half the table's span beyond either end. The hold node found must lie
    inside the transfer's sweep, where its current is simulated and not held at an end value.
    """
    low, high = detector.span
    widen = 0.5 * (high - low)
    amplitude = equilibrium(detector, lambda vdet: sweep.at(vdet, sweep.current),
                            lambda value: core_need(value, run_amplitude, run_current), low - widen, high + widen)
    if not sweep.vdet[0] <= detector(amplitude) <= sweep.vdet[-1]:
        raise MeasureError(f"the hold node at {detector(amplitude):.4f} V lies outside the loop transfer's sweep "
                           f"({sweep.vdet[0]:.4f} to {sweep.vdet[-1]:.4f} V)")
    return amplitude


def _transfer(corner, name, point, vrep, vdd, temp, span=TRANSFER_SPAN):
    """The loop's .dc transfer at a condition; CS is taken to follow the supply."""
    cs = point.run.cs + (0.0 if vdd is None else vdd - corner.vdd)
    return loop.transfer(at(corner, temp), name, point.code, point.vtune, vrep, cs, vdd=vdd, span=span)


def solved(corner, name, detector, point, vrep, vdd, temp):
    """(model amplitude, loop transfer) at a condition.

    The transfer spans 50 mV either side of VREP, which holds every equilibrium of the design. A
    hold node outside it takes one more transfer, three times as wide.
    """
    sweep = _transfer(corner, name, point, vrep, vdd, temp)
    try:
        return solve(detector, sweep, point.run.amplitude, point.run_current), sweep
    except MeasureError as error:
        if "outside the loop transfer" not in str(error):
            raise
    sweep = _transfer(corner, f"{name}_wide", point, vrep, vdd, temp, span=3 * TRANSFER_SPAN)
    return solve(detector, sweep, point.run.amplitude, point.run_current), sweep


def characterise(corner, points, supplies=SUPPLIES, temperatures=TEMPERATURES):
    """Settled amplitude of each end case from the detector and replica block runs and the loop's
    .dc transfer, held against one whole-circuit forced run of each case.

    Over supply and temperature the detector runs and the transfer move with the condition, and
    the core's need stays at the corner's, since the loop gain leaves the amplitude little
    dependent on it. A condition's detector table is the corner's, moved by the shift of its hold
    node at the corner's amplitude.
    """
    if not points:
        raise MeasureError("the model needs at least one end case")
    start = _cpu()

    # The quick point's whole-circuit run of each case, whose hold node has settled: the tank's
    # waveform for the detector's drive, the hold node to start the block runs from, and the
    # transistors' own loop amplitude one linear step from it.
    transistor, held, shapes = {}, {}, {}
    for tag, point in points.items():
        run = transistor[tag] = point.run
        plot = corner.raw(run.name)[-1]
        end = float(plot["time"][-1])
        held[tag] = run.vdet
        shapes[tag] = tank_shape(plot["time"], plot["v(x1.tp)"], plot["v(x1.tn)"], end - 10e-9, end)

    # detector table at the corner, each hold node started a little under the whole circuit's
    tables = {tag: [BlockCase(f"{tag}_{index}", amplitude, transistor[tag].frequency,
                              held[tag] - transistor[tag].vrep - BLOCK_BELOW
                              + loop.DETECTOR_GAIN * (amplitude - transistor[tag].amplitude), shapes[tag],
                              transistor[tag].slow["x1.vb"])
                    for index, amplitude in enumerate(np.round(transistor[tag].amplitude * np.array(SPAN), 4))]
              for tag in points}
    readings = block_runs(corner, "amplitude_blocks", [case for cases in tables.values() for case in cases],
                          CORNER_STOP)
    detectors, vrep = {}, {}
    for tag, cases in tables.items():
        own = [readings[case.name] for case in cases]
        detectors[tag] = Detector(tuple(reading.amplitude for reading in own), tuple(reading.vdet for reading in own))
        vrep[tag] = float(np.mean([reading.vrep for reading in own]))

    # equilibrium at the corner
    amplitudes, currents, gates = {}, {}, {}
    for tag, point in points.items():
        amplitudes[tag], sweep = solved(corner, f"amplitude_{tag}_dc", detectors[tag], point, vrep[tag], None, None)
        currents[tag] = sweep.at(detectors[tag](amplitudes[tag]), sweep.current)
        gates[tag] = commanded_gate(point.sweep, detectors[tag](amplitudes[tag]), vrep[tag], point.run.vrep)
    found = [Condition(corner.vdd, corner.temp, dict(amplitudes), dict(vrep))]

    # supply and temperature
    for vdd, temp in conditions(corner.vdd, corner.temp, supplies, temperatures)[1:]:
        name = f"amplitude_{label(vdd, temp)}"
        supply = None if np.isclose(vdd, corner.vdd) else vdd
        here = Condition(vdd, temp)
        cases = [BlockCase(tag, amplitudes[tag], transistor[tag].frequency, detectors[tag](amplitudes[tag]) - vrep[tag],
                           shapes[tag], transistor[tag].slow["x1.vb"]) for tag, point in points.items()]
        readings = block_runs(corner, f"{name}_blocks", cases, CONDITION_STOP, vdd=supply, temp=temp)
        for tag, point in points.items():
            reading = readings[tag]
            moved = detectors[tag].shifted(reading.vdet - detectors[tag](reading.amplitude))
            here.amplitudes[tag], _ = solved(corner, f"{name}_{tag}_dc", moved, point, reading.vrep, supply, temp)
            here.vrep[tag] = reading.vrep
        found.append(here)

    # the transistors' loop amplitude, one linear step from the quick point's run
    settled = {tag: loop_amplitude(point.sweep, point.run_gate, transistor[tag].amplitude, held[tag],
                                   detectors[tag].slope(transistor[tag].amplitude))
               for tag, point in points.items()}

    return AmplitudeModel(corner=corner.name, vdd=corner.vdd, temp=corner.temp, detectors=detectors, vrep=vrep,
                          amplitudes=amplitudes, tail_current=currents, gates=gates, transistor=transistor,
                          transistor_hold=held, transistor_loop=settled, conditions=found, cpu=_cpu() - start)
