import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("layout_merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=2.38u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u pre_layout=0
X3 a b cap_cmim l=5u w=5u
Cw0 a vss 1.5e-15
.ends cell
"""


def transistors(text):
    return [line.split() for line in text.splitlines() if "sg13_lv_nmos" in line]


def test_parallel_fingers_become_one_instance():
    devices = transistors(merge.merge(NETLIST))
    assert len(devices) == 2
    wide = next(d for d in devices if "w=2u" in d)
    params = dict(word.split("=") for word in wide[6:])
    assert params["m"] == "2"
    # the second finger is turned round, so its source area counts as drain
    assert float(params["ad"]) == pytest.approx((0.38e-12 + 0.5e-12) / 2)
    assert float(params["as"]) == pytest.approx((0.68e-12 + 0.38e-12) / 2)


def test_capacitors_and_subckt_lines_stay():
    text = merge.merge(NETLIST)
    assert "X3 a b cap_cmim l=5u w=5u" in text
    assert "Cw0 a vss 1.5e-15" in text
    assert text.splitlines()[1].startswith(".subckt cell")
    assert text.splitlines()[-1] == ".ends cell"


def test_unknown_parameter_fails():
    with pytest.raises(ValueError):
        merge.merge(NETLIST.replace("pre_layout=0\nX1", "nrd=1 pre_layout=0\nX1"))


def test_well_diodes_go_inside_the_cell():
    lines = merge.merge(NETLIST, ["Xwell0 a a vss isolbox w=15u l=3.6u"]).splitlines()
    assert lines[-2] == "Xwell0 a a vss isolbox w=15u l=3.6u"
    assert lines[-1] == ".ends cell"


def test_int1_schematic_gives_one_well_diode_a_side():
    wells = merge.well_diodes("int1", ROOT / "cir" / "int1.spice")
    assert sorted(line.split()[1:4] for line in wells) == [["xbn_top", "xbn_top", "vss"], ["xbp_top", "xbp_top", "vss"]]
    assert all(line.split()[4] == "isolbox" for line in wells)
