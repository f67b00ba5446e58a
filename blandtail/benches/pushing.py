"""Settled frequency at two supplies 120 mV apart inside 1.08 to 1.32 V, at both ends of the tuning range."""

from .. import loop, measure
from ..spice import Corner, bench, figure

STEP = 0.12


def supplies(vdd):
    low = min(max(vdd - STEP / 2, 1.08), 1.32 - STEP)
    return round(low, 3), round(low + STEP, 3)


def main():
    corner = Corner()
    pushing = {}
    for tag, (code, vtune) in loop.END_CASES.items():
        frequencies = []
        for vdd in supplies(corner.vdd):
            point = loop.equilibrium(corner, f"{tag}_{int(vdd * 1000)}", code, vtune, vdd=vdd)
            frequencies.append(point.frequency)
            figure(f"f_{tag}_{int(vdd * 1000)}mv_ghz", point.frequency / 1e9)
        pushing[tag] = abs(frequencies[1] - frequencies[0]) / STEP / 1e6
        figure(f"pushing_{tag}_mhz_per_v", pushing[tag])
    figure("mhz_per_v", measure.largest(pushing)[1])


if __name__ == "__main__":
    bench("pushing", main)
