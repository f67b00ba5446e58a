"""Runs started 10% off the loop equilibrium of code 0 (VTUNE 0.1 V) and code 7 (VTUNE 1.1 V), whose
drift figure must read as about 10%, and supply pushing where code 0 tunes fastest."""

import numpy as np

from .. import loop, measure
from ..model import frequency
from ..spice import Corner, bench, figure
from .settle import SETTLED_STOP, drift, other_supply

SWEEP = tuple(np.round(np.arange(0.1, 1.01, 0.1), 2))


def main():
    corner = Corner()
    points, guards = {}, {}
    for tag, (code, vtune) in loop.END_CASES.items():
        point = points[tag] = loop.equilibrium(corner, tag, code, vtune)
        dc_gain = loop.dc_loop_gain(corner, f"{tag}_ac", point)
        offset = 0.10 * point.amplitude / point.amplitude_per_gate
        off = loop.settled_run(corner, f"{tag}_off", point, stop=SETTLED_STOP, gate_offset=offset)

        # 10% off lies beyond the equilibrium's fitted points, where the detector's gain is no
        # longer its local one (at code 7 it rises from about 0.2 to 0.46 V/V across 0.8 V), so
        # the remaining change is taken through its secant from the equilibrium to the run's end
        secant = (off.end_vdet - point.vdet) / (off.end_amplitude - point.amplitude)
        guards[tag] = drift(point, dc_gain, off, secant)
        figure(f"equilibrium_amp_{tag}_vpk", point.amplitude)
        figure(f"start_amp_{tag}_vpk", off.start_amplitude)
        figure(f"end_amp_{tag}_vpk", off.end_amplitude)
        figure(f"loop_gain_{tag}", dc_gain)
        figure(f"detector_gain_{tag}", point.vdet_per_amplitude)
        figure(f"detector_secant_{tag}", secant)
        figure(f"drift_offstart_{tag}_pct", guards[tag])

    # pushing at the steepest 0.1 V step of code 0, from a VTUNE staircase at its loop gate
    base = points["c0"]
    staircase = frequency.tuning_run(corner, "c0_staircase", 0, SWEEP, base.gate, base.slow)
    middles, slopes = measure.kvco_steps([reading.vtune for reading in staircase],
                                         [reading.frequency for reading in staircase])
    steep = round(float(middles[np.argmax(np.abs(slopes))]), 3)
    supply = other_supply(corner.vdd)
    here, _ = loop.near(corner, "steep", base, vtune=steep)
    there, _ = loop.near(corner, "steep_supply", base, vtune=steep, vdd=supply)
    figure("steep_vtune_v", steep)
    figure("pushing_steep_mhz_per_v", measure.pushing_mhz_per_v(here, there, abs(supply - corner.vdd)))
    figure("drift_offstart_pct", measure.farthest(guards, 10.0)[1])


if __name__ == "__main__":
    bench("offstart", main)
