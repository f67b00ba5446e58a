"""The model of the VCO at one corner: frequency against code and VTUNE, amplitude against supply and
temperature, the loop's settling after enable and phase noise, each from block runs at the corner.

Phase noise is an estimate built from .noise densities and impulse sensitivities, since ngspice has
no periodic noise analysis.
"""

import json

from .. import loop
from ..model import amplitude, frequency, phase_noise, settling
from ..spice import Corner, bench, figure


def report(part):
    for name, value in part.figures().items():
        figure(name, value)


def main():
    corner = Corner()
    # 40 ns forced runs: the model's parts need the swing and the gate, which settle well within it
    points = {tag: loop.quick_point(corner, f"eq_{tag}", code, vtune, stop=40e-9)
              for tag, (code, vtune) in loop.END_CASES.items()}

    # each part prints its figures as it ends, so a later failure still leaves them in the log
    tuning = frequency.characterise(corner, points)
    report(tuning)
    levels = amplitude.characterise(corner, points)
    report(levels)
    loop_settling = settling.characterise(corner, points, {tag: levels.detector(tag) for tag in points})
    report(loop_settling)

    # phase noise where the top band tunes fastest, at the gate of its loop
    steep, _ = tuning.steepest(0)
    noise = phase_noise.characterise(corner, 0, steep, points["c0"].gate, points["c0"].slow, tuning.frequency(0, steep))
    report(noise)
    figure("pn_steep_vtune_v", steep)
    print("phase noise: an estimate built from .noise densities and transient impulse sensitivities")

    curves = {"frequency": tuning.curves(), "amplitude": levels.curves(), "settling": loop_settling.curves(),
              "phase_noise": noise.curves()}
    (corner.folder / "model_curves.json").write_text(json.dumps(curves, indent=1))


if __name__ == "__main__":
    bench("model", main)
