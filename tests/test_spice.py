import pytest

from blandtail import spice


def corner(tmp_path, **extra):
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return spice.Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                         "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt",
                         "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", **extra})


def test_outside_signoff_fails():
    with pytest.raises(spice.SimulationError):
        spice.Corner({})


def test_missing_header_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none"),
                      "SIGNOFF_NETLIST": str(tmp_path / "none"), "SIGNOFF_CORNER": "tt",
                      "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})


def test_divider_runs_and_reads_back(tmp_path):
    here = corner(tmp_path)
    text = here.run("divider", """
v1 a 0 {vdd}
r1 a b 1k
r2 b 0 3k
.control
op
write divider.raw v(b)
.endc
""", top=False)
    assert "error" not in text.lower()
    assert here.raw("divider")[-1]["v(b)"][0] == pytest.approx(0.9)


def test_bad_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        corner(tmp_path).run("broken", "x1 a b nosuchcell\n.op\n", top=False)


def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        corner(tmp_path).run("never", """
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a 0 1k
.tran 0.1n 20n
.meas tran t_up when v(a)=2 rise=1
""", top=False)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        corner(tmp_path).raw("none")


KIT_HEADER = """* ss_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp -40
"""


def test_mismatch_header_names_the_mismatch_sections_and_the_seed(tmp_path):
    here = corner(tmp_path)
    here.header.write_text(KIT_HEADER)
    text = here.mismatch_header(7).read_text()
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"):
        assert section in text
    assert text.count("mos_ss_mismatch") == 2
    assert "dio_ss\n" in text and "dio_ss_mismatch" not in text
    assert "seed=7 " in text and "seed=1 " not in text


def test_mismatch_header_of_a_sample_fails(tmp_path):
    here = corner(tmp_path)
    here.header.write_text(KIT_HEADER.replace("mos_ss\n", "mos_ss_mismatch\n"))
    with pytest.raises(spice.SimulationError):
        here.mismatch_header(2)


def test_mismatch_header_without_a_seed_or_a_section_fails(tmp_path):
    here = corner(tmp_path)
    here.header.write_text(KIT_HEADER.replace("seed=1 ", ""))
    with pytest.raises(spice.SimulationError):
        here.mismatch_header(2)
    here.header.write_text(KIT_HEADER.replace(".lib /kit/models/cornerCAP.lib cap_wcs\n", ""))
    with pytest.raises(spice.SimulationError):
        here.mismatch_header(2)


def test_bias_current_follows_the_run(tmp_path):
    body = """
i1 0 a {ibias}
r1 a 0 10k
.control
op
write bias.raw v(a)
.endc
"""
    assert corner(tmp_path).deck("bias", body, top=False).read_text().count(".param ibias=50u") == 1
    moved = corner(tmp_path, SIGNOFF_IBIAS="40u")
    moved.run("bias", body, top=False)
    assert moved.raw("bias")[-1]["v(a)"][0] == pytest.approx(0.4)


RECOVERED_LOG = """Circuit: case
Warning: singular matrix:  check node n.x1.xbias.xmnf.nsg13_lv_nmos#NOI

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
 Reference value :  1.00000e-09
"""


def test_singular_operating_point_recovered_by_gmin_stepping_passes():
    assert not spice._ERROR.search(spice._RECOVERED.sub("", RECOVERED_LOG))


def test_singular_matrix_that_is_not_recovered_fails():
    failed = RECOVERED_LOG.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed")
    assert spice._ERROR.search(spice._RECOVERED.sub("", failed))
    in_transient = "Warning: singular matrix:  check node x1.tp\ntimestep too small\n"
    assert spice._ERROR.search(spice._RECOVERED.sub("", in_transient))
