"""Settled amplitude, drift, tail noise, pushing and the amplitude loop at code 0 with VTUNE at 0.1 V
and code 7 with VTUNE at 1.1 V, each from one loop equilibrium."""

from .. import loop, measure
from ..spice import Corner, bench, figure

SUPPLY_STEP = 0.12
SUPPLY_RANGE = (1.08, 1.32)
SETTLED_STOP = 60e-9


def other_supply(vdd):
    """A supply 120 mV from the corner's, inside the specified range."""
    return round(vdd + SUPPLY_STEP if vdd + SUPPLY_STEP <= SUPPLY_RANGE[1] + 1e-9 else vdd - SUPPLY_STEP, 3)


def drift(point, dc_gain, run, detector_gain=None):
    """Drift figure of a run; a detector gain other than the equilibrium's scales the loop gain with it."""
    detector_gain = detector_gain or point.vdet_per_amplitude
    loop_gain = dc_gain * detector_gain / point.vdet_per_amplitude
    remaining = measure.still_commanded(loop.hold_error(point, run), loop_gain, detector_gain)
    return measure.drift_pct(run.start_amplitude, run.end_amplitude, remaining)


def main():
    corner = Corner()
    supply = other_supply(corner.vdd)
    gains, amplitudes, drifts, noise, noise_2f0, pushing = {}, {}, {}, {}, {}, {}
    for tag, (code, vtune) in loop.END_CASES.items():
        point = loop.equilibrium(corner, tag, code, vtune, step=True)
        gain = gains[tag] = loop.loop_gain(corner, f"{tag}_ac", point)
        run = loop.settled_run(corner, f"{tag}_run", point, stop=SETTLED_STOP)
        amplitudes[tag] = run.end_amplitude
        drifts[tag] = drift(point, gain.dc_gain, run)

        # the pair turns tail noise near 2f0 into phase noise as well as that near the offset
        frequencies, density = loop.tail_spectrum(corner, f"{tag}_noise", point, stop=3.2 * run.frequency, points=10)
        noise[tag] = 1e12 * measure.density_at(frequencies, density, 1e6)
        noise_2f0[tag] = 1e12 * measure.density_at(frequencies, density, 2 * run.frequency)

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
        figure(f"tail_noise_2f0_{tag}_pa", noise_2f0[tag])
        figure(f"ugf_{tag}_khz", gain.crossover / 1e3)
        figure(f"pm_{tag}_deg", gain.phase_margin)
        figure(f"loop_gain_{tag}", gain.dc_gain)
        figure(f"ota_gain_{tag}", gain.ota_gain)
        figure(f"core_pole_{tag}_mhz", gain.core_pole / 1e6)
        figure(f"hold_pole_{tag}_mhz", gain.hold_pole / 1e6)
        figure(f"pushing_{tag}_mhz_per_v", pushing[tag])
        figure(f"forced_runs_{tag}", sum(item.runs for item in point.points) + point.settled.runs)

    figure("amp_vpk", measure.farthest(amplitudes, 0.80)[1])
    figure("drift_pct", measure.largest(drifts)[1])
    figure("tail_noise_pa", measure.largest(noise)[1])
    figure("tail_noise_2f0_pa", measure.largest(noise_2f0)[1])
    figure("pushing_mhz_per_v", measure.largest(pushing)[1])
    figure("loop_ugf_khz", measure.largest({tag: gain.crossover / 1e3 for tag, gain in gains.items()})[1])
    figure("loop_pm_deg", measure.smallest({tag: gain.phase_margin for tag, gain in gains.items()})[1])
    figure("loop_gain_min", measure.smallest({tag: gain.dc_gain for tag, gain in gains.items()})[1])


if __name__ == "__main__":
    bench("settle", main)
