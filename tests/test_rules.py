import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

# layers written out here, so that a swap in the script shows
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("block")

    def draw(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def nmos(self, left=0.0, bottom=0.0, size=2.0):
        self.draw(ACTIV, left, bottom, left + size, bottom + size)

    def tie(self, left, bottom, size=1.0, contact=True):
        self.draw(ACTIV, left, bottom, left + size, bottom + size)
        self.draw(PSD, left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1)
        if contact:
            self.draw(CONT, left + 0.3, bottom + 0.3, left + 0.46, bottom + 0.46)

    def latchup(self):
        return rules.latchup_distance(self.layout, self.cell, "block")

    def margin(self):
        return rules.spacing_margin(self.layout, self.cell)

    def write(self, path):
        self.layout.write(str(path))
        return path


def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            assert name not in found
            found[name] = float(value)
    return found


# latch-up distance
@pytest.mark.parametrize("distance", [19.0, 21.0])
def test_latchup_reads_the_farthest_point(distance):
    block = Block()
    block.nmos()
    block.tie(distance, 0.0, size=2.0)
    found = block.latchup()
    assert found == pytest.approx(distance, abs=0.01)
    assert (found > rules.LATCHUP_LIMIT_UM) == (distance > 20)


def test_latchup_distance_is_euclidean():
    block = Block()
    block.nmos(size=1.0)
    block.tie(12.0, 15.0)
    # the N+ corner at the origin to the tie's corner at (12, 15)
    assert block.latchup() == pytest.approx(19.209, abs=0.02)


def test_latchup_inside_a_guard_ring():
    block = Block()
    block.nmos(-1.0, -1.0)
    for left, bottom, right, top in [(-11, -11, 11, -10), (-11, 10, 11, 11), (-11, -10, -10, 10), (10, -10, 11, 10)]:
        block.draw(ACTIV, left, bottom, right, top)
        block.draw(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        block.draw(CONT, left + 0.3, bottom + 0.3, left + 0.46, bottom + 0.46)
    # the centre of the N+ is 10 um from the ring's inner edge
    assert block.latchup() == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("decoy", ["in_nwell", "no_contact", "pwell_block"])
def test_latchup_ignores_false_ties(decoy):
    block = Block()
    block.nmos()
    block.tie(19.0, 0.0, size=2.0)
    block.tie(3.0, 0.5, contact=(decoy != "no_contact"))
    if decoy == "in_nwell":
        block.draw(NWELL, 2.6, 0.0, 4.4, 2.0)
    if decoy == "pwell_block":
        block.draw(PWELL_BLOCK, 2.6, 0.0, 4.4, 2.0)
    assert block.latchup() == pytest.approx(19.0, abs=0.01)


@pytest.mark.parametrize("decoy", ["in_nwell", "p_plus", "nsd_block"])
def test_latchup_ignores_other_active(decoy):
    block = Block()
    block.nmos()
    block.tie(19.0, 0.0, size=2.0)
    block.draw(ACTIV, -40.0, 0.0, -38.0, 2.0)
    if decoy == "in_nwell":
        block.draw(NWELL, -41.0, -1.0, -37.0, 3.0)
    if decoy == "p_plus":
        block.draw(PSD, -40.1, -0.1, -37.9, 2.1)
    if decoy == "nsd_block":
        block.draw(NSD_BLOCK, -40.1, -0.1, -37.9, 2.1)
    assert block.latchup() == pytest.approx(19.0, abs=0.01)


def test_latchup_fails_without_nplus_or_tie():
    block = Block()
    block.tie(19.0, 0.0, size=2.0)
    with pytest.raises(rules.RuleError, match="no N\\+"):
        block.latchup()
    block = Block()
    block.nmos()
    block.tie(3.0, 0.5, contact=False)
    with pytest.raises(rules.RuleError, match="no contacted substrate tie"):
        block.latchup()


# wide-metal spacing
def lines(layer, space, run, width=0.5, neighbour=None, order=1, shift=1, block=None):
    """Two vertical lines, the second to the right and shifted along y so that they run alongside for run um."""
    block = block or Block()
    neighbour = neighbour or width
    length = 2 * run + 4
    left = (0.0, 0.0, width, length)
    offset = shift * (length - run)
    right = (width + space, offset, width + space + neighbour, offset + length)
    for shape in (left, right)[::order]:
        block.draw(METAL[layer], *shape)
    return block


CLASSES = [
    ("Metal1", 0.5, 0.22, 1.0, "M1.e"),
    ("Metal2", 0.5, 0.24, 1.0, "M2.e"),
    ("Metal3", 0.5, 0.24, 1.0, "M3.e"),
    ("Metal4", 0.5, 0.24, 1.0, "M4.e"),
    ("Metal5", 0.5, 0.24, 1.0, "M5.e"),
    ("Metal1", 12.0, 0.6, 10.0, "M1.f"),
    ("Metal2", 12.0, 0.6, 10.0, "M2.f"),
    ("Metal3", 12.0, 0.6, 10.0, "M3.f"),
    ("Metal4", 12.0, 0.6, 10.0, "M4.f"),
    ("Metal5", 12.0, 0.6, 10.0, "M5.f"),
    ("TopMetal2", 6.0, 5.0, 50.0, "TM2.bR"),
]


@pytest.mark.parametrize("layer, width, space, run, name", CLASSES)
@pytest.mark.parametrize("step", [0.01, -0.01])
def test_margin_at_the_rule(layer, width, space, run, name, step):
    block = lines(layer, space + step, run + 5, width=width)
    margin, found = block.margin()
    assert found == name
    assert margin == pytest.approx(step, abs=1e-4)


# below the run threshold a .f pair still meets the .e rule
RUNS = [
    ("Metal1", 0.5, 0.21, 1.0, None),
    ("Metal4", 0.5, 0.23, 1.0, None),
    ("Metal1", 12.0, 0.59, 10.0, 0.59 - 0.22),
    ("Metal5", 12.0, 0.59, 10.0, 0.59 - 0.24),
    ("TopMetal2", 6.0, 4.99, 50.0, None),
]


@pytest.mark.parametrize("layer, width, space, run, below", RUNS)
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("shift", [1, -1])
def test_parallel_run_threshold(layer, width, space, run, below, order, shift):
    short = lines(layer, space, run - 0.01, width=width, order=order, shift=shift)
    long = lines(layer, space, run + 0.01, width=width, order=order, shift=shift)
    if below is None:
        assert short.margin() == (None, None)
    else:
        assert short.margin()[0] == pytest.approx(below, abs=1e-4)
    assert long.margin()[0] == pytest.approx(-0.01, abs=1e-4)


# one wide line and a narrow neighbour, at just over and at the width threshold
WIDTHS = [
    ("Metal1", 0.31, 0.30, 0.16, 0.21, 1.0, None),
    ("Metal2", 0.40, 0.39, 0.20, 0.23, 1.0, None),
    ("Metal3", 10.01, 10.0, 0.5, 0.59, 10.0, 0.59 - 0.24),
    ("TopMetal2", 5.01, 5.0, 2.0, 4.99, 50.0, None),
]


@pytest.mark.parametrize("layer, wide, edge, narrow, space, run, at_edge", WIDTHS)
@pytest.mark.parametrize("order", [1, -1])
def test_width_threshold(layer, wide, edge, narrow, space, run, at_edge, order):
    over = lines(layer, space, run + 5, width=wide, neighbour=narrow, order=order)
    assert over.margin()[0] == pytest.approx(-0.01, abs=1e-4)
    flipped = lines(layer, space, run + 5, width=narrow, neighbour=wide, order=order)
    assert flipped.margin()[0] == pytest.approx(-0.01, abs=1e-4)
    at = lines(layer, space, run + 5, width=edge, neighbour=narrow, order=order)
    if at_edge is None:
        assert at.margin() == (None, None)
    else:
        assert at.margin()[0] == pytest.approx(at_edge, abs=1e-4)


def test_topmetal2_in_inductor_is_not_judged():
    block = lines("TopMetal2", 4.99, 55.0, width=6.0)
    block.draw(IND, -1.0, -1.0, 20.0, 300.0)
    assert block.margin() == (None, None)


def test_topmetal1_is_not_judged():
    block = Block()
    block.draw((126, 0), 0.0, 0.0, 6.0, 60.0)
    block.draw((126, 0), 7.0, 0.0, 13.0, 60.0)
    assert block.margin() == (None, None)


# script and files
def good_block(distance):
    block = Block()
    block.nmos()
    block.tie(distance, 0.0, size=2.0)
    return block


def test_script_prints_worst_over_files(tmp_path):
    first = good_block(12.0)
    lines("Metal2", 0.26, 3.0, block=first)
    second = good_block(19.0)
    lines("Metal1", 0.25, 3.0, block=second)
    result = run_script(first.write(tmp_path / "first.gds"), second.write(tmp_path / "second.gds"))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["lub_worst_um"] == pytest.approx(19.0, abs=0.01)
    assert found["spacing_margin_um"] == pytest.approx(0.02, abs=1e-4)
    assert set(found) == {"lub_worst_um", "spacing_margin_um"}


def test_script_without_wide_metal_reads_search_limit(tmp_path):
    result = run_script(good_block(5.0).write(tmp_path / "bare.gds"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["spacing_margin_um"] == pytest.approx(rules.SEARCH_UM)
    assert any(line.startswith("*") and "search limit" in line for line in result.stdout.splitlines())


def test_script_fails_on_bad_files(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 8)
    good = good_block(5.0).write(tmp_path / "good.gds")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[:100])
    empty = Block().write(tmp_path / "empty.gds")
    missing = tmp_path / "missing.gds"
    for bad in (missing, garbage, truncated, empty):
        with pytest.raises(rules.RuleError, match=bad.name):
            rules.load(bad)
        result = run_script(good, bad)
        assert result.returncode != 0
        assert bad.name in result.stderr
        assert "lub_worst_um" not in result.stdout
    assert run_script().returncode != 0


def test_script_fails_without_tie(tmp_path):
    block = Block()
    block.nmos()
    result = run_script(block.write(tmp_path / "untied.gds"))
    assert result.returncode != 0
    assert "substrate tie" in result.stderr
