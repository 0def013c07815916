import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import loop
from model import params
from tools import datasheet, plots, runs
from tools.runs import RunError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def config():
    return runs.config(CASES / "signoff" / "runreso.toml", CASES)


def write_figures(folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in values.items()))


def tree(tmp_path, values="values.csv"):
    """A project root with the synthetic check of tests/cases/datasheet and the real circuit files."""
    root = tmp_path / "root"
    shutil.copytree(CASES / "signoff", root / "signoff")
    for name in ("cir", "bench", "rtl"):
        (root / name).symlink_to(ROOT / name)
    build = root / "build"
    (build / "check").mkdir(parents=True)
    (build / "check" / "commit").write_text("abc1234\nclean\n")
    os.utime(build / "check" / "commit", (1e9, 1e9))
    spec = build / "signoff" / "runreso" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "runreso" / values, spec / "values.csv")
    shutil.copy(CASES / "runreso" / "table.md", spec / "table.md")
    shutil.copy(CASES / "runreso" / "report.json", spec.parent / "report.json")

    nominal = json.loads((CASES / "runreso" / "params.json").read_text())
    for index, corner in enumerate(CORNERS):
        folder = spec / "model" / corner
        figures = [name for name, _, _ in datasheet.MODEL_FIGURES]
        write_figures(folder, {name: 60.0 + 11 * row + index for row, name in enumerate(figures)})
        (folder / "params.json").write_text(json.dumps(nominal | {"corner": corner}))
        write_figures(spec / "tm" / corner, {"sum_zero": 1, "sum_plus": 64, "sum_minus": -63,
                                             "err_pct": 0.78125, "logic_passes": 3, "model_sum_zero": 0,
                                             "model_sum_plus": 64, "model_sum_minus": -64, "match_pct": 0.78125})
        (spec / "tm" / corner / "cells.spice").write_text("* The cells of bench tm\n* ota1, extracted by the project\n")
        (folder / "cells.spice").write_text("* The cells of bench model\n* int1, extracted by the project\n"
                                           "* ota1, extracted by the project\n")
        (spec / "ota1_loop" / corner).mkdir(parents=True)
        (spec / "ota1_loop" / corner / "cells.spice").write_text("* The cells of bench ota1_loop\n* bias\n")
    write_figures(spec / "ota1_loop" / "tt", {"pm_dm_deg": 71.7, "ugf_dm_mhz": 243.5})
    frequency = np.logspace(4, 10, 121)
    response = 10 ** (58 / 20) / (1 + 1j * frequency / 2e5) / (1 + 1j * frequency / 1e9)
    lines = ["frequency dm_db dm_ph"] + [f"{f:.6e} {20 * np.log10(abs(r)):.6e} {np.degrees(np.angle(r)):.6e}"
                                          for f, r in zip(frequency, response)]
    (spec / "ota1_loop" / "tt" / "loop").mkdir()
    (spec / "ota1_loop" / "tt" / "loop" / "ota1_loop.txt").write_text("\n".join(lines) + "\n")

    (build / "sndr").mkdir()
    shutil.copy(CASES / "sndr.csv", build / "sndr" / "sndr.csv")
    doc = root / "doc"
    doc.mkdir()
    for name in ("sndr.png", "core.png"):
        (doc / name).write_bytes(b"")
    return root


@pytest.fixture
def project(tmp_path):
    root = tree(tmp_path)
    paths = datasheet.Paths(root)
    parameters = params.nominal("tt")
    plots.plot_transfer(parameters, "the check of commit abc1234", root / "doc" / "transfer.png")
    plots.plot_ota1_loop({"frequency": np.logspace(4, 10, 61), "dm_db": np.linspace(60, -40, 61),
                          "dm_ph": np.linspace(0, -120, 61)}, 71.7, 243.5, "the check of commit abc1234",
                         root / "doc" / "ota1_loop.png")
    shutil.copy(root / "doc" / "transfer.png", root / "doc" / "spectrum.png")
    return paths


# values.csv

def test_values_read_alike_in_either_order():
    forward = runs.read_values(CASES / "runreso" / "values.csv", config())
    backward = runs.read_values(CASES / "runreso" / "values_reversed.csv", config())
    assert forward == backward
    assert forward["int1_settle"] == {"tt": [7.23], "ss_cold": [8.61], "ss_hot": [8.7], "ff_cold": [6.13]}
    assert forward["quant_offset_upper"] == {"tt": [4.94]}
    assert forward["tm_mean"]["ss_cold"] == [0.0]
    assert "typ_sndr" not in forward


def test_missing_values_fail(tmp_path):
    with pytest.raises(RunError, match="missing"):
        runs.read_values(tmp_path / "values.csv", config())


@pytest.mark.parametrize("old, new, words", [
    ("row,where,value,unit,netlist", "row,where,value", "first line"),
    ("ota1_pm,ss_hot,72.2792,deg", "ota1_pm,ss_hot,72.2x,deg", "not a number"),
    ("ota1_pm,ss_hot,72.2792,deg", "ota1_pm,ss_hot,nan,deg", "ota1_pm is nan"),
    ("ota1_pm,ss_hot,72.2792,deg,schematic", "ota1_pm,ss_hot,72.2792,deg", "4 fields"),
    ("ota1_pm,ss_hot,72.2792,deg", "ota1_pm,ss_warm,72.2792,deg", "no corner"),
    ("ota1_pm,ss_hot,72.2792,deg", "ota1_pm,ss_hot,72.2792,dB", "configuration says"),
    ("ota1_pm,ss_hot,72.2792,deg", "ota2_pm,ss_hot,72.2792,deg", "ota2_pm is not in"),
    ("quant_offset_upper,\"tt, sigma", "quant_offset_upper,\"ss_hot, sigma", "does not run"),
    ("ota1_pm,ss_hot,72.2792,deg,schematic\n", "", "ota1_pm has no value at ss_hot"),
])
def test_garbled_values_fail(tmp_path, old, new, words):
    text = (CASES / "runreso" / "values.csv").read_text()
    assert old in text
    (tmp_path / "values.csv").write_text(text.replace(old, new, 1))
    with pytest.raises(RunError, match=words):
        runs.read_values(tmp_path / "values.csv", config())


def test_check_reads_status_and_reasons(tmp_path):
    root = tree(tmp_path)
    run = runs.check_run(runs.config(root / "signoff" / "runreso.toml", root),
                         root / "build" / "signoff" / "runreso", "check")
    assert run.verdict == "OPEN"
    assert run.status["int1_settle"] == "missed"
    assert run.status["ota1_pm"] == "met"
    assert run.status["typ_sndr"] == "not measured"
    assert run.faults["typ_sndr"] == "there is no [[bench]] named typ yet"


@pytest.mark.parametrize("old, new, words", [
    ("| 6.13 | 8.7 | missed on the schematic |", "| 6.13 | 8.7 | met on the schematic |", "against its own values"),
    ("| OTA1 differential loop phase margin |", "| OTA2 differential loop phase margin |", "ota1_pm"),
    ("| at most 8 | 8.7 | ns | ss_hot | 6.13 | 8.7 | missed on the schematic |\n", "", "6 rows"),
    ("| met |", "| passed |", "status"),
])
def test_table_that_disagrees_fails(tmp_path, old, new, words):
    root = tree(tmp_path)
    table = root / "build" / "signoff" / "runreso" / "spec" / "table.md"
    text = table.read_text()
    assert old in text
    table.write_text(text.replace(old, new, 1))
    with pytest.raises(RunError, match=words):
        runs.check_run(runs.config(root / "signoff" / "runreso.toml", root), table.parent.parent, "check")


def test_report_without_reason_or_verdict_fails(tmp_path):
    root = tree(tmp_path)
    report = root / "build" / "signoff" / "runreso" / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["items"] = [item for item in data["checks"]["spec"]["items"] if item["name"] != "typ_sndr"]
    report.write_text(json.dumps(data))
    check = runs.config(root / "signoff" / "runreso.toml", root)
    with pytest.raises(RunError, match="typ_sndr is not measured"):
        runs.check_run(check, report.parent, "check")
    report.write_text("{}")
    with pytest.raises(RunError, match="no verdict"):
        runs.check_run(check, report.parent, "check")


def test_worst_in_both_orders():
    lower = runs.Row("gain", "bench.gain_db", minimum=55)
    upper = runs.Row("settle", "bench.settle_ns", maximum=8)
    assert runs.worst(lower, [57.6, 59.5]) == 57.6
    assert runs.worst(lower, [59.5, 57.6]) == 57.6
    assert runs.worst(upper, [7.2, 8.7]) == 8.7
    assert runs.worst(upper, [8.7, 7.2]) == 8.7
    band = runs.Row("f0", "ring.f0_khz", minimum=550, maximum=605)
    assert runs.worst(band, [560, 600]) == 600
    assert runs.worst(band, [600, 545]) == 545


@pytest.mark.parametrize("text, words", [
    ("abc1234 clean", None), ("abc1234\nmodified\n", None), ("abc1234", "expected"), ("xyz clean", "expected"),
    ("abc1234 dirty", "expected"),
])
def test_commit_file(tmp_path, text, words):
    path = tmp_path / "commit"
    path.write_text(text)
    if words:
        with pytest.raises(RunError, match=words):
            runs.read_commit(path)
    else:
        found = runs.read_commit(path)
        assert found.commit == "abc1234" and found.clean == ("clean" in text)
    with pytest.raises(RunError, match="missing"):
        runs.read_commit(tmp_path / "none")


def test_figures_reads_every_log_and_refuses_text(tmp_path):
    write_figures(tmp_path, {"sndr_peak_db": 59.1})
    (tmp_path / "post.log").write_text("noise\nv2_peak_v = 0.41\n")
    assert runs.figures(tmp_path) == {"sndr_peak_db": 59.1, "v2_peak_v": 0.41}
    (tmp_path / "post.log").write_text("v2_peak_v = nothing\n")
    with pytest.raises(RunError, match="not a number"):
        runs.figures(tmp_path)
    with pytest.raises(RunError, match="no log"):
        runs.figures(tmp_path / "empty")


# the electrical table

def electrical_rows(tmp_path, values):
    """The electrical table of the synthetic check, by row name."""
    root = tree(tmp_path, values)
    run = runs.check_run(runs.config(root / "signoff" / "runreso.toml", root),
                         root / "build" / "signoff" / "runreso", "check")
    return {line.split(",")[0].strip("| "): line for line in datasheet.electrical(run, {}).splitlines()[2:]}


@pytest.mark.parametrize("values", ["values.csv", "values_reversed.csv"])
def test_missed_row_printed_as_missed(tmp_path, values):
    lines = electrical_rows(tmp_path, values)
    settle = [cell.strip() for cell in lines["int1_settle"].split("|")[1:-1]]
    assert settle[3:7] == ["7.23", "8.61 (missed)", "8.7 (missed)", "6.13"]
    assert settle[8] == ("missed at ss_cold, ss_hot, and at 105 C and 1.08 V with typical transistors, "
                         "open in `signoff/pending`")
    stretch = lines["int1_settle_stretch"]
    assert "| 6.13 (missed) | schematic | missed at tt, ss_cold, ss_hot, ff_cold, stretch |" in stretch
    typical = [cell.strip() for cell in lines["typ_sndr"].split("|")[1:-1]]
    assert typical[3:7] == ["not measured"] * 4
    assert typical[8] == "not measured: there is no [[bench]] named typ yet"
    offset = [cell.strip() for cell in lines["quant_offset_upper"].split("|")[1:-1]]
    assert offset[1] == "sigma at most 12"
    assert offset[3:7] == ["4.94", "not run", "not run", "not run"]
    assert "| model, with extracted int1, ota1 |" in lines["sndr_model"]
    assert "| extracted ota1 |" in lines["tm_mean"]
    assert "| schematic |" in lines["ota1_pm"]


def test_typ_run_fills_rows_the_check_left_out(tmp_path):
    root = tree(tmp_path)
    check = runs.config(root / "signoff" / "runreso.toml", root)
    run = runs.check_run(check, root / "build" / "signoff" / "runreso", "check")
    typ = runs.Run("make typ on commit 90a2761", root, check, {"typ_sndr": {"tt": [53.0]}}, {}, {})
    line = [line for line in datasheet.electrical(run, {"typ_sndr": typ}).splitlines() if "typ_sndr" in line][0]
    assert "53 (missed)" in line
    assert "missed by make typ on commit 90a2761, outside the check" in line


# transfer functions

def test_ntf_zeros_of_the_nominal_loop():
    nominal = params.nominal()
    zero = plots.ntf_zero(nominal)
    assert zero == pytest.approx(loop.zero_frequency(nominal.g, nominal.b2, plots.SAMPLE_RATE), rel=1e-9)
    ntf, stf = plots.transfer(nominal, [zero, 10e3, plots.SAMPLE_RATE / 2])
    assert abs(ntf[0]) < 1e-6
    assert abs(ntf[1]) > 1e-3
    # the poles sit near zero, so the gain at half the sample rate is the numerator's, 4 - g b2
    assert abs(ntf[2]) == pytest.approx(4 - nominal.g * nominal.b2, rel=1e-3)
    assert np.allclose(np.abs(stf), 1)


def test_ntf_zero_moves_with_g():
    nominal = params.nominal()
    doubled = params.check(vars(nominal) | {"g": 2 * nominal.g})
    assert plots.ntf_zero(doubled) == pytest.approx(np.sqrt(2) * plots.ntf_zero(nominal), rel=1e-3)
    ntf, _ = plots.transfer(doubled, [plots.ntf_zero(nominal)])
    assert abs(ntf[0]) > 1e-3
    with pytest.raises(RunError):
        plots.ntf_zero(params.check(vars(nominal) | {"g": -nominal.g}))


def test_dac_coefficient_apart_from_input_moves_the_stf():
    nominal = params.nominal()
    _, stf = plots.transfer(params.check(vars(nominal) | {"b1": 0.55}), [10e3])
    assert abs(stf[0]) == pytest.approx(1.1, rel=1e-2)


# plots

def test_plots_are_small_and_name_their_run(tmp_path):
    from PIL import Image

    path = tmp_path / "transfer.png"
    plots.plot_transfer(params.nominal("tt"), "the check of commit abc1234", path)
    with Image.open(path) as image:
        assert image.size == (600, 400)
    assert path.stat().st_size < 100_000
    assert datasheet.plot_source(path) == "the check of commit abc1234"
    with pytest.raises(RunError, match="missing"):
        datasheet.plot_source(tmp_path / "none.png")


def test_spectrum_of_a_full_scale_sine_reads_zero_dbfs():
    n = np.arange(1024)
    found = plots.amplitude_spectrum_db(0.5 * np.sin(2 * np.pi * 5 * n / 1024))
    assert found[5] == pytest.approx(20 * np.log10(0.5), abs=0.05)
    assert found[100] < -100


# the whole datasheet

def test_datasheet_from_a_synthetic_check(project, tmp_path):
    out = tmp_path / "datasheet.md"
    datasheet.write(project, out)
    text = out.read_text()
    assert text.startswith("# runreso\n")
    assert "generated by `make datasheet`" in text
    assert "the check of commit abc1234" in text
    for heading in ("## Design", "## Pins", "## Operating conditions", "## Electrical characteristics",
                    "## Performance", "## Test mode", "## Layout"):
        assert heading in text
    assert "| tm_sel1 | in |" in text
    assert "| VREFP | 0.8 | V |" in text
    assert "| VDD | 1.08 to 1.32, 1.2 typical | V |" in text
    assert "8.7 (missed)" in text
    assert "| peak SNDR, worst of the three dead zones (dB) | 60 | 61 | 62 | 63 |" in text
    row = [name for name, _, _ in datasheet.MODEL_FIGURES].index("g_closed_form")
    assert "| g, closed form | " + " | ".join(str(60 + 11 * row + index) for index in range(4)) + " |" in text
    assert "| OTA1 gain (dB) | 180 | 180 | 180 | 180 |" in text
    assert "| tt | nominal | 60.1 | -4 | -6 to -2 |" in text
    assert "| ideal | nominal | 61.7 | -3 | -6 to -2 |" in text
    assert "| sum, x = +FS/2 | 64 | 64 | 64 | 64 |" in text
    assert "| model's sum, x = -FS/2 | -64 | -64 | -64 | -64 |" in text
    assert "| 01 | +1/2 | 0111 | +64 |" in text
    assert "| tm_sel[1:0] | in | test fraction, asynchronous to clk |" in text
    assert "| int_rst | out | integrator reset |" in text
    assert "no `make typ` run folder was found" in text
    assert "| runreso | OPEN |" not in text and "| `signoff/runreso.toml` | OPEN |" in text
    assert "\n\n\n" not in text
    assert max(len(line) for line in text.splitlines() if not line.startswith("|")) <= datasheet.WIDTH


def test_datasheet_names_what_is_missing(project, tmp_path):
    spec = project.build / "signoff" / "runreso" / "spec"
    log = spec / "model" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("v2_peak_v", "v2_top_v"))
    with pytest.raises(RunError, match="ss_hot.*v2_peak_v"):
        datasheet.write(project, tmp_path / "datasheet.md")
    shutil.rmtree(spec / "model" / "ss_hot")
    with pytest.raises(RunError, match="bench model did not run at ss_hot"):
        datasheet.write(project, tmp_path / "datasheet.md")
    (spec / "values.csv").unlink()
    with pytest.raises(RunError, match="values.csv: missing"):
        datasheet.write(project, tmp_path / "datasheet.md")


def test_datasheet_refuses_a_report_older_than_the_check(project, tmp_path):
    report = project.build / "signoff" / "runreso" / "report.json"
    os.utime(report, (1e8, 1e8))
    with pytest.raises(RunError, match="not from the last make check"):
        datasheet.write(project, tmp_path / "datasheet.md")


def test_sweep_without_a_corner_or_column_fails(tmp_path):
    path = tmp_path / "sndr.csv"
    path.write_text("corner,case,amplitude_dbfs,sndr_db\ntt,nominal,-4,60.1\n")
    with pytest.raises(RunError, match="no points at ss_cold"):
        datasheet.sweep_table(datasheet.read_sweep(path), CORNERS)
    path.write_text("corner,case,amplitude_dbfs,sndr_db\ntt,nominal,-4,inf\n")
    with pytest.raises(RunError, match="not finite"):
        datasheet.read_sweep(path)
    path.write_text("corner,amplitude,sndr_db\ntt,-4,60.1\n")
    with pytest.raises(RunError, match="needs the columns"):
        datasheet.read_sweep(path)
    with pytest.raises(RunError, match="missing"):
        datasheet.read_sweep(tmp_path / "none.csv")


def test_sweep_older_than_the_check_fails(project, tmp_path):
    os.utime(project.sndr, (1e8, 1e8))
    with pytest.raises(RunError, match="older than the last make check"):
        datasheet.write(project, tmp_path / "datasheet.md")


def test_model_spectrum_takes_the_record_in_volts():
    n = np.arange(1088)
    x = 10 ** (-3 / 20) * np.sin(2 * np.pi * 5 * (n + 0.5) / 1024)
    y = plots.model_symbols(x, params.nominal("tt"))
    assert np.mean(y == loop.ideal(x)) > 0.99
    assert np.mean(plots.model_symbols(2 * x, params.nominal("tt")) == loop.ideal(x)) < 0.9


def test_datasheet_takes_the_rows_that_make_typ_measured(project, tmp_path):
    spec = project.build / "signoff" / "runreso.sim.typ" / "spec"
    (spec / "typ" / "tt").mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ntyp_sndr,tt,65.7083,dB,schematic\n")
    write_figures(spec / "typ" / "tt", {"sndr_db": 65.7083, "ideal_sndr_db": 63.931, "power_mw": 1.759,
                                        "v1_peak_v": 0.2532, "v2_peak_v": 0.3475})
    out = tmp_path / "datasheet.md"
    datasheet.write(project, out)
    text = out.read_text()
    assert "make typ in runreso.sim.typ (commit not recorded)" in text
    line = [line for line in text.splitlines() if line.startswith("| typ_sndr")][0]
    assert "| 65.71 | not run | not run | not run |" in line
    assert "met by make typ in runreso.sim.typ (commit not recorded), outside the check" in line
    assert "| ideal loop on the same input (dB) | 63.93 |" in text

    (project.build / "typ").mkdir()
    (project.build / "typ" / "commit").write_text("90a2761 clean\n")
    datasheet.write(project, out)
    assert "met by make typ on commit 90a2761, outside the check" in out.read_text()


def test_datasheet_takes_the_record_from_the_check_that_ran_it(project, tmp_path):
    check_folder = project.build / "signoff" / "runreso" / "spec" / "typ" / "tt"
    write_figures(check_folder, {"sndr_db": 64.2, "ideal_sndr_db": 63.9, "power_mw": 1.74,
                                 "v1_peak_v": 0.25, "v2_peak_v": 0.35})
    spec = project.build / "signoff" / "runreso.sim.typ" / "spec"
    write_figures(spec / "typ" / "tt", {"sndr_db": 50.0, "ideal_sndr_db": 63.9, "power_mw": 1.9,
                                        "v1_peak_v": 0.25, "v2_peak_v": 0.35})
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ntyp_sndr,tt,50.0,dB,schematic\n")
    out = tmp_path / "datasheet.md"
    datasheet.write(project, out)
    text = out.read_text()
    assert "| SNDR (dB) | 64.2 |" in text
    assert "| SNDR (dB) | 50 |" not in text
    assert "make typ" not in text.split("## Performance")[0].split("## Electrical characteristics")[0]
    assert "no `make typ` run folder was found" not in text
    assert "These figures are from the check of commit abc1234." in " ".join(text.split())


def test_a_miss_outside_the_corners_is_printed_on_a_met_row(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "OUTSIDE", {"tm_mean": "105 C with typical transistors"})
    lines = electrical_rows(tmp_path, "values.csv")
    assert "| met at the check's corners, missed at 105 C with typical transistors" in lines["tm_mean"]
