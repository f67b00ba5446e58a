"""Amplitude at the loop equilibrium of code 0 (VTUNE 0.1 V) and code 7 (VTUNE 1.1 V) with the balance
shift of the detectors', replica's and OTA's mismatch added."""

from .. import amplitude_sum, loop
from ..spice import Corner, bench, figure


def main():
    corner = Corner()
    amplitudes = {}
    for tag, (code, vtune) in loop.END_CASES.items():
        amplitudes[tag] = loop.equilibrium(corner, tag, code, vtune).amplitude
        figure(f"equilibrium_amp_{tag}_vpk", amplitudes[tag])
    amplitude_sum.report(corner, amplitudes)


if __name__ == "__main__":
    bench("ampsum", main)
