"""Loop amplitude with the mismatch of the detectors, replica and OTA added to it.

The amplitude at each end case's loop equilibrium carries the loop's static error at its corner,
and a run started there stays within the settle bench's drift figure of it. The mismatch
deck gives the amplitude at which the detectors, replica and OTA balance, once with the nominal
models and once for each of twelve fixed seeds of the kit's mismatch models. Each seed's shift from
the nominal balance is added in full to every loop amplitude, which overstates it by (1 + T)/T
for a loop gain T. The figure is the bound of mean plus or minus 3 sigma farthest from 0.80 V.
"""

from . import measure
from .spice import ROOT, SimulationError, figure, measures

DECK = ROOT / "benches" / "mismatch.sp"
SEEDS = range(1, 13)
TARGET = 0.80


def balance(corner, name, body, header=None):
    """Amplitude at which the detectors, replica and OTA of the mismatch deck balance."""
    found = measures(corner.run(name, body, top=False, header=header))
    if "amp_vpk" not in found:
        raise SimulationError(f"{name}: the mismatch deck printed no amp_vpk")
    return found["amp_vpk"]


def report(corner, amplitudes):
    """Print the sum's figures for {case: loop amplitude}, ending with amp_sum_vpk."""
    body = DECK.read_text().split("\n", 1)[1]  # the mismatch deck without its title line
    nominal = balance(corner, "balance_nominal", body)
    shifts = [balance(corner, f"balance_seed{seed}", body, corner.mismatch_header(seed)) - nominal for seed in SEEDS]
    figure("balance_nominal_vpk", nominal)
    low, high = measure.three_sigma(shifts)
    figure("shift_low_mv", 1e3 * low)
    figure("shift_high_mv", 1e3 * high)

    bounds = {}
    for tag, amplitude in amplitudes.items():
        # a constant added to every shift moves the mean and leaves sigma as it is
        bounds[f"{tag}_low"], bounds[f"{tag}_high"] = amplitude + low, amplitude + high
        figure(f"sum_{tag}_low_vpk", bounds[f"{tag}_low"])
        figure(f"sum_{tag}_high_vpk", bounds[f"{tag}_high"])
    figure("amp_sum_vpk", measure.farthest(bounds, TARGET)[1])
