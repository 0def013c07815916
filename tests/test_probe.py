import pytest

from meas import probe, record

NETLIST = """* cells
.subckt other a gp vss
xm0 a gp vss vss sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt ota out gp gn vss
xmc1 out gp xp vss sg13_lv_nmos w=47u
+ l=0.25u ng=4
xmc2 out gn xn vss sg13_lv_nmos w=47u l=0.25u ng=4
xmb1 gp fp vss vss sg13_lv_nmos w=1.5u l=0.13u
xcc gp out cap_cmim w=5u l=5u
.ends ota
"""


def test_gates_move_and_drains_stay():
    text = probe.cut_gates(NETLIST, "ota", ["gp", "gn"])
    lines = text.splitlines()
    assert "xmc1 out gp_cut xp vss sg13_lv_nmos w=47u l=0.25u ng=4" in lines
    assert "xmc2 out gn_cut xn vss sg13_lv_nmos w=47u l=0.25u ng=4" in lines
    assert "xmb1 gp fp vss vss sg13_lv_nmos w=1.5u l=0.13u" in lines
    assert "xcc gp out cap_cmim w=5u l=5u" in lines
    # another cell with the same net names is left alone
    assert "xm0 a gp vss vss sg13_lv_nmos w=1u l=0.13u" in lines


def test_missing_cell_or_net_fails():
    with pytest.raises(record.RecordError):
        probe.cut_gates(NETLIST, "ota9", ["gp"])
    with pytest.raises(record.RecordError):
        probe.cut_gates(NETLIST, "ota", ["gp", "gq"])


def test_figures_reads_echoed_lines_only():
    log = "ugf_dm              =  2.5e+08\npm_dm_deg = 80.15\nnoise\npm_boost_deg = 71.2\n"
    assert probe.figures(log) == {"pm_dm_deg": 80.15, "pm_boost_deg": 71.2}
    with pytest.raises(record.RecordError):
        probe.figures("pm_boost_deg = nan0x\n")
