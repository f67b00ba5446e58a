"""Frequency over every coarse code at both ends of VTUNE, with inner points at codes 0 and 7 for the sign of Kvco."""

import numpy as np

from .. import loop, measure
from ..spice import Corner, bench, figure

ENDS = (0.1, 1.1)
INNER = (0.35, 0.6, 0.85)


def main():
    corner = Corner()
    low = loop.equilibrium(corner, "eq_c0", 0, ENDS[0]).gate
    high = loop.equilibrium(corner, "eq_c7", 7, ENDS[1]).gate

    # one equilibrium per end code, the gate in between taken in proportion to the code
    found = {}
    for code in range(8):
        gate = low + (high - low) * code / 7
        volts = ENDS + INNER if code in (0, 7) else ENDS
        for vtune in volts:
            point = loop.forced_run(corner, f"f_c{code}_v{int(round(vtune * 100)):03d}", gate, code, vtune, stop=40e-9)
            found[code, vtune] = point.frequency / 1e9
            figure(f"f_c{code}_v{int(round(vtune * 100)):03d}_ghz", found[code, vtune])

    overlaps = {code: 1e3 * (found[code + 1, ENDS[0]] - found[code, ENDS[1]]) for code in range(7)}
    slopes = []
    for code in (0, 7):
        volts = sorted(ENDS + INNER)
        values = [found[code, vtune] for vtune in volts]
        slopes += list(1e3 * np.diff(values) / np.diff(volts))
    figure("f_low_ghz", min(found.values()))
    figure("f_high_ghz", max(found.values()))
    figure("overlap_mhz", measure.smallest(overlaps)[1])
    figure("kvco_rising_steps", sum(slope >= 0 for slope in slopes))
    figure("kvco_least_mhz_per_v", min(abs(slope) for slope in slopes))


if __name__ == "__main__":
    bench("tuning", main)
