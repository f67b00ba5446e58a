"""Draws the datasheet's curves from the run folders of a sign-off run of signoff/blandtail.toml.

    python3 tools/datasheet_plots.py build/signoff/blandtail/spec doc

It reads the model bench's model_curves.json at every corner, the tuning bench's printed band
edges and the start-up deck's waveforms at tt, and writes frequency.png, kvco.png,
phase_noise.png, amplitude.png, settling.png and startup.png.
"""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from blandtail import rawfile  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LIMITS_GHZ = (2.25, 2.55)
SIZE = (6.4, 4.0)


def curves(runs, corner):
    path = runs / "model" / corner / "model_curves.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    return json.loads(path.read_text())


def printed(runs, bench, corner):
    """{name: value} of the figures a bench printed at a corner."""
    path = runs / bench / corner / "command.log"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", path.read_text())}


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(folder / name, dpi=100)
    plt.close(figure)


def frequency_plot(runs, folder):
    model = curves(runs, "tt")["frequency"]
    figure, axes = plt.subplots(figsize=SIZE)
    for code, values in model["frequency_hz"].items():
        axes.plot(model["vtune_v"], np.array(values) / 1e9, color="C0", linewidth=1)
        axes.annotate(code, (model["vtune_v"][0], values[0] / 1e9), fontsize=7, ha="right")
    for number, corner in enumerate(CORNERS):
        edges = printed(runs, "tuning", corner)
        top, bottom = edges["f_c0_v010_ghz"], edges["f_c7_v110_ghz"]
        axes.plot([0.1, 1.1], [top, bottom], "o", color=f"C{number + 1}", markersize=4,
                  label=f"{corner}: code 0 at 0.1 V, code 7 at 1.1 V")
    for limit in LIMITS_GHZ:
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VTUNE, V")
    axes.set_ylabel("frequency, GHz")
    axes.set_title("Frequency of every code at tt (model), band edges at each corner (transistors)", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, folder, "frequency.png")


def kvco_plot(runs, folder):
    model = curves(runs, "tt")["frequency"]
    figure, axes = plt.subplots(figsize=SIZE)
    for code, values in model["kvco_hz_per_v"].items():
        axes.plot(model["vtune_v"], -np.array(values) / 1e6, label=f"code {code}", linewidth=1)
    axes.set_xlabel("VTUNE, V")
    axes.set_ylabel("|Kvco|, MHz/V")
    axes.set_title("Kvco of every code at tt (model)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    save(figure, folder, "kvco.png")


def phase_noise_plot(runs, folder):
    totals = {corner: curves(runs, corner)["phase_noise"] for corner in CORNERS}
    worst = max(CORNERS, key=lambda corner: np.interp(6.0, np.log10(totals[corner]["offset_hz"]), totals[corner]["total_dbc"]))
    model = totals[worst]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(model["offset_hz"], model["total_dbc"], color="black", linewidth=2, label="total")
    for term, values in model["terms_dbc"].items():
        axes.semilogx(model["offset_hz"], values, linewidth=1, label=term)
    axes.axhline(-108, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("offset, Hz")
    axes.set_ylabel("L(fm), dBc/Hz")
    axes.set_title(f"Phase noise at {worst}, code 0 at its steepest VTUNE (model, an estimate built from .noise)", fontsize=8)
    axes.legend(fontsize=7)
    save(figure, folder, "phase_noise.png")


def amplitude_plot(runs, folder):
    figure, (supply, temperature) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for number, corner in enumerate(CORNERS):
        model = curves(runs, corner)["amplitude"]
        for tag, style in (("c0", "-"), ("c7", "--")):
            supply.plot(model["supply"]["vdd_v"], model["supply"][f"amp_{tag}_vpk"], style, color=f"C{number}",
                        label=f"{corner}, {tag}")
            temperature.plot(model["temperature"]["temp_c"], model["temperature"][f"amp_{tag}_vpk"], style,
                             color=f"C{number}")
    for axes in (supply, temperature):
        axes.axhline(0.72, color="grey", linestyle="--", linewidth=0.8)
        axes.axhline(0.88, color="grey", linestyle="--", linewidth=0.8)
    supply.set_xlabel("VDD, V (at the corner's temperature)")
    temperature.set_xlabel("temperature, C (at the corner's VDD)")
    supply.set_ylabel("settled amplitude, V differential peak")
    supply.legend(fontsize=6)
    figure.suptitle("Amplitude against supply and temperature (model)", fontsize=9)
    save(figure, folder, "amplitude.png")


def settling_plot(runs, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for number, corner in enumerate(CORNERS):
        model = curves(runs, corner)["settling"]
        for tag, style in (("c0", "-"), ("c7", "--")):
            axes.plot(model["settling_time_us"], model[f"settling_amp_{tag}_vpk"], style, color=f"C{number}",
                      label=f"{corner}, {tag}")
    axes.set_xlabel("time from enable, us")
    axes.set_ylabel("amplitude, V differential peak")
    axes.set_title("Amplitude after enable (model)", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, folder, "settling.png")


def startup_plot(runs, folder):
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for row, code in zip(axes, ("c0", "c7")):
        path = runs / "startup" / "tt" / f"startup_{code}.raw"
        plot = rawfile.read(path)[-1]
        row.plot(plot["time"] * 1e9, plot["v(x1.tp)"] - plot["v(x1.tn)"], linewidth=0.3, label="tank")
        row.plot(plot["time"] * 1e9, plot["v(outp)"] - plot["v(outn)"], linewidth=0.3, label="output")
        row.set_ylabel(f"{code}, V")
        row.legend(fontsize=7, loc="lower right")
    axes[-1].set_xlabel("time, ns (EN rises at 5 ns, FS falls at 105 ns)")
    axes[0].set_title("Start-up at tt, code 0 at VTUNE 0.1 V and code 7 at 1.1 V (transistors)", fontsize=9)
    save(figure, folder, "startup.png")


def main(runs, folder):
    runs, folder = Path(runs), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (frequency_plot, kvco_plot, phase_noise_plot, amplitude_plot, settling_plot, startup_plot):
        draw(runs, folder)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
