"""Frequency over every coarse code at both ends of VTUNE, and codes 0 and 7 on 0.1 V steps for the
sign, spread and varactor noise of Kvco."""

import numpy as np

from .. import loop, measure
from ..model import frequency
from ..spice import Corner, bench, figure

ENDS = (0.1, 1.1)
STEPS = tuple(np.round(np.arange(0.1, 1.11, 0.1), 2))
SPREAD_RANGE = (0.2, 1.0)
OFFSET = 1e6


def label(code, vtune):
    return f"c{code}_v{int(round(vtune * 100)):03d}"


def main():
    corner = Corner()
    # Each code runs at a fixed gate, taken in proportion to the code between the loop's gates of
    # the two end cases. Kvco is then the one that a PLL sees above the amplitude loop's crossover.
    # Codes 0 and 7 step VTUNE as a staircase in one forced run, read at the end of each 7 ns
    # level, within 0.7 MHz of a 12 ns level. The other codes start a 7 ns run at each end,
    # since a 1 V step would couple onto the varactor gates for longer than a level.
    points = {tag: loop.quick_point(corner, f"eq_{tag}", code, vtune) for tag, (code, vtune) in loop.END_CASES.items()}
    runs = [(code, STEPS) for code in (0, 7)] + [(code, (vtune,)) for code in range(1, 7) for vtune in ENDS]
    table = {}
    for code, levels in runs:
        name = f"c{code}_staircase" if len(levels) > 1 else label(code, levels[0])
        for reading in frequency.tuning_run(corner, name, code, levels,
                                            frequency.gate_for(points, code), frequency.slow_for(points, code)):
            table[code, reading.vtune] = reading.frequency
    for (code, vtune), value in sorted(table.items()):
        figure(f"f_{label(code, vtune)}_ghz", value / 1e9)

    # varactor gate nodes at the top, the middle and the bottom of VTUNE
    densities = {}
    for vtune in (0.1, 0.6, 1.1):
        for node, density in loop.gate_noise(corner, f"gates_v{int(round(vtune * 100)):03d}", 0, vtune,
                                             loop.VARACTOR_GATES, OFFSET).items():
            densities[node, vtune] = density
    worst_density = measure.largest(densities)[1]
    figure("gate_noise_nv", 1e9 * np.sqrt(worst_density))

    rising, spreads, noise = 0, {}, {}
    for code in (0, 7):
        middles, slopes = measure.kvco_steps(STEPS, [table[code, vtune] for vtune in STEPS])
        rising += int(np.sum(slopes >= 0))
        spreads[code] = measure.kvco_spread(middles, slopes, *SPREAD_RANGE)
        noise[code] = measure.varactor_pn_dbc(np.max(np.abs(slopes)), worst_density, OFFSET)
        figure(f"kvco_max_c{code}_mhz_per_v", np.max(np.abs(slopes)) / 1e6)
        figure(f"kvco_min_c{code}_mhz_per_v", np.min(np.abs(slopes)) / 1e6)
        figure(f"kvco_spread_c{code}", spreads[code])
        figure(f"varactor_pn_c{code}_dbc", noise[code])

    overlaps = measure.overlaps_mhz(table, *ENDS)
    figure("f_low_ghz", min(table.values()) / 1e9)
    figure("f_high_ghz", max(table.values()) / 1e9)
    figure("overlap_mhz", measure.smallest(overlaps)[1])
    figure("kvco_rising_steps", rising)
    figure("kvco_spread", measure.largest(spreads)[1])
    figure("varactor_pn_dbc", measure.largest(noise)[1])


if __name__ == "__main__":
    bench("tuning", main)
