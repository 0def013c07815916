import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossings_run", ROOT / "crossings" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def test_figures_and_rows_are_read():
    output = ("sw_ron ss_cold_hv: ron_bsw_kohm=0.48529, bottom_min_v=-0.1357\n"
              "row in_track_sndr, missed on the schematic: 68.3 dB (at least 70) at ff_hot_lv\n"
              "row bsw_bottom_min, met: -0.135697 V (at least -0.2) at ss_cold_hv\n"
              "Not a sign-off. Configured netlists\n")
    figures, rows, fault = run.parse(output, "sw_ron", "ss_cold_hv")
    assert figures == {"ron_bsw_kohm": "0.48529", "bottom_min_v": "-0.1357"}
    assert rows == {"bsw_bottom_min": "met", "in_track_sndr": "missed on the schematic"}
    assert fault is None


def test_a_failed_run_is_a_fault_even_with_an_equals_sign():
    output = ('in_track ss_cold_hv: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.17e-06, '
              'timestep = 6.25e-22: trouble with node "vdd"\n')
    figures, rows, fault = run.parse(output, "in_track", "ss_cold_hv")
    assert figures == {}
    assert fault.startswith("ngspice")


def test_another_corner_or_no_output_is_not_taken():
    figures, rows, fault = run.parse("sw_ron tt: ron_bsw_kohm=0.6\n", "sw_ron", "ss_cold_hv")
    assert figures == {} and fault
    figures, rows, fault = run.parse("", "sw_ron", "ss_cold_hv")
    assert fault


def test_every_bench_has_four_crossings_on_known_corners():
    for bench in run.BENCHES:
        corners = run.corners_of(bench)
        assert set(corners) == set(run.CROSSINGS)
        assert all(name in run.CORNERS for name in corners.values())


def test_configuration_holds_the_corners_and_benches():
    import tomllib
    config = tomllib.loads((ROOT / run.CONFIG).read_text())
    assert [corner["name"] for corner in config["corner"]] == list(run.CORNERS)
    assert {bench["name"] for bench in config["bench"]} == set(run.BENCHES)
    assert "include" not in config


def result(bench, corner, revision):
    return {"bench": bench, "corner": corner, "revision": revision, "output": f"{bench} {corner}: gain_min_db=57.6\n",
            "fallback": False, "logged": {}}


def test_superseded_section_is_marked_while_its_old_runs_stand(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "DOC", tmp_path / "crossings.md")
    old, note = run.SUPERSEDED["ota1_gain"]
    names = run.corners_of("ota1_gain").values()
    run.write_doc({f"ota1_gain/{name}": result("ota1_gain", name, old) for name in names})
    assert f"Run at commit {old}. {note}" in run.DOC.read_text()
    run.write_doc({f"ota1_gain/{name}": result("ota1_gain", name, "abc1234") for name in names})
    assert note not in run.DOC.read_text()
