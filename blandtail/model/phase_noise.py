"""Phase noise at 1 MHz from the .noise densities of the tail, the pair, the tank loss and the
varactor bias network, each weighted by the impulse sensitivity of the node where it enters.

ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure
here is an estimate built from .noise.
"""

from dataclasses import dataclass, field
from types import SimpleNamespace

import numpy as np

from .. import loop, measure
from ..spice import SimulationError
from . import frequency, isf

# charge a pulse puts in, about 2% of a side's peak charge; 20 ps wide, a seventeenth of a period
PULSE_WIDTH = 20e-12

# the phase is read from this long after a pulse, four envelope time constants at the 130 MHz
# envelope pole, to the next pulse
READ_DELAY = 5.0e-9
READ_WIDTH = 1.0e-9

# the run starts with the tank kicked near its swing, settled by then at the held gate
WARM_UP = 20e-9


@dataclass
class Injection:
    node: str
    charge: float
    at: float
    phase: float = float("nan")
    step: float = float("nan")

    @property
    def sensitivity(self):
        return self.step / self.charge


def schedule(nodes, period, start=WARM_UP):
    """Pulse times for [(node, charge, count, phases)], each pulse 1/phases of a period later in phase than the last.

    Pulses follow one another by a whole number of periods plus that fraction, far enough apart
    for each to be read before the next. A count of phases / 2 covers half a period.
    """
    whole = np.ceil((READ_DELAY + READ_WIDTH + 0.2e-9) / period) * period
    plan, at = [], start
    for node, charge, count, phases in nodes:
        for _ in range(count):
            plan.append(Injection(node=node, charge=charge, at=at))
            at += whole + period / phases
    return plan, at


def pulses(plan):
    """One PWL current source a node, each pulse a 20 ps rectangle of its charge."""
    lines = []
    for number, node in enumerate(dict.fromkeys(injection.node for injection in plan)):
        points = ["0 0"]
        for injection in (item for item in plan if item.node == node):
            amps = injection.charge / PULSE_WIDTH
            start, stop = injection.at, injection.at + PULSE_WIDTH
            points += [f"{start - 1e-12:.6e} 0", f"{start:.6e} {amps:.5g}",
                       f"{stop:.6e} {amps:.5g}", f"{stop + 1e-12:.6e} 0"]
        lines.append(f"iinject{number} 0 {node} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def injection_run(corner, name, code, vtune, gate, slow, plan, stop, extra=(), saved=()):
    """The whole circuit at a held gate with the planned pulses; returns (plot, time, tank).

    Each pulse of the plan gets its phase and its phase step filled in; the extra pulses are
    only applied, and the first of them ends the last plateau.
    """
    nodes = " ".join(f"v({node})" for node in ("x1.tp", "x1.tn") + tuple(saved))
    stimulus = loop.kick() + f"vforce {loop.GATE} 0 {gate:.5f}\n" + pulses(list(plan) + list(extra))
    plot, time, tank = loop._transient(corner, name, code, vtune, stimulus, slow, nodes, stop, None)
    edges = np.sort(np.concatenate([measure.crossings(time, tank), measure.crossings(time, tank, rising=False)]))
    period = 2 * float(np.median(np.diff(edges)))
    end = min([item.at for item in extra] + [float(time[-1])])
    steps = isf.phase_steps(edges, [item.at for item in plan], end, READ_DELAY, period)
    for injection, step in zip(plan, steps):
        injection.phase = isf.oscillation_phase(time, tank, injection.at)
        injection.step = step
    return plot, time, tank


# the nodes where each source enters; a pulse puts charge into the node from ground
TANK = "x1.tp"
TAIL = "x1.cs"
GATES = ("x1.xcore.g0p", "x1.xcore.g1p")
TAP = "x1.xcore.t1"

# the tap holds 6 pF, so a pulse there moves the frequency for microseconds: the shift is read
# as a frequency change, well after the gates have shared the charge
TAP_CHARGE = 150e-15
TAP_READ = (10e-9, 3e-9)

CHARGE = 20e-15
HARMONICS = 3


def subcircuit(text, name):
    """Lines of one subcircuit of a netlist, continuation lines joined."""
    try:
        return [" ".join(words) for words in frequency.subcircuit(text.replace("\n+", " "), name)]
    except measure.MeasureError:
        raise SimulationError(f"the netlist has no subcircuit {name}") from None


def instances(lines, model, terminals):
    """(name, nodes, parameters) of every instance of a model whose first nodes include all the given nets."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if len(names) < 2 or names[-1].lower() != model:
            continue
        nodes = [node.lower() for node in names[:-1]]
        if all(net in nodes[:len(terminals) + 1] for net in terminals):
            found.append((words[0].lower(), nodes, [word for word in words[1:] if "=" in word]))
    return found


def pair_devices(netlist_text):
    """The devices of the pair half whose gate is TN, as (nodes, parameters), drain and source on TP and CS."""
    lines = subcircuit(netlist_text, "core")
    devices = [(nodes, parameters) for _, nodes, parameters in instances(lines, "sg13_lv_nmos", ("tp", "cs", "tn"))
               if nodes[1] == "tn" and {nodes[0], nodes[2]} == {"tp", "cs"}]
    if not devices:
        raise SimulationError("no pair device with its gate on TN in the core")
    return devices


def gate_resistors(netlist_text):
    """{gate node: [(nodes, parameters)]} of the resistors that bias each varactor gate."""
    lines = subcircuit(netlist_text, "core")
    found = {}
    for gate in ("g0p", "g1p"):
        found[gate] = [(nodes, parameters, model) for model in ("rhigh", "rppd")
                       for _, nodes, parameters in instances(lines, model, (gate,)) if gate in nodes[:2]]
        if not found[gate]:
            raise SimulationError(f"no bias resistor on {gate} in the core")
    return found


def excluded_prefixes(netlist_text):
    """Noise vector prefixes of the varactor gate resistors, which their own term counts."""
    lines = subcircuit(netlist_text, "core")
    names = set()
    for gate in ("g0p", "g0n", "g1p", "g1n"):
        for model in ("rhigh", "rppd"):
            names.update(name for name, nodes, _ in instances(lines, model, (gate,)) if gate in nodes[:2])
    return tuple(f"onoise_n.x1.xcore.{name}." for name in sorted(names))


def spectrum_at(frequency, density, points):
    return np.array([measure.density_at(frequency, density, point) for point in np.atleast_1d(points)])


def tank_noise(corner, name, code, vtune, netlist_text, frequencies):
    """(tank loss current density at TP in A^2/Hz, tap voltage density in V^2/Hz), each at the given frequencies.

    The tank and CS are held at VDD, so the pair is off and its noise and the tail's stay out of
    the held node; the current into the source that holds TP is every loss at that node. The
    varactor gate resistors' share is taken off by device, since their own term counts them.
    """
    body = loop.sources(code, vtune).replace(f"vtune vtunes 0 {vtune}", f"vtune vtunes 0 dc {vtune} ac 1") + f"""
vholdp x1.tp held {{vdd}}
vsense held 0 0
hsense sense 0 vsense 1
vholdn x1.tn 0 {{vdd}}
vholdc x1.cs 0 {{vdd}}
.options method=gear reltol=1e-4
.control
op
noise v(sense) vtune dec 10 1e4 1e10 1
setplot noise1
write {name}_tank.raw all
noise v({TAP}) vtune dec 10 1e4 1e10
setplot noise3
write {name}_tap.raw onoise_spectrum
.endc
"""
    corner.run(name, body)
    plot = corner.raw(f"{name}_tank")[-1]
    frequency = np.real(plot["frequency"])
    excluded = excluded_prefixes(netlist_text)
    devices = [vector for vector in plot if vector.startswith(excluded) and vector.count(".") == 4
               and not vector.endswith(("_body", "_end"))]
    if len(devices) < 4:
        raise SimulationError(f"{name}: found {len(devices)} of the varactor gate resistors in the noise vectors")
    total = np.real(plot["onoise_spectrum"]) ** 2 - sum(np.real(plot[vector]) ** 2 for vector in devices)
    tap = corner.raw(f"{name}_tap")[-1]
    return (spectrum_at(frequency, total, frequencies),
            spectrum_at(np.real(tap["frequency"]), np.real(tap["onoise_spectrum"]) ** 2, frequencies))


def resistor_noise(corner, name, resistors, frequencies):
    """Short-circuit noise current density in A^2/Hz of each gate's bias resistors, at the given frequencies."""
    body, order = "vin nin 0 dc 0 ac 1\nrin nin 0 1\n", []
    for gate, devices in resistors.items():
        for index, (_, parameters, model) in enumerate(devices):
            tag = f"{gate}_{index}"
            body += f"vs_{tag} n_{tag} 0 0\nh_{tag} out_{tag} 0 vs_{tag} 1\nx_{tag} n_{tag} 0 0 {model} {' '.join(parameters)}\n"
            order.append((gate, tag))
    body += ".control\nop\n"
    for number, (gate, tag) in enumerate(order):
        body += (f"noise v(out_{tag}) vin dec 10 1e4 1e10\n"
                 f"setplot noise{2 * number + 1}\nwrite {name}_{number}.raw onoise_spectrum\n")
    corner.run(name, body + ".endc\n", top=False)
    found = {gate: np.zeros(len(np.atleast_1d(frequencies))) for gate in resistors}
    for number, (gate, _) in enumerate(order):
        plot = corner.raw(f"{name}_{number}")[-1]
        found[gate] += spectrum_at(np.real(plot["frequency"]), np.real(plot["onoise_spectrum"]) ** 2, frequencies)
    return found


def pair_noise(corner, name, devices, biases, frequencies):
    """Drain current noise density in A^2/Hz of the pair half at each (TP, TN, CS) bias, at the given frequencies."""
    node = {"tp": "ntp", "tn": "ntn", "cs": "ncs"}
    body = "vtp ntps 0 dc 1.2 ac 1\nvsense ntps ntp 0\nhsense out 0 vsense 1\nvtn ntn 0 dc 1.2\nvcs ncs 0 dc 0.5\n"
    for index, (nodes, parameters) in enumerate(devices):
        body += f"xpair{index} {' '.join(node[net] for net in nodes[:3])} 0 sg13_lv_nmos {' '.join(parameters)}\n"
    body += ".control\n"
    for number, (tp, tn, cs) in enumerate(biases):
        body += (f"alter vtp dc = {tp:.5f}\nalter vtn dc = {tn:.5f}\nalter vcs dc = {cs:.5f}\nop\n"
                 f"noise v(out) vtp dec 10 1e4 1e10\nsetplot noise{2 * number + 1}\n"
                 f"write {name}_{number}.raw onoise_spectrum\n")
    corner.run(name, body + ".endc\n", top=False)
    found = []
    for number in range(len(biases)):
        plot = corner.raw(f"{name}_{number}")[-1]
        found.append(spectrum_at(np.real(plot["frequency"]), np.real(plot["onoise_spectrum"]) ** 2, frequencies))
    return np.array(found)


def series_of(plan, node, half=False, harmonics=4):
    """Fourier series of the sensitivity at a node in rad/C; with half, the samples cover half a
    period and are repeated a half period on, as the pair's symmetry repeats them at CS."""
    chosen = [injection for injection in plan if injection.node == node]
    phases = np.array([injection.phase for injection in chosen])
    values = np.array([injection.sensitivity for injection in chosen])
    if half:
        phases, values = np.concatenate([phases, phases + np.pi]), np.concatenate([values, values])
    return isf.fourier(phases, values, harmonics)


def one_period(time, tank, signals, before, samples=32):
    """Phases and signal values at evenly spread points of the last whole period before a time."""
    rising = measure.crossings(time, tank)
    rising = rising[rising < before]
    if len(rising) < 2:
        raise SimulationError("no whole period before the first pulse")
    start, stop = rising[-2], rising[-1]
    points = start + (stop - start) * np.arange(samples) / samples
    return 2 * np.pi * np.arange(samples) / samples, [np.interp(points, time, signal) for signal in signals]


@dataclass
class PhaseNoise:
    offset: float
    frequency: float
    offsets: np.ndarray
    rates: dict
    sensitivities: dict = field(default_factory=dict)
    densities: dict = field(default_factory=dict)
    tap_hz_per_v: float = float("nan")

    def dbc(self, term, offset=None):
        offset = self.offset if offset is None else offset
        return isf.ssb_dbc(float(np.exp(np.interp(np.log(offset), np.log(self.offsets), np.log(self.rates[term])))), offset)

    @property
    def total(self):
        return isf.power_sum_dbc(self.dbc(term) for term in self.rates)

    def figures(self):
        found = {f"pn_{term}_dbc": self.dbc(term) for term in self.rates}
        found["pn_dbc"] = self.total
        found["pn_f0_ghz"] = self.frequency / 1e9
        found["pn_tap_mhz_per_v"] = self.tap_hz_per_v / 1e6
        found.update(self.densities)
        found.update(self.sensitivities)
        return found

    def curves(self):
        total = sum(self.rates.values())
        return {"offset_hz": list(self.offsets),
                "terms_dbc": {term: [isf.ssb_dbc(rate, offset) for rate, offset in zip(rates, self.offsets)]
                              for term, rates in self.rates.items()},
                "total_dbc": [isf.ssb_dbc(rate, offset) for rate, offset in zip(total, self.offsets)]}


def characterise(corner, code, vtune, gate, slow, frequency_guess, offset=1e6):
    """Phase noise at the offset, each term on its own, at a held gate near the loop's."""
    netlist = corner.netlist.read_text()
    period = 1 / frequency_guess
    plan, end = schedule([(TANK, CHARGE, 12, 12), (TAIL, CHARGE, 8, 16)] + [(node, CHARGE, 8, 8) for node in GATES], period)
    tap = Injection(node=TAP, charge=TAP_CHARGE, at=end)
    saved = ("x1.cs", "x1.vdet", TAP)
    plot, time, tank = injection_run(corner, "pn_isf", code, vtune, gate, slow, plan, end + sum(TAP_READ) + 0.3e-9,
                                     extra=[tap], saved=saved)
    frequency = measure.frequency(time, tank, WARM_UP - 5e-9, WARM_UP)

    # tap: a frequency change per volt, read once the gates have shared the charge
    before, after = (end - 3e-9, end), (end + TAP_READ[0], end + sum(TAP_READ))
    tap_volts = [float(np.mean(plot[f"v({TAP})"][(time >= low) & (time <= high)])) for low, high in (before, after)]
    tap_hz = [measure.frequency(time, tank, low, high) for low, high in (before, after)]
    if abs(tap_volts[1] - tap_volts[0]) < 1e-3:
        raise SimulationError(f"the tap pulse moved the tap by only {1e3 * (tap_volts[1] - tap_volts[0]):.3f} mV")
    tap_hz_per_v = (tap_hz[1] - tap_hz[0]) / (tap_volts[1] - tap_volts[0])

    # sensitivities in rad/C
    tank_series = series_of(plan, TANK)
    tail_series = series_of(plan, TAIL, half=True)
    gate_series = {gate_node: series_of(plan, gate_node, harmonics=HARMONICS) for gate_node in GATES}
    pair_series = tail_series - tank_series

    # densities, one frequency list for the offsets and the harmonics
    offsets = np.logspace(5, 7, 9)
    harmonics = frequency * np.arange(1, HARMONICS + 1)
    points = np.concatenate([offsets, harmonics])
    settled = (time >= WARM_UP - 5e-9) & (time <= WARM_UP)
    operating = SimpleNamespace(code=code, vtune=vtune, cs=float(np.mean(plot["v(x1.cs)"][settled])),
                                vdet=float(np.mean(plot["v(x1.vdet)"][settled])), slow=slow)
    tail = spectrum_at(*loop.tail_spectrum(corner, "pn_tail", operating, stop=3.2 * frequency, points=10), points) ** 2
    tank_loss, tap_voltage = tank_noise(corner, "pn_tank", code, vtune, netlist, points)
    resistors = resistor_noise(corner, "pn_gates", gate_resistors(netlist), points)
    phases, (tp, tn, cs) = one_period(time, tank, [plot["v(x1.tp)"], plot["v(x1.tn)"], plot["v(x1.cs)"]], plan[0].at)
    pair = pair_noise(corner, "pn_pair", pair_devices(netlist), list(zip(tp, tn, cs)), points)

    count = len(offsets)
    rates = {
        "tank": np.full(count, 2 * isf.sideband_density(isf.Series(0.0, tank_series.cosine[:HARMONICS], tank_series.sine[:HARMONICS]),
                                                         0.0, tank_loss[count:])),
        "tail": np.array([isf.sideband_density(tail_series, tail[index], tail[count:]) for index in range(count)]),
        "pair": 2 * np.array([isf.cyclostationary_density(pair_series(phases), pair[:, count],
                                                          np.clip(pair[:, index] - pair[:, count], 0, None))
                              for index in range(count)]),
        "varactor": sum(2 * np.array([isf.sideband_density(gate_series[node], resistors[node[-3:]][index],
                                                           resistors[node[-3:]][count:]) for index in range(count)])
                        for node in GATES),
        "tap": (2 * np.pi * tap_hz_per_v) ** 2 * tap_voltage[:count],
    }
    at = int(np.argmin(np.abs(offsets - offset)))
    densities = {"tail_1mhz_pa": 1e12 * float(np.sqrt(tail[at])), "tail_2f0_pa": 1e12 * float(np.sqrt(tail[count + 1])),
                 "tank_f0_pa": 1e12 * float(np.sqrt(tank_loss[count])),
                 "gate0_f0_pa": 1e12 * float(np.sqrt(resistors["g0p"][count]))}
    # harmonic peaks in rad per fC, for the record
    sensitivities = {f"isf_{name}_h{order}_mrad_per_fc": 1e-12 * series.harmonic(order)
                     for name, series in (("tank", tank_series), ("tail", tail_series), ("gate0", gate_series[GATES[0]]),
                                          ("gate1", gate_series[GATES[1]])) for order in range(3)}
    return PhaseNoise(offset=offset, frequency=frequency, offsets=offsets, rates=rates, sensitivities=sensitivities,
                      densities=densities, tap_hz_per_v=tap_hz_per_v)
