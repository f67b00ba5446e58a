"""Settled amplitude, drift and power at code 0 with VTUNE at 0.1 V and code 7 with VTUNE at 1.1 V."""

from .. import loop, measure
from ..spice import Corner, bench, figure



def main():
    corner = Corner()
    amplitudes, drifts, powers = {}, {}, {}
    for tag, (code, vtune) in loop.END_CASES.items():
        point = loop.equilibrium(corner, tag, code, vtune)
        gain = loop.loop_gain(corner, f"{tag}_ac", point)
        run = loop.settled_run(corner, f"{tag}_run", point, code, vtune)
        remaining = measure.still_commanded(loop.hold_error(point, run), gain.dc_gain, point.vdet_per_amplitude)
        drifts[tag] = measure.drift_pct(run.start_amplitude, run.end_amplitude, remaining)
        amplitudes[tag] = run.end_amplitude
        powers[tag] = 1e3 * corner.vdd * run.supply_current
        figure(f"amp_{tag}_vpk", run.end_amplitude)
        figure(f"equilibrium_amp_{tag}_vpk", point.amplitude)
        figure(f"drift_{tag}_pct", drifts[tag])
        figure(f"power_{tag}_mw", powers[tag])
        figure(f"tail_ma_{tag}", 1e3 * point.tail_current)
        figure(f"tail_vds_min_{tag}_v", run.least_tail_vds)
        figure(f"f_{tag}_ghz", run.frequency / 1e9)
        if tag == "c0":
            # a start placed 10% off must read as about 10%, or the drift figure proves nothing
            offset = 0.10 * point.amplitude / point.amplitude_per_gate
            off = loop.settled_run(corner, f"{tag}_off", point, code, vtune, gate_offset=offset)
            remaining = measure.still_commanded(loop.hold_error(point, off), gain.dc_gain, point.vdet_per_amplitude)
            guard = measure.drift_pct(off.start_amplitude, off.end_amplitude, remaining)
            figure("drift_offstart_pct", guard)
    figure("amp_vpk", measure.farthest(amplitudes, 0.80)[1])
    figure("drift_pct", measure.largest(drifts)[1])
    figure("power_mw", measure.largest(powers)[1])


if __name__ == "__main__":
    bench("settle", main)
