"""Amplitude loop crossover and phase margin at both ends of the tuning range."""

from .. import loop, measure
from ..spice import Corner, bench, figure



def main():
    corner = Corner()
    crossovers, margins = {}, {}
    for tag, (code, vtune) in loop.END_CASES.items():
        point = loop.equilibrium(corner, tag, code, vtune)
        gain = loop.loop_gain(corner, f"{tag}_ac", point)
        crossovers[tag] = gain.crossover / 1e3
        margins[tag] = gain.phase_margin
        figure(f"ugf_{tag}_khz", crossovers[tag])
        figure(f"pm_{tag}_deg", margins[tag])
        figure(f"dc_gain_{tag}", gain.dc_gain)
        figure(f"ota_gain_{tag}", gain.ota_gain)
        figure(f"core_pole_{tag}_mhz", gain.core_pole / 1e6)
        figure(f"hold_pole_{tag}_mhz", gain.hold_pole / 1e6)
    figure("ugf_khz", measure.largest(crossovers)[1])
    figure("pm_deg", measure.smallest(margins)[1])


if __name__ == "__main__":
    bench("loop", main)
