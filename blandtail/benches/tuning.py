"""Frequency over every coarse code at both ends of VTUNE, with inner points at codes 0 and 7 for the
sign of Kvco; then the settled amplitude of codes 0 and 7 with the mismatch samples' shift added.

The amplitude sum runs here because this bench already holds the loop equilibrium of both end cases,
and sign-off starts it among the first benches, so its long run overlaps the others.
"""

import numpy as np

from .. import amplitude_sum, loop, measure
from ..spice import Corner, bench, figure

ENDS = (0.1, 1.1)
INNER = (0.35, 0.6, 0.85)


def main():
    corner = Corner()
    points = {tag: loop.equilibrium(corner, f"eq_{tag}", code, vtune) for tag, (code, vtune) in loop.END_CASES.items()}
    low, high = points["c0"].gate, points["c7"].gate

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

    settled = {tag: loop.settled_run(corner, f"{tag}_run", points[tag], code, vtune).end_amplitude
               for tag, (code, vtune) in loop.END_CASES.items()}
    amplitude_sum.report(corner, settled)


if __name__ == "__main__":
    bench("tuning", main)
