"""Latch-up distance and wide-metal spacing of the drawn blocks, measured on their GDS."""

import math
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

# kit layers, from sg13g2.lyp
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_LIMIT_UM = 20.0
SEARCH_UM = 2.0
CIRCLE_POINTS = 128


class Rule(NamedTuple):
    name: str
    layer: str
    width: float
    run: float
    space: float


# values of sg13g2_tech_default.json
RULES = (
    [Rule("M1.e", "Metal1", 0.3, 1.0, 0.22)]
    + [Rule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
    + [Rule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
    + [Rule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]
)


class RuleError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None

    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    if tops[0].bbox().empty():
        raise RuleError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# latch-up, LU.b
def circle(radius):
    # vertices on the circle, so a grown region never reaches beyond the true distance
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def farthest(area, ties):
    """Largest distance in dbu from a point of area to the nearest tie, by bisection on the grown ties."""
    bounds = area.bbox() + ties.bbox()
    low, high = 0, 2 * (bounds.width() + bounds.height())
    while high - low > 1:
        middle = (low + high) // 2
        grown = ties.minkowski_sum(circle(middle))
        if (area - grown).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup_distance(layout, cell, name):
    """Largest distance in um from any point of N+ active on the substrate to a contacted substrate tie."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    contact = shapes(layout, cell, CONT)

    # derivations of ihp-sg13g2.drc
    digisub = shapes(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK) - nwell - digisub_gap
    nactiv = activ - (psd + shapes(layout, cell, NSD_BLOCK))
    pactiv = activ & psd
    nact_fet = nactiv & pwell
    ptap = pactiv & pwell
    ties = ptap.covering(contact & ptap)

    if nact_fet.is_empty():
        raise RuleError(f"{name}: no N+ active outside NWell, LU.b cannot run")
    if ties.is_empty():
        raise RuleError(f"{name}: no contacted substrate tie, LU.b cannot run")
    return farthest(nact_fet, ties) * layout.dbu


# wide-metal spacing
def least_spacing(layout, cell, rule):
    """Least spacing in um between the rule's wide metal and any metal, or None when none is in reach."""
    dbu = layout.dbu
    metal = shapes(layout, cell, METALS[rule.layer])
    judged = metal
    if rule.layer == "TopMetal2":
        judged = metal - shapes(layout, cell, IND)

    half = round(rule.width / 2 / dbu)
    wide = judged.sized(-half).sized(half)
    reach = round((rule.space + SEARCH_UM) / dbu)
    run = round(rule.run / dbu) + 1

    # Shielding stays off. The wide part's edges lie on the metal's own edges and would shield every
    # pair of two wide lines, which is how the kit's deck misses them.
    pairs = metal.separation_check(wide, reach, False, db.Region.Projection, None, run, None, False)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) * dbu if distances else None


def spacing_margin(layout, cell):
    """Least spacing minus the rule's over every rule, with the rule's name; None when no pair is in reach."""
    found = []
    for rule in RULES:
        spacing = least_spacing(layout, cell, rule)
        if spacing is not None:
            found.append((round(spacing - rule.space, 6), rule.name))
    return min(found) if found else (None, None)


def check(paths):
    if not paths:
        raise RuleError("no GDS given")
    worst_distance = 0.0
    least_margin = SEARCH_UM
    for path in paths:
        name = Path(path).name
        layout, cell = load(path)

        distance = latchup_distance(layout, cell, name)
        worst_distance = max(worst_distance, distance)
        print(f"* {name} LU.b worst distance {distance:.3f} um")
        if distance > LATCHUP_LIMIT_UM:
            print(f"* {name} LU.b exceeds {LATCHUP_LIMIT_UM:g} um")

        margin, rule = spacing_margin(layout, cell)
        if margin is None:
            print(f"* {name} has no wide-metal pair within {SEARCH_UM:g} um of its rule, "
                  f"margin read at the search limit")
        else:
            least_margin = min(least_margin, margin)
            print(f"* {name} wide-metal margin {margin:.3f} um at {rule}")
    return worst_distance, least_margin


def main(paths):
    try:
        distance, margin = check(paths)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"lub_worst_um = {distance:.3f}")
    print(f"spacing_margin_um = {margin:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
