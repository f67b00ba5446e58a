"""Supply power at code 7 with VTUNE at 1.1 V, where the tail current is largest.

The loop's gate comes from a quick point (a probe, one settled forced run and a linear step),
which puts the tail current within about 1% of the equilibrium's.
"""

from .. import loop
from ..spice import Corner, bench, figure


def main():
    corner = Corner()
    code, vtune = loop.END_CASES["c7"]
    point = loop.quick_point(corner, "c7", code, vtune)
    run = loop.settled_run(corner, "c7_run", point, stop=60e-9)
    figure("tail_ma", 1e3 * point.tail_current)
    figure("supply_ma", 1e3 * run.supply_current)
    figure("power_mw", 1e3 * corner.vdd * run.supply_current)


if __name__ == "__main__":
    bench("power", main)
