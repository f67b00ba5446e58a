"""Oscillation frequency and Kvco against coarse code and VTUNE, from the tank's capacitance per code
and the C-V of the two varactor sections, fitted to forced runs of the top level at a fixed gate."""

import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from .. import loop, measure
from ..measure import MeasureError
from ..spice import ROOT, SimulationError

INDUCTOR = ROOT / "cells" / "inductor.sp"
CORE = ROOT / "cells" / "core.sp"
TAP = "x1.xcore.t1"

# one side's varactor sections, the first with its gate returned to ground and the second to the tap
SECTIONS = ("xv0p", "xv1p")

VTUNE_RANGE = (0.1, 1.1)
STEPS = tuple(np.round(np.arange(0.1, 1.11, 0.1), 2))
BIT_CODES = (1, 2, 4)
BIT_VTUNE = 0.6
CHECK_CODE = 7
CHECK_VTUNE = (0.1, 0.6, 1.1)
LEAST_POINTS = 6

# A VTUNE step couples onto the varactor gates, which return to their levels through 5.5 kOhm,
# and the frequency follows over several ns. On a staircase of code 0 at tt with 12 ns steps (run
# frequency_settle_c0), the reading over the last 1.5 ns of a 7 ns step lay 0.28 to 0.69 MHz above
# the one at 12 ns, and 0.15 to 0.45 MHz at 8 ns, which took this module's runs from 37 s to 45 s
# of CPU. Runs started at a fixed VTUNE were within 0.11 MHz of their 12 ns reading after 7 ns.
FIRST = 7e-9
HOLD = 7e-9
READ = 1.5e-9
RISE = 50e-12

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


def spice_value(text):
    found = _NUMBER.match(text.strip())
    if not found:
        raise MeasureError(f"{text!r} is not a SPICE number")
    number, suffix = found.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def subcircuit(text, name):
    """Word lists of the lines inside a .subckt, comments and blank lines left out."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(words)
    raise MeasureError(f"no complete subcircuit {name}")


def differential_inductance(text):
    """Inductance between TP and TN of the coil's subcircuit, its halves in series through the tap."""
    lines = subcircuit(text, "inductor")
    if any(words[0][0] in "kK" for words in lines):
        raise MeasureError("the coil's halves are coupled, which the series sum leaves out")
    halves = [spice_value(words[3]) for words in lines if words[0][0] in "lL" and len(words) > 3]
    if not halves or min(halves) <= 0:
        raise MeasureError("the coil's subcircuit holds no inductance")
    return float(sum(halves))


def device_width(text, instance):
    for words in subcircuit(text, "core"):
        if words[0].lower() == instance.lower():
            for word in words:
                if word.lower().startswith("w="):
                    return spice_value(word[2:])
            raise MeasureError(f"{instance} has no width")
    raise MeasureError(f"no device {instance} in the core")


def tank_frequency(inductance, capacitance):
    return 1.0 / (2 * np.pi * np.sqrt(inductance * np.asarray(capacitance, float)))


def tank_capacitance(inductance, frequency):
    return 1.0 / ((2 * np.pi * np.asarray(frequency, float)) ** 2 * inductance)


def bit_states(code):
    if int(code) != code or not 0 <= code <= 7:
        raise MeasureError(f"code {code} lies outside 0 to 7")
    return np.array([(int(code) >> bit) & 1 for bit in range(3)])


@dataclass(frozen=True)
class Varactor:
    """C-V of a section, u being VTUNE less the section's gate level; capacitances per metre of width."""
    span: float
    centre: float
    spread: float

    def capacitance(self, width, u):
        return width * self.span * (1 + np.tanh((np.asarray(u, float) - self.centre) / self.spread)) / 2

    def slope(self, width, u):
        return width * self.span / (2 * self.spread) / np.cosh((np.asarray(u, float) - self.centre) / self.spread) ** 2


@dataclass(frozen=True)
class Tank:
    """Differential tank: the varactors' least capacitance is part of the fixed one."""
    inductance: float
    fixed: float
    bits: tuple
    varactor: Varactor
    widths: tuple

    def levels(self, tap):
        return (0.0, tap)

    def capacitance(self, code, vtune, tap):
        sections = sum(self.varactor.capacitance(width, np.asarray(vtune, float) - level)
                       for width, level in zip(self.widths, self.levels(tap)))
        return self.fixed + float(np.dot(bit_states(code), self.bits)) + sections

    def slope(self, vtune, tap):
        return sum(self.varactor.slope(width, np.asarray(vtune, float) - level)
                   for width, level in zip(self.widths, self.levels(tap)))

    def frequency(self, code, vtune, tap):
        return tank_frequency(self.inductance, self.capacitance(code, vtune, tap))

    def kvco(self, code, vtune, tap):
        """df/dVTUNE in Hz/V, which is -f/(2C) dC/dVTUNE."""
        return -self.frequency(code, vtune, tap) / (2 * self.capacitance(code, vtune, tap)) * self.slope(vtune, tap)


@dataclass(frozen=True)
class Reading:
    """One frequency read from a run; settle is its change from the window before, in Hz."""
    code: int
    vtune: float
    tap: float
    frequency: float
    amplitude: float = float("nan")
    settle: float = float("nan")


def _table(readings):
    if not readings:
        raise MeasureError("no readings to fit")
    codes = np.array([reading.code for reading in readings])
    vtune = np.array([reading.vtune for reading in readings], float)
    taps = np.array([reading.tap for reading in readings], float)
    frequency = np.array([reading.frequency for reading in readings], float)
    for values, what in ((vtune, "VTUNE"), (taps, "tap"), (frequency, "frequency")):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"a reading has no {what}")
    if np.any(frequency <= 0):
        raise MeasureError("a frequency must be positive")
    for code in codes:
        bit_states(code)
    return codes, vtune, taps, frequency


def fit(readings, inductance, widths):
    """(Tank, frequency residuals in Hz, model less run) fitted to code 0 across VTUNE and one bit a code.

    For a given centre and spread the capacitances enter linearly, so they are solved by least
    squares with each row weighted by f/2C, which makes the residuals frequency errors to first
    order. The centre and spread are then searched from a coarse grid. Each reading brings its own
    tap level, since a VTUNE staircase pushes charge through the gates into the tap's 6 pF and
    raised it by 28 mV over the 1 V of code 0 at tt.
    """
    codes, vtune, taps, frequency = _table(readings)
    if len(set(vtune[codes == 0])) < LEAST_POINTS:
        raise MeasureError(f"code 0 needs readings at {LEAST_POINTS} or more VTUNE levels, "
                           f"not {len(set(vtune[codes == 0]))}")
    for code in BIT_CODES:
        if code not in codes:
            raise MeasureError(f"no reading of code {code}, so its bank bit is not set apart")

    measured = tank_capacitance(inductance, frequency)
    weight = frequency / (2 * measured)
    states = np.array([bit_states(code) for code in codes], float)

    def solve(centre, spread):
        unit = Varactor(1.0, centre, spread)
        shape = unit.capacitance(widths[0], vtune) + unit.capacitance(widths[1], vtune - taps)
        columns = np.column_stack([np.ones_like(vtune), shape, states])
        scale = np.abs(columns).max(axis=0)
        solved = np.linalg.lstsq(columns / scale * weight[:, None], measured * weight, rcond=None)[0] / scale
        return solved, tank_frequency(inductance, columns @ solved) - frequency

    def residuals(parameters):
        return solve(*parameters)[1] / 1e6

    starts = [(centre, spread) for centre in np.arange(-0.4, 1.41, 0.1) for spread in (0.1, 0.2, 0.4, 0.8)]
    start = min(starts, key=lambda parameters: np.sum(residuals(parameters) ** 2))
    found = least_squares(residuals, start, bounds=([-1.0, 0.02], [2.0, 2.0]), x_scale=[0.1, 0.1],
                          xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise MeasureError(f"the C-V fit did not converge: {found.message}")
    (fixed, span, *bits), errors = solve(*found.x)
    if span <= 0:
        raise MeasureError("the fitted varactor capacitance falls with VTUNE")
    tank = Tank(inductance=inductance, fixed=float(fixed), bits=tuple(float(bit) for bit in bits),
                varactor=Varactor(float(span), float(found.x[0]), float(found.x[1])), widths=tuple(widths))
    return tank, errors


def check_errors(tank, readings):
    """Model less run in Hz for each reading, at the tap level that the run had."""
    codes, vtune, taps, frequency = _table(readings)
    model = [float(tank.frequency(code, volts, tap)) for code, volts, tap in zip(codes, vtune, taps)]
    return np.array(model) - frequency


def steepest(kvco, low=VTUNE_RANGE[0], high=VTUNE_RANGE[1]):
    """(VTUNE, Kvco) where a Kvco function of VTUNE is most negative between the two voltages."""
    grid = np.linspace(low, high, 201)
    values = np.asarray(kvco(grid), float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("Kvco is not finite over the range")
    index = int(np.argmin(values))
    left, right = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
    refined = minimize_scalar(lambda volts: float(kvco(volts)), bounds=(left, right), method="bounded",
                              options={"xatol": 1e-6})
    if refined.fun < values[index]:
        return float(refined.x), float(refined.fun)
    return float(grid[index]), float(values[index])


def rms(values):
    values = np.asarray(values, float)
    if len(values) == 0:
        raise MeasureError("nothing to take an rms of")
    return float(np.sqrt(np.mean(values ** 2)))


def label(code, vtune):
    return f"c{code}_v{int(round(vtune * 100)):03d}"


@dataclass
class FrequencyModel:
    tank: Tank
    tap: float
    fitted: list
    residuals: np.ndarray
    checked: list
    errors: np.ndarray
    cpu: float

    def frequency(self, code, vtune):
        return self.tank.frequency(code, vtune, self.tap)

    def kvco(self, code, vtune):
        return self.tank.kvco(code, vtune, self.tap)

    def steepest(self, code):
        return steepest(lambda volts: self.kvco(code, volts))

    def figures(self):
        low, high = VTUNE_RANGE
        overlaps = [float(self.frequency(code + 1, low) - self.frequency(code, high)) for code in range(7)]
        found = {"f_high_ghz": float(self.frequency(0, low)) / 1e9,
                 "f_low_ghz": float(self.frequency(7, high)) / 1e9,
                 "overlap_mhz": min(overlaps) / 1e6}
        for code in (0, 7):
            volts, slope = self.steepest(code)
            found[f"kvco_max_c{code}_mhz_per_v"] = -slope / 1e6
            found[f"kvco_max_c{code}_v"] = volts
        found["c_fixed_ff"] = self.tank.fixed * 1e15
        for bit, capacitance in enumerate(self.tank.bits):
            found[f"c_bit{bit}_ff"] = capacitance * 1e15
        found["varactor_span_ff_per_um"] = self.tank.varactor.span * 1e15 * 1e-6
        found["varactor_centre_v"] = self.tank.varactor.centre
        found["varactor_spread_v"] = self.tank.varactor.spread
        found["tap_v"] = self.tap
        # the bit codes are met exactly by their own capacitances, so only code 0 tells the fit
        curve = np.array([error for reading, error in zip(self.fitted, self.residuals) if reading.code == 0])
        found["freq_fit_rms_mhz"] = rms(curve) / 1e6
        found["freq_fit_worst_mhz"] = float(np.max(np.abs(curve))) / 1e6
        for reading, error in zip(self.checked, self.errors):
            found[f"freq_check_{label(reading.code, reading.vtune)}_mhz"] = error / 1e6
        found[f"freq_check_c{CHECK_CODE}_rms_mhz"] = rms(self.errors) / 1e6
        found[f"freq_check_c{CHECK_CODE}_worst_mhz"] = float(np.max(np.abs(self.errors))) / 1e6
        found["freq_settle_mhz"] = max(abs(reading.settle) for reading in self.fitted + self.checked) / 1e6
        found["freq_cpu_s"] = self.cpu
        return found

    def curves(self):
        grid = np.round(np.linspace(*VTUNE_RANGE, 51), 4)
        sets = ((self.fitted, self.residuals, True), (self.checked, self.errors, False))
        runs = [{"code": int(reading.code), "vtune_v": float(reading.vtune), "tap_v": float(reading.tap),
                 "run_hz": float(reading.frequency), "model_hz": float(reading.frequency + error),
                 "amplitude_v": float(reading.amplitude), "fitted": fitted}
                for readings, errors, fitted in sets for reading, error in zip(readings, errors)]
        return {"vtune_v": grid.tolist(),
                "frequency_hz": {str(code): self.frequency(code, grid).tolist() for code in range(8)},
                "kvco_hz_per_v": {str(code): self.kvco(code, grid).tolist() for code in range(8)},
                "runs": runs}


def gate_for(points, code):
    """Gate in proportion to the code between the loop's gates of code 0 and code 7."""
    bit_states(code)
    return points["c0"].gate + (points["c7"].gate - points["c0"].gate) * code / 7


def slow_for(points, code):
    """Slow nodes of the nearer end case, each bank bit's nodes from an end case where it has the same state.

    Code 4 started from code 7's nodes would have bits 0 and 1 off with their nodes at ground,
    charging towards VBK with about 6 ns through the whole run, so the off bits take code 0's.
    """
    for tag in ("c0", "c7"):
        if tag not in points:
            raise MeasureError(f"no end case {tag}")
    slow = dict(points["c0" if code < 4 else "c7"].slow)
    for bit, on in enumerate(bit_states(code)):
        for kind in "pqm":
            node = f"x1.xcore.{kind}{bit}"
            slow[node] = points["c7" if on else "c0"].slow[node]
    return slow


def staircase(levels, first=FIRST, hold=HOLD, rise=RISE):
    """PWL of VTUNE: the first level for the first span, each next level for a hold."""
    if len(levels) == 0 or hold <= rise or first <= 0:
        raise MeasureError("a staircase needs a level, a first span and a hold longer than its rise")
    corners = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:]):
        at = first + index * hold
        corners += [(at, levels[index]), (at + rise, level)]
    return "pwl(" + " ".join(f"{time:.5g} {volts:.4f}" for time, volts in corners) + ")"


def step_ends(count, first=FIRST, hold=HOLD):
    return [first + index * hold for index in range(count)]


def tuning_run(corner, name, code, levels, gate, slow, first=FIRST, hold=HOLD):
    """Readings at the end of each VTUNE level of a forced run, VTUNE driven through the bench's 1 kOhm."""
    levels = [float(level) for level in levels]
    ends = step_ends(len(levels), first, hold)
    body = loop.sources(code, levels[0])
    held = f"vtune vtunes 0 {levels[0]}"
    if held not in body:
        raise SimulationError(f"{name}: no VTUNE source '{held}' among the bench sources")
    body = body.replace(held, f"vtune vtunes 0 {staircase(levels, first, hold)}")
    saved = f"v(x1.tp) v(x1.tn) v({TAP})"
    body += loop.kick() + f"vforce {loop.GATE} 0 {gate:.5f}\n" + f"""
{loop._ic(slow)}
.save {saved}
{loop.TRANSIENT.format(stop=ends[-1])}
write {name}.raw {saved}
.endc
"""
    corner.run(name, body)
    plot = corner.raw(name)[-1]
    time, tank = plot["time"], plot["v(x1.tp)"] - plot["v(x1.tn)"]
    readings = []
    for level, end in zip(levels, ends):
        frequency = measure.frequency(time, tank, end - READ, end)
        before = measure.frequency(time, tank, end - 2 * READ, end - READ)
        inside = (time >= end - READ) & (time <= end)
        readings.append(Reading(code=code, vtune=level, tap=float(np.mean(plot[f"v({TAP})"][inside])),
                                frequency=frequency, amplitude=measure.amplitude(time, tank, end - READ, end),
                                settle=frequency - before))
    return readings


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterise(corner, points, inductor=INDUCTOR, core=CORE):
    """Frequency model from a VTUNE staircase of code 0, one run of each bank bit, and a check at code 7."""
    inductance = differential_inductance(Path(inductor).read_text())
    core_text = Path(core).read_text()
    widths = tuple(device_width(core_text, instance) for instance in SECTIONS)

    start = _cpu()
    fitted = tuning_run(corner, "frequency_c0_stair", 0, STEPS, gate_for(points, 0), slow_for(points, 0))
    for code in BIT_CODES:
        fitted += tuning_run(corner, f"frequency_{label(code, BIT_VTUNE)}", code, (BIT_VTUNE,),
                             gate_for(points, code), slow_for(points, code))
    checked = []
    for vtune in CHECK_VTUNE:
        checked += tuning_run(corner, f"frequency_{label(CHECK_CODE, vtune)}", CHECK_CODE, (vtune,),
                              gate_for(points, CHECK_CODE), slow_for(points, CHECK_CODE))
    cpu = _cpu() - start

    tank, residuals = fit(fitted, inductance, widths)
    tap = float(np.mean([points[tag].slow[TAP] for tag in ("c0", "c7")]))
    return FrequencyModel(tank=tank, tap=tap, fitted=fitted, residuals=residuals, checked=checked,
                          errors=check_errors(tank, checked), cpu=cpu)
