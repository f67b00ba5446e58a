"""The model of the VCO at one corner: frequency against code and VTUNE, amplitude against supply and
temperature, the loop's settling after enable and phase noise, each from block runs at the corner.

Phase noise is an estimate built from .noise densities and impulse sensitivities, since ngspice has
no periodic noise analysis.
"""

import json

from .. import loop
from ..model import amplitude, frequency, phase_noise, settling
from ..spice import Corner, bench, figure


def main():
    corner = Corner()
    points = {tag: loop.quick_point(corner, f"eq_{tag}", code, vtune) for tag, (code, vtune) in loop.END_CASES.items()}

    tuning = frequency.characterise(corner, points)
    levels = amplitude.characterise(corner, points)
    loop_settling = settling.characterise(corner, points, {tag: levels.detector(tag) for tag in points})

    # phase noise where the top band tunes fastest, at the gate of its loop
    steep, _ = tuning.steepest(0)
    noise = phase_noise.characterise(corner, 0, steep, points["c0"].gate, points["c0"].slow, tuning.frequency(0, steep))

    for part in (tuning, levels, loop_settling, noise):
        for name, value in part.figures().items():
            figure(name, value)
    figure("pn_steep_vtune_v", steep)
    print("phase noise: an estimate built from .noise densities and transient impulse sensitivities")

    curves = {"frequency": tuning.curves(), "amplitude": levels.curves(), "settling": loop_settling.curves(),
              "phase_noise": noise.curves()}
    (corner.folder / "model_curves.json").write_text(json.dumps(curves, indent=1))


if __name__ == "__main__":
    bench("model", main)
