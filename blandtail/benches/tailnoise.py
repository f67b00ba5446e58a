"""Tail output noise current at 1 MHz at the settled point, at both ends of the tuning range."""

from .. import loop, measure
from ..spice import Corner, bench, figure



def main():
    corner = Corner()
    noise = {}
    for tag, (code, vtune) in loop.END_CASES.items():
        point = loop.equilibrium(corner, tag, code, vtune)
        noise[tag] = 1e12 * loop.tail_noise(corner, f"{tag}_noise", point)
        figure(f"in_{tag}_pa", noise[tag])
        figure(f"tail_ma_{tag}", 1e3 * point.tail_current)
    figure("in_pa", measure.largest(noise)[1])


if __name__ == "__main__":
    bench("tailnoise", main)
