import pytest

from meas import deck, record


def test_expand_inlines_project_includes_and_roots(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "inner.spice").write_text(".param inner=1\n.include $ROOT/bench/leaf.spice\n")
    (tmp_path / "bench" / "leaf.spice").write_text(".model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    text = deck.expand("x1 a b c\n.include $ROOT/bench/inner.spice\n.end\n")
    assert ".param inner=1" in text
    assert f'sim_args=["{tmp_path}/build/x.vvp"]' in text
    assert "$ROOT" not in text and ".include" not in text
    assert text.index("x1 a b c") < text.index(".param inner=1") < text.index(".end")


def test_build_puts_title_header_netlist_and_parameters_first(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "t.spice").write_text("title line\nr1 a 0 {value}\n")
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    lines = deck.build("bench/t.spice", {"value": 5}).splitlines()
    assert lines[:5] == ["title line", ".include /h/header.spice", ".include /h/cells.spice",
                         ".param value=5", "r1 a 0 {value}"]


def test_build_without_the_tool_environment_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(record.RecordError):
        deck.build("bench/tm.spice", {})


def test_a_failed_run_fails(tmp_path):
    with pytest.raises(record.RecordError):
        deck.run_all([(tmp_path / "bad", "broken deck\nthis is not spice\n.end\n")])
