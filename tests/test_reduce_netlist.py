import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import reduce_netlist  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "reduce_netlist.py"

NETLIST = """* test, extracted by Magic
.subckt pair TP TN CS VSS
X0 TP TN CS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u pre_layout=0
X1 CS TN TP VSS sg13_lv_nmos ad=0.2p pd=1u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 TN TP CS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 TN TP CS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=2u l=0.13u pre_layout=0
X4 TP R VSS rhigh l=10u w=0.5u
C0 TP TN 2.7e-14
.ends pair
"""


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if "sg13_lv" in line}


def values(words):
    return {k: reduce_netlist.number(v) for k, v in (w.split("=", 1) for w in words[6:])}


def test_fingers_in_either_order_are_joined():
    joined = devices(reduce_netlist.join_fingers(NETLIST.splitlines()))
    assert set(joined) == {"X0", "X2", "X3"}
    first = values(joined["X0"])
    assert joined["X0"][1:5] == ["CS", "TN", "TP", "VSS"]
    assert first["ng"] == 2
    assert first["w"] == pytest.approx(10e-6)
    # X0 is turned round, so its drain area becomes a source area
    assert first["as"] == pytest.approx(0.95e-12 + 0.95e-12)
    assert first["ad"] == pytest.approx(0.5e-12 + 0.2e-12)
    assert first["ps"] == pytest.approx(5.38e-6 + 5.38e-6)
    assert first["pd"] == pytest.approx(3e-6 + 1e-6)


def test_other_finger_width_and_other_lines_are_kept():
    lines = reduce_netlist.join_fingers(NETLIST.splitlines())
    joined = devices(lines)
    assert values(joined["X2"])["ng"] == 1
    assert values(joined["X3"])["w"] == pytest.approx(2e-6)
    assert "X4 TP R VSS rhigh l=10u w=0.5u" in lines
    assert "C0 TP TN 2.7e-14" in lines
    assert lines[-1] == ".ends pair"


def test_netlist_with_fingers_already_joined_fails():
    with pytest.raises(SystemExit):
        reduce_netlist.join_fingers(["X0 D G S B sg13_lv_nmos w=10u l=0.13u ng=2"])


def test_missing_or_empty_netlist_fails(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                             capture_output=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(empty), str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


FLOATING = """.subckt res A B VSS
X0 A B VSS rhigh l=10u w=0.5u
C0 A body 2e-15
C1 body B 2e-15
C2 other VSS 5e-15
C3 A B 1e-15
Rfloat0 body 0 1e15
Rfloat1 other 0 1e15
.ends res
"""


def capacitors(lines):
    found = {}
    for line in lines:
        if line.startswith("C"):
            _, a, b, value = line.split()
            found[frozenset((a, b))] = found.get(frozenset((a, b)), 0) + float(value)
    return found


def test_floating_body_becomes_its_series_capacitance():
    lines = reduce_netlist.fold_floating(FLOATING.splitlines())
    assert not any(line.startswith("Rfloat") for line in lines)
    found = capacitors(lines)
    # 2 fF and 2 fF in series through the body, beside the 1 fF already there
    assert sum(found.values()) == pytest.approx(2e-15)
    assert set(found) == {frozenset(("A", "B"))}
    assert lines[-1] == ".ends res"


def test_floating_net_on_a_device_fails():
    with pytest.raises(SystemExit):
        reduce_netlist.fold_floating(["X0 A body VSS rhigh l=1u w=0.5u", "C0 A body 1e-15", "Rfloat0 body 0 1e15"])


# Magic's hierarchical netlist of a drawn cell: a pair side drawn as two cells of two fingers,
# a dummy of one finger on the same finger width, and a switch whose nets are inside the cell
DRAWN = """* hierarchical, as Magic writes it
.subckt unit_2 D0 G0 S1 G1 sub
X0 S1 G0 D0 sub sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u
X1 D0 G1 S1 sub sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u
.ends
.subckt unit_1 D S G sub
X0 D G S sub sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u
.ends
.subckt pair TP TN CS VSS
Xxma_0 TP TN CS TN VSS unit_2
Xxma_1 CS TN TP TN
+ VSS unit_2
Xxmd CS VSS VSS VSS unit_1
Xxs xs/D0 xs/G0 xs/S1 xs/G0 VSS unit_2
.ends
"""

FLAT = """.subckt pair TP TN CS VSS
X0 TP TN CS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u
X1 CS TN TP VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u
X2 TP TN CS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u
X3 CS TN TP VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u
X4 VSS VSS CS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u
X5 p s q VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u
X6 q s p VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.13u
.ends pair
"""


def test_fingers_are_joined_by_drawn_cell():
    cells = reduce_netlist.drawn_cells(DRAWN)
    joined = devices(reduce_netlist.join_fingers(FLAT.splitlines(), cells))
    assert set(joined) == {"X0", "X4", "X5"}
    pair = values(joined["X0"])
    # four fingers in two drawn cells: one line of two fingers, twice, each with half the width
    assert pair["ng"] == 2 and pair["m"] == 2
    assert pair["w"] == pytest.approx(10e-6)
    assert pair["as"] + pair["ad"] == pytest.approx(2 * (0.95e-12 + 0.5e-12))
    assert "m" not in values(joined["X4"]) and values(joined["X4"])["ng"] == 1
    # the switch's nets are named inside the drawn cell, so it is matched on its port and size
    assert values(joined["X5"])["ng"] == 2 and "m" not in values(joined["X5"])


def test_fingers_that_no_drawn_cell_holds_fail():
    cells = reduce_netlist.drawn_cells(DRAWN)
    extra = FLAT.replace(".ends pair", "X7 TP TN CS VSS sg13_lv_nmos w=5u l=0.13u\n.ends pair")
    with pytest.raises(SystemExit):
        reduce_netlist.join_fingers(extra.splitlines(), cells)


def test_drawn_cells_without_a_subcircuit_fail():
    with pytest.raises(SystemExit):
        reduce_netlist.drawn_cells("* nothing here\n")
