"""Settled amplitude, drift, tail noise, pushing and the amplitude loop at code 0 with VTUNE at 0.1 V
and code 7 with VTUNE at 1.1 V, each from one loop equilibrium; pushing also at the steepest VTUNE
of code 0; and the settled amplitudes with the mismatch samples' shift added.
"""

import numpy as np

from .. import amplitude_sum, loop, measure
from ..spice import Corner, bench, figure

SUPPLY_STEP = 0.12
SUPPLY_RANGE = (1.08, 1.32)
SWEEP = np.round(np.arange(0.2, 1.01, 0.1), 2)


def other_supply(vdd):
    """A supply 120 mV from the corner's, inside the specified range."""
    return round(vdd + SUPPLY_STEP if vdd + SUPPLY_STEP <= SUPPLY_RANGE[1] + 1e-9 else vdd - SUPPLY_STEP, 3)


def drift(point, gain, run):
    remaining = measure.still_commanded(loop.hold_error(point, run), gain.dc_gain, point.vdet_per_amplitude)
    return measure.drift_pct(run.start_amplitude, run.end_amplitude, remaining)


def main():
    corner = Corner()
    supply = other_supply(corner.vdd)
    points, gains, amplitudes, drifts, noise, pushing = {}, {}, {}, {}, {}, {}
    for tag, (code, vtune) in loop.END_CASES.items():
        point = points[tag] = loop.equilibrium(corner, tag, code, vtune, step=True)
        gain = gains[tag] = loop.loop_gain(corner, f"{tag}_ac", point)
        run = loop.settled_run(corner, f"{tag}_run", point)
        amplitudes[tag] = run.end_amplitude
        drifts[tag] = drift(point, gain, run)
        noise[tag] = 1e12 * loop.tail_noise(corner, f"{tag}_noise", point)
        moved, _ = loop.near(corner, f"{tag}_supply", point, vdd=supply)
        pushing[tag] = measure.pushing_mhz_per_v(point.settled.frequency, moved, abs(supply - corner.vdd))

        figure(f"amp_{tag}_vpk", run.end_amplitude)
        figure(f"equilibrium_amp_{tag}_vpk", point.amplitude)
        figure(f"step_amp_{tag}_vpk", point.settled.amplitude)
        figure(f"drift_{tag}_pct", drifts[tag])
        figure(f"tail_ma_{tag}", 1e3 * point.tail_current)
        figure(f"vctrl_{tag}_v", point.vctrl)
        figure(f"tail_vds_min_{tag}_v", run.least_tail_vds)
        figure(f"f_{tag}_ghz", run.frequency / 1e9)
        figure(f"tail_noise_{tag}_pa", noise[tag])
        figure(f"ugf_{tag}_khz", gain.crossover / 1e3)
        figure(f"pm_{tag}_deg", gain.phase_margin)
        figure(f"loop_gain_{tag}", gain.dc_gain)
        figure(f"ota_gain_{tag}", gain.ota_gain)
        figure(f"core_pole_{tag}_mhz", gain.core_pole / 1e6)
        figure(f"hold_pole_{tag}_mhz", gain.hold_pole / 1e6)
        figure(f"pushing_{tag}_mhz_per_v", pushing[tag])

    # a start placed 10% off must read as about 10%, at code 0 and where the loop gain is least
    guards = {}
    for tag in sorted({"c0", measure.smallest({tag: gain.dc_gain for tag, gain in gains.items()})[0]}):
        point = points[tag]
        offset = 0.10 * point.amplitude / point.amplitude_per_gate
        off = loop.settled_run(corner, f"{tag}_off", point, stop=120e-9, gate_offset=offset)
        guards[tag] = drift(point, gains[tag], off)
        figure(f"drift_offstart_{tag}_pct", guards[tag])

    # pushing where code 0 tunes fastest
    base = points["c0"]
    table = {base.vtune: base.settled.frequency}
    for vtune in SWEEP:
        table[vtune] = loop.forced_run(corner, f"c0_v{int(round(vtune * 100)):03d}", base.gate, 0, vtune,
                                       stop=30e-9, slow=base.slow).frequency
    middles, slopes = measure.kvco_steps(list(table), list(table.values()))
    steep = round(float(middles[np.argmax(np.abs(slopes))]), 3)
    here, _ = loop.near(corner, "steep", base, vtune=steep)
    there, _ = loop.near(corner, "steep_supply", base, vtune=steep, vdd=supply)
    pushing["steep"] = measure.pushing_mhz_per_v(here, there, abs(supply - corner.vdd))
    figure("steep_vtune_v", steep)
    figure("pushing_steep_mhz_per_v", pushing["steep"])

    figure("amp_vpk", measure.farthest(amplitudes, 0.80)[1])
    figure("drift_pct", measure.largest(drifts)[1])
    figure("drift_offstart_pct", measure.farthest(guards, 10.0)[1])
    figure("tail_noise_pa", measure.largest(noise)[1])
    figure("pushing_mhz_per_v", measure.largest(pushing)[1])
    figure("loop_ugf_khz", measure.largest({tag: gain.crossover / 1e3 for tag, gain in gains.items()})[1])
    figure("loop_pm_deg", measure.smallest({tag: gain.phase_margin for tag, gain in gains.items()})[1])
    figure("loop_gain_min", measure.smallest({tag: gain.dc_gain for tag, gain in gains.items()})[1])
    amplitude_sum.report(corner, amplitudes)


if __name__ == "__main__":
    bench("settle", main)
