import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

from meas import loop, tm, typ
from model import params
from tools import runs
from tools.runs import RunError

ROOT = runs.ROOT
SAMPLE_RATE = typ.SAMPLE_RATE
BAND = typ.BAND
WIDTH = 115

PINS = {
    "vinp": ("in", "positive analog input"),
    "vinn": ("in", "negative analog input"),
    "vcm": ("in", "output common mode of both OTAs, to their common-mode feedback only"),
    "vrefp": ("in", "upper reference, the DAC's +1 level"),
    "vrefn": ("in", "lower reference, the DAC's -1 level"),
    "vcmi": ("in", "input common mode of the integrators"),
    "ibias": ("in", "bias current, sunk by the bias block"),
    "clk": ("in", "sampling clock"),
    "rst_n": ("in", "reset of the test-mode logic, active low (holds the integrators in reset)"),
    "tm_en": ("in", "test-mode enable"),
    "tm_sel1": ("in", "test fraction select, upper bit"),
    "tm_sel0": ("in", "test fraction select, lower bit"),
    "dp": ("out", "quantizer decision y = +1, latched"),
    "dn": ("out", "quantizer decision y = -1, latched"),
    "done": ("out", "test finished"),
    "pass": ("out", "test passed"),
    "fail": ("out", "test failed"),
    "vdd": ("supply", "supply"),
    "vss": ("supply", "ground"),
}

LOGIC_PORTS = {
    "clk": "sampling clock",
    "rst_n": "asynchronous reset, low holds int_rst and clears every state",
    "tm_en": "test enable, asynchronous to clk",
    "tm_sel": "test fraction, asynchronous to clk",
    "dp": "latched decision y = +1",
    "dn": "latched decision y = -1",
    "tp": "test taps of the four Cs1 units",
    "int_rst": "integrator reset",
    "done": "test finished",
    "pass": "test passed",
    "fail": "test failed",
}

SHORT = {
    "tm_mean": "test-mode mean error, worst fraction",
    "typ_sndr": "SNDR of the typical record",
    "power": "power from VDD and the references",
    "ota1_gain": "OTA1 least gain over 0.6 Vpp at 1.08 V",
    "int1_settle": "first integrator 0.1% settling",
    "quant_offset_upper": "upper threshold offset",
    "quant_offset_lower": "lower threshold offset",
    "sndr_model": "peak SNDR in 1 MHz",
    "model_match": "model against transistors, test-mode mean",
    "ota1_pm": "OTA1 differential phase margin",
    "ota1_cmfb_pm": "OTA1 common-mode phase margin",
    "ota2_pm": "OTA2 differential phase margin",
    "ota2_cmfb_pm": "OTA2 common-mode phase margin",
    "ota1_boost_pm": "OTA1 gain-boost phase margin, worse side",
    "ota2_boost_pm": "OTA2 gain-boost phase margin, worse side",
    "logic_bench": "logic bench failures",
    "logic_reset": "unknown outputs after reset",
    "flow_routed": "routing violations",
    "flow_setup": "setup slack",
    "flow_hold": "hold slack",
    "sndr_model_stretch": "peak SNDR in 1 MHz, stretch",
    "int1_settle_stretch": "first integrator settling, stretch",
    "res_ring_f0": "resonator zero frequency",
    "res_ring_decay": "resonator decay per cycle",
    "bsw_bottom_min": "lowest bootstrap bottom plate",
    "in_track_sndr": "sampled input SNDR over Nyquist",
    "ota1_offset": "OTA1 input offset",
    "int1_track_sndr": "drawn int1 tracking SNDR, 9 MHz",
}

CONFIGURATIONS = {"runreso": "Modulator", "core": "Drawn core alone"}
MODEL_ROWS = ("sndr_model", "sndr_model_stretch", "model_match")
OPEN = ", open in `signoff/pending`"
# misses found outside the check's four corners (the design failures, "The documents said that the rest of the
# range holds"); the check cannot print them, so the status carries them
OUTSIDE = {
    "ota1_gain": "105 C with typical and fast transistors",
    "int1_settle": "105 C and 1.08 V with typical transistors",
}
NETLIST_OF_BENCH = {"logic": "RTL", "flow": "routed"}

MODEL_FIGURES = [
    ("sndr_peak_db", "peak SNDR, worst of the three dead zones", "dB"),
    ("sndr_narrow_db", "peak SNDR, dead zone narrowed by three sigma", "dB"),
    ("sndr_nominal_db", "peak SNDR, thresholds as measured", "dB"),
    ("sndr_wide_db", "peak SNDR, dead zone widened by three sigma", "dB"),
    ("peak_amplitude_dbfs", "input amplitude at the peak", "dBFS"),
    ("v1_peak_v", "v1 peak at the SNDR peak", "V"),
    ("v2_peak_v", "v2 peak at the SNDR peak", "V"),
    ("overload_dbfs", "overload amplitude", "dBFS"),
    ("dead_zone_shift_v", "dead-zone shift for three sigma, at u", "V"),
    ("ideal_peak_db", "ideal loop, peak SNDR", "dB"),
    ("ideal_narrow_db", "ideal loop, dead zone narrowed", "dB"),
    ("ideal_wide_db", "ideal loop, dead zone widened", "dB"),
    ("g_closed_form", "g, closed form", ""),
    ("g_drawn", "g, drawn", ""),
    ("g_measured", "g, measured by the resonator ring", ""),
    ("f0_khz", "NTF zero from the measured g", "kHz"),
    ("rounding_loss_ideal_db", "SNR lost by rounding g, ideal loop", "dB"),
    ("rounding_loss_model_db", "SNR lost by rounding g, model", "dB"),
    ("rounding_loss_ntf_db", "SNR lost by rounding g, linear loop", "dB"),
    ("noise_in_band_uv_estimate", "in-band input noise, estimate", "uV"),
    ("noise_snr_estimate_db", "noise-limited SNR at the peak amplitude, estimate", "dB"),
]

MODEL_PARAMETERS = [
    ("full_scale_v", "full scale", "V", 1),
    ("b1", "b1, input", "", 1),
    ("b1_dac", "b1, DAC", "", 1),
    ("b2", "b2", "", 1),
    ("g", "g", "", 1),
    ("c1", "c1", "", 1),
    ("c2", "c2", "", 1),
    ("ota1_gain_db", "OTA1 gain", "dB", 1),
    ("ota2_gain_db", "OTA2 gain", "dB", 1),
    ("int1_tau_ns", "int1 settling time constant", "ns", 1),
    ("int1_slew_v_per_ns", "int1 slew rate", "V/ns", 1),
    ("int1_delay_ns", "int1 delay", "ns", 1),
    ("int2_tau_ns", "int2 settling time constant", "ns", 1),
    ("v1_clip_v", "v1 clipping level", "V", 1),
    ("v2_clip_v", "v2 clipping level", "V", 1),
    ("threshold_upper_v", "upper threshold at u", "V", 1),
    ("threshold_lower_v", "lower threshold at u", "V", 1),
    ("summer_gain", "summer gain to the comparators", "", 1),
    ("ota1_noise_v", "OTA1 input noise in band, .noise estimate", "uV", 1e6),
]

TM_FIGURES = [
    ("sum_zero", "sum, x = 0"),
    ("sum_plus", "sum, x = +FS/2"),
    ("sum_minus", "sum, x = -FS/2"),
    ("err_pct", "worst mean error (%FS)"),
    ("logic_passes", "tests passed by the logic"),
    ("model_sum_zero", "model's sum, x = 0"),
    ("model_sum_plus", "model's sum, x = +FS/2"),
    ("model_sum_minus", "model's sum, x = -FS/2"),
    ("match_pct", "model against transistors (%FS)"),
]

TYP_FIGURES = [("sndr_db", "SNDR", "dB"), ("ideal_sndr_db", "ideal loop on the same input", "dB"),
               ("power_mw", "power", "mW"), ("v1_peak_v", "v1 peak", "V"), ("v2_peak_v", "v2 peak", "V")]

PLOTS = {
    "spectrum": "doc/spectrum.png",
    "transfer": "doc/transfer.png",
    "ota1_loop": "doc/ota1_loop.png",
}


class Paths:
    def __init__(self, root=ROOT, build=None, typ_folder=None):
        self.root = Path(root)
        self.build = Path(build) if build else self.root / "build"
        self.commit = self.build / "check" / "commit"
        self.typ = Path(typ_folder) if typ_folder else self.build / "signoff" / "runreso.sim.typ"
        self.typ_commit = self.typ.parent.parent / "typ" / "commit"
        self.sndr = self.build / "sndr" / "sndr.csv"

    def configs(self):
        return sorted(path for path in (self.root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))

    def check(self, config):
        return self.build / "signoff" / config.name


def number(value, digits=4):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:.{digits}g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def labelled(label, unit):
    return f"{label} ({unit})" if unit else label


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return "\n".join(out)


def wrap(text):
    """Prose paragraphs filled to WIDTH; tables, headings, pictures and indented blocks as written."""
    out = []
    for block in re.split(r"\n{2,}", text.strip()):
        lines = block.splitlines()
        if any(line.startswith(("|", "    ", "#", "![")) for line in lines):
            out.append(block)
        else:
            # code spans keep their spaces
            joined = " ".join(line.strip() for line in lines)
            joined = re.sub(r"`[^`]*`", lambda span: span[0].replace(" ", "\0"), joined)
            out.append(textwrap.fill(joined, WIDTH, break_on_hyphens=False).replace("\0", " "))
    return "\n\n".join(out)


def limit_text(row):
    prefix = f"{row.statistic} " if row.statistic != "worst" else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{prefix}{number(row.minimum)} to {number(row.maximum)}"
    if row.minimum is not None:
        return f"{prefix}at least {number(row.minimum)}"
    if row.maximum is not None:
        return f"{prefix}at most {number(row.maximum)}"
    return "none"


def netlist_kind(run, row):
    if row.bench in NETLIST_OF_BENCH:
        return NETLIST_OF_BENCH[row.bench]
    cells = runs.extracted_cells(run, row.bench)
    if row.name in MODEL_ROWS:
        return f"model, with extracted {', '.join(cells)}" if cells else "model"
    return f"extracted {', '.join(cells)}" if cells else "schematic"


def load_check(paths):
    """Every configuration's whole run, which must be newer than the commit file that make check wrote."""
    if not paths.commit.is_file():
        raise RunError(f"{paths.commit} is missing, so there is no whole check to read (make check writes it)")
    commit = runs.read_commit(paths.commit)
    started = paths.commit.stat().st_mtime
    checks = []
    for path in paths.configs():
        config = runs.config(path, paths.root)
        folder = paths.check(config)
        report = folder / "report.json"
        if report.is_file() and report.stat().st_mtime < started:
            raise RunError(f"{report} is older than {paths.commit}, so it is not from the last make check")
        checks.append(runs.check_run(config, folder, f"the check of {commit}"))
    if not checks:
        raise RunError(f"{paths.root / 'signoff'}: no configuration")
    return commit, checks


def load_typ(paths, config):
    """The make typ run, or None when its folder is absent."""
    if not (paths.typ / "spec" / "values.csv").is_file():
        return None
    label = f"make typ on {runs.read_commit(paths.typ_commit)}" if paths.typ_commit.is_file() \
        else f"make typ in {paths.typ.name} (commit not recorded)"
    return runs.sim_run(config, paths.typ, label)


def checked_typ(run):
    """Whether the check itself ran the typ record, so that no make typ run is needed."""
    return bool(runs.point_folders(run, "typ", run.config.typical))


def corner_cells(row, run, corners):
    expected = runs.expected_corners(run.config, row)
    cells = []
    for corner in corners:
        if corner not in expected:
            cells.append("not run")
            continue
        value = runs.worst(row, run.values[row.name][corner])
        cells.append(number(value) + (" (missed)" if row.margin(value) < 0 else ""))
    return cells


def status_text(row, run, extra):
    if run.status[row.name] == "not measured":
        other = extra.get(row.name)
        if other:
            word = "met" if all(row.margin(value) >= 0 for found in other.values[row.name].values()
                                for value in found) else "missed"
            return f"{word} by {other.label}, outside the check"
        return f"not measured: {run.faults[row.name]}" + (OPEN if row.name in run.pending else "")
    status = run.status[row.name]
    if status == "missed":
        found = run.values[row.name]
        missed = [corner for corner in run.config.corners
                  if corner in found and row.margin(runs.worst(row, found[corner])) < 0]
        status = f"missed at {', '.join(missed)}"
        if row.name in OUTSIDE:
            status += f", and at {OUTSIDE[row.name]}"
    elif status == "met" and row.name in OUTSIDE:
        status = f"met at the check's corners, missed at {OUTSIDE[row.name]}"
    if row.samples:
        status += f", {row.samples} samples"
    if row.name in run.pending and status != "met":
        status += OPEN
    return status + (", stretch" if row.stretch else "")


def electrical(run, extra):
    corners = run.config.corners
    lines = []
    for row in run.config.rows:
        source = run
        if run.status[row.name] == "not measured" and row.name in extra:
            source = extra[row.name]
        if row.name in source.values:
            cells = corner_cells(row, source, corners) + [netlist_kind(source, row)]
        else:
            cells = ["not measured"] * len(corners) + ["not run"]
        label = f"{row.name}, {SHORT.get(row.name, row.about.split(';')[0])}"
        lines.append([label, limit_text(row), row.unit or "none"] + cells + [status_text(row, run, extra)])
    return table(["row", "limit", "unit", *corners, "netlist", "status"], lines)


def model_section(run, paths):
    corners = run.config.corners
    found, parameters = {}, {}
    for corner in corners:
        folder = runs.run_folder(run, "model", corner)
        found[corner] = runs.figures(folder)
        try:
            parameters[corner] = params.read(folder / "params.json")
        except params.ParameterError as error:
            raise RunError(str(error)) from None
        missing = [name for name, _, _ in MODEL_FIGURES if name not in found[corner]]
        if missing:
            raise RunError(f"{folder}: the model bench printed no {', '.join(missing)}")
    figures = table(["figure", *corners], [[labelled(label, unit)] + [number(found[corner][name]) for corner in corners]
                                           for name, label, unit in MODEL_FIGURES])
    parameter_table = table(["parameter", *corners], [
        [labelled(label, unit)] + [number(getattr(parameters[corner], name) * scale) for corner in corners]
        for name, label, unit, scale in MODEL_PARAMETERS])
    return figures, parameter_table


def read_sweep(path):
    """{(corner, case): [(amplitude_dbfs, sndr_db), ...]} from make sndr's table, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing, run make sndr")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        wanted = {"corner", "case", "amplitude_dbfs", "sndr_db"}
        if not reader.fieldnames or not wanted <= set(reader.fieldnames):
            raise RunError(f"{path}: needs the columns {', '.join(sorted(wanted))}, has {reader.fieldnames}")
        sweep = {}
        for line_number, line in enumerate(reader, start=2):
            try:
                point = float(line["amplitude_dbfs"]), float(line["sndr_db"])
            except (TypeError, ValueError):
                raise RunError(f"{path}:{line_number}: amplitude or SNDR is not a number") from None
            if not all(map(math.isfinite, point)):
                raise RunError(f"{path}:{line_number}: amplitude or SNDR is not finite")
            sweep.setdefault((line["corner"], line["case"]), []).append(point)
    if not sweep:
        raise RunError(f"{path}: no points")
    return sweep


def sweep_table(sweep, corners):
    missing = [corner for corner in corners if not any(key[0] == corner for key in sweep)]
    if missing:
        raise RunError(f"the SNDR sweep has no points at {', '.join(missing)}")
    lines = []
    for (corner, case), points in sweep.items():
        amplitude, sndr = max(points, key=lambda point: point[1])
        swept = f"{number(min(point[0] for point in points))} to {number(max(point[0] for point in points))}"
        lines.append([corner, case, number(sndr), number(amplitude), swept])
    return table(["corner", "dead zone", "peak SNDR (dB)", "at (dBFS)", "swept (dBFS)"], lines)


def tm_sums(run):
    corners = run.config.corners
    found = {}
    for corner in corners:
        folder = runs.run_folder(run, "tm", corner)
        found[corner] = runs.figures(folder)
        missing = [name for name, _ in TM_FIGURES if name not in found[corner]]
        if missing:
            raise RunError(f"{folder}: the tm bench printed no {', '.join(missing)}")
    return table(["figure", *corners], [[label] + [number(found[corner][name]) for corner in corners]
                                        for name, label in TM_FIGURES])


def typ_figures(typ_run):
    corner = typ_run.config.typical
    folder = runs.run_folder(typ_run, "typ", corner)
    found = runs.figures(folder)
    missing = [name for name, _, _ in TYP_FIGURES if name not in found]
    if missing:
        raise RunError(f"{folder}: the typ bench printed no {', '.join(missing)}")
    return table(["figure", corner],
                 [[labelled(label, unit), number(found[name])] for name, label, unit in TYP_FIGURES])


def ports(path):
    text = Path(path).read_text()
    found = re.search(r"(?im)^\.subckt\s+dsm\s+(.*)$", text)
    if not found:
        raise RunError(f"{path}: no .subckt dsm")
    names = found[1].split()
    if sorted(names) != sorted(PINS):
        raise RunError(f"{path}: the ports {', '.join(names)} differ from the pin table's")
    return names


def references(path):
    text = Path(path).read_text()
    values = {}
    for name, value in re.findall(r"(\w+)=([-\w.+]+)", " ".join(re.findall(r"(?im)^\.param\s+(.*)$", text))):
        values[name] = value
    wanted = ("vcm_ref", "vrefp_ref", "vrefn_ref", "vcmi_ref", "ibias_ref", "fclk")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise RunError(f"{path}: no .param {', '.join(missing)}")
    return {name: spice_number(values[name]) for name in wanted}


def spice_number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not found:
        raise RunError(f"{text} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(found[1]) * scale[found[2]]


def logic_ports(path):
    text = Path(path).read_text()
    found = re.findall(r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)\s*,?\s*$", text, re.MULTILINE)
    if sorted(name for _, _, name in found) != sorted(LOGIC_PORTS):
        raise RunError(f"{path}: the ports {', '.join(name for _, _, name in found)} differ from the logic's table")
    return table(["port", "direction", "function"],
                 [[name + width, direction.removesuffix("put"), LOGIC_PORTS[name]] for direction, width, name in found])


def logic_constants(path):
    text = Path(path).read_text()
    found = dict(re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text))
    taps = dict(re.findall(r"localparam\s+logic\s*\[3:0\]\s*(\w+)\s*=\s*4'b([01]{4})\s*;", text))
    wanted = ("RESET_CYCLES", "WAIT_CYCLES", "SUM_CYCLES", "WINDOW")
    if any(name not in found for name in wanted) or set(taps) != {"TAPS_ZERO", "TAPS_PLUS", "TAPS_MINUS"}:
        raise RunError(f"{path}: the test-mode constants are not all there")
    if int(found["WAIT_CYCLES"]) != tm.WAIT_CYCLES or int(found["SUM_CYCLES"]) != tm.SUM_CYCLES:
        raise RunError(f"{path}: the wait or sum length differs from meas/tm.py")
    return {name: int(value) for name, value in found.items()} | taps


def plot_source(path):
    """The run that made a committed plot, as tools/plots.py records it in the PNG."""
    from PIL import Image

    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing, run make datasheet after a whole check")
    with Image.open(path) as image:
        source = image.text.get("Source")
    if not source:
        raise RunError(f"{path}: records no run")
    return source


def plot(paths, key, title):
    path = paths.root / PLOTS[key]
    return f"![{title}]({path.name})", plot_source(path)


def picture(paths, name, made_by):
    if not (paths.root / "doc" / name).is_file():
        raise RunError(f"{paths.root / 'doc' / name}: missing, run {made_by}")


def design(paths):
    nominal = params.nominal()
    closed = loop.optimal_g(BAND, SAMPLE_RATE, nominal.b2)
    f0 = loop.zero_frequency(nominal.g_drawn, nominal.b2, SAMPLE_RATE)
    threshold = nominal.threshold_upper_v / nominal.full_scale_v
    coefficients = table(["coefficient", "value", "realisation"], [
        ["b1", number(nominal.b1), f"Cs1 = {number(nominal.cs1_f * 1e12)} pF in four units a side, "
                                   f"Ci1 = {number(nominal.ci1_f * 1e12)} pF"],
        ["b2", number(nominal.b2), f"Cs2 = Ci2 = {number(nominal.cs2_f * 1e12)} pF"],
        ["g", f"{number(closed)} (closed form), {number(nominal.g_drawn)} (drawn)",
         f"Cg = {number(nominal.cg_f * 1e15, 2)} fF against Ci1"],
        ["c1, c2", f"{number(nominal.c1)}, {number(nominal.c2)}",
         f"summer C0 : C1 : C2 = {number(nominal.c0_f * 1e15)} : {number(nominal.c1_f * 1e15)} : "
         f"{number(nominal.c2_f * 1e15)} fF"],
        ["t", number(threshold), "comparator thresholds at +-t Vref, referred to u"],
    ])
    image, source = plot(paths, "transfer", "NTF and STF")
    return f"""## Design

runreso is a fully differential, second-order switched-capacitor delta-sigma modulator with a tri-level quantizer,
in IHP SG13G2 with sg13_lv devices. It is the receive ADC of a wireline transceiver, sampling at
{number(SAMPLE_RATE / 1e6)} MHz for a {number(BAND / 1e6)} MHz band, an oversampling ratio of
{number(SAMPLE_RATE / (2 * BAND))}.

A small feedback g from the second integrator to the first makes the two integrators a resonator, which moves
the zeros of the noise transfer function (NTF) from DC to fB/sqrt(3). The input also feeds forward through a
passive capacitive summer at the quantizer input, so the integrators carry only shaped quantization error. The
loop is

    v1[n+1] = v1[n] + b1 (x[n] - y[n] Vref) - g v2[n]
    v2[n+1] = v2[n] + b2 v1[n+1]
    u[n]    = x[n] + c1 v1[n] + c2 v2[n]
    y[n]    = sign(u[n]) where |u[n]| > t Vref, else 0

where full scale (FS) is Vref = VREFP - VREFN. The signal transfer function (STF) is 1 and the NTF is
`1 - (2 - g b2) z^-1 + z^-2`, whose zeros lie at {number(f0 / 1e3)} kHz for the drawn g.

{coefficients}

The circuit contains two folded-cascode OTAs with gain-boosted cascodes and switched-capacitor common-mode
feedback, the two integrators, the summer, a quantizer of two preamp and StrongARM comparators, a non-overlapping
clock generator and a bias block. The first integrator has bootstrapped input switches, the tri-level DAC and
the test taps. The test-mode logic is SystemVerilog, co-simulated with the transistors through d_cosim.

{image}

The NTF and STF are computed from the loop equations with the coefficients measured at tt. Finite OTA gain is
left out. The coefficients are from {source}.
"""


def pins(paths):
    names = ports(paths.root / "cir" / "dsm.spice")
    return "## Pins\n\nThe top level is the subcircuit dsm in `cir/dsm.spice`, with these ports in order.\n\n" + table(
        ["pin", "direction", "function"], [[name, *PINS[name]] for name in names]) + "\n"


def conditions(paths, config):
    refs = references(paths.root / "bench" / "refs.spice")
    entries = runs.load_toml(config.path, paths.root)["corner"]
    supplies = [float(corner["vdd"]) for corner in entries]
    temperatures = [float(corner["temp"]) for corner in entries]
    typical = [corner for corner in entries if corner["name"] == config.typical][0]
    lines = [
        ["VDD", f"{number(min(supplies))} to {number(max(supplies))}, {number(typical['vdd'])} typical", "V"],
        ["temperature", f"{number(min(temperatures))} to {number(max(temperatures))}, "
                        f"{number(typical['temp'])} typical", "C"],
        ["clock", number(refs["fclk"] / 1e6), "MHz"],
        ["VREFP", number(refs["vrefp_ref"]), "V"],
        ["VREFN", number(refs["vrefn_ref"]), "V"],
        ["full scale, VREFP - VREFN", number(refs["vrefp_ref"] - refs["vrefn_ref"]), "V differential"],
        ["VCM", number(refs["vcm_ref"]), "V"],
        ["VCMI", number(refs["vcmi_ref"]), "V"],
        ["bias current into ibias", number(refs["ibias_ref"] * 1e6), "uA"],
    ]
    corners = table(["corner", "MOS", "VDD (V)", "temperature (C)", "passives"],
                    [[corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]),
                      corner.get("res", "typical")] for corner in entries])
    return f"""## Operating conditions

{table(["condition", "value", "unit"], lines)}

The testbenches feed the supply, references, bias current and clock through source impedances with real edges
(`bench/refs.spice`). The rows are judged at these corners:

{corners}
"""


def electrical_section(paths, commit, checks, typ_run):
    verdicts = table(["configuration", "verdict", "checks"], [
        [f"`signoff/{run.config.path.name}`", run.verdict,
         ", ".join(f"{name} {status}" for name, status in run.checks.items())] for run in checks])
    extra = {name: typ_run for name in typ_run.values} if typ_run is not None else {}
    parts = [f"""## Electrical characteristics

The figures are from the check of {commit} (`make check`, which runs `signoff run` on every configuration) unless
the status names another run. signoff gave these verdicts:

{verdicts}

The netlist column says what each row simulated. The cells named there were simulated from their extracted
netlists (capacitance only) and every other block from its schematic. A figure outside its limit is marked
missed, and a row that the check could not measure gives signoff's reason.
"""]
    for run in checks:
        title = CONFIGURATIONS.get(run.config.name, run.config.name)
        parts.append(f"### {title} (`signoff/{run.config.path.name}`)\n")
        parts.append(electrical(run, extra if run is checks[0] else {}) + "\n")
    image, source = plot(paths, "ota1_loop", "OTA1 loop gain")
    parts.append(f"""### OTA1 loop gain

{image}

OTA1's differential loop gain at the first integrator's feedback factor and load, broken by a Tian probe at its
outputs (ota1_loop bench at tt), from {source}.
""")
    return "\n".join(parts)


def performance(paths, main, typ_run, commit):
    figures, parameter_table = model_section(main, paths)
    sweep = sweep_table(read_sweep(paths.sndr), main.config.corners)
    if paths.sndr.stat().st_mtime < paths.commit.stat().st_mtime:
        raise RunError(f"{paths.sndr} is older than the last make check, run make sndr again")
    picture(paths, "sndr.png", "make sndr")
    image, source = plot(paths, "spectrum", "Spectrum of the typical record")
    if typ_run is not None:
        record = f"{typ_figures(typ_run)}\n\nThese figures are from {typ_run.label}."
    else:
        record = "The check does not run this record, and no `make typ` run folder was found."
    return f"""## Performance

### Typical record

The typ bench runs the whole modulator on transistors at tt in normal mode: {typ.WARM_UP} warm-up cycles, then
{typ.SAMPLES} samples of a -3 dBFS tone in bin {typ.TONE_BIN} with a Hann window. The ideal loop's SNDR on the same
sampled input is given beside the circuit's.

{record}

{image}

The spectrum of y from the transistors, and from the model at tt on the same sampled input. The plot is from
{source}.

### Behavioural model

The model steps the loop equations with finite OTA gain, settling, the measured capacitor ratios and thresholds,
clipping of v1 and v2, and kT/C noise. Its parameters come from block runs at each corner in the model bench of
the check of {commit}. The peak SNDR is the worst of three dead-zone cases: the thresholds as measured, and the
dead zone narrowed and widened by three sigma of its width from the quantizer offset rows. The noise figures are
estimates from .noise and kT/C, because ngspice has no periodic noise analysis and its devices are silent in
transient.

{figures}

The parameters that the model took at each corner:

{parameter_table}

### SNDR against amplitude

![SNDR against amplitude](sndr.png)

`make sndr` sweeps the model's input amplitude at every corner with each corner's parameters from the check of
{commit}, in the three dead-zone cases, beside the ideal loop (`build/sndr/sndr.csv`). The peak of each sweep:

{sweep}
"""


def tm_section(paths, main):
    constants = logic_constants(paths.root / "rtl" / "tm_ctrl.sv")
    count = constants["SUM_CYCLES"]
    codes = table(["tm_sel", "fraction", "tp[3:0]", "expected sum"], [
        ["00", "0", constants["TAPS_ZERO"], "0"],
        ["01", "+1/2", constants["TAPS_PLUS"], f"+{count // 2}"],
        ["10", "-1/2", constants["TAPS_MINUS"], f"-{count // 2}"],
        ["11", "invalid, fails at once", constants["TAPS_ZERO"], "none"],
    ])
    return f"""## Test mode

With tm_en high the input switches stay open and the summer's input path is held at zero. Unit k of Cs1 on the
positive side samples VREFP while tp[k] is high and VREFN while it is low, and the negative side takes the
complement, so the modulator converts x = 0, +FS/2 or -FS/2. The logic takes tm_sel at the synchronised rise of
tm_en, holds both integrators in reset for {constants['RESET_CYCLES']} cycles, waits {constants['WAIT_CYCLES']}
and sums y = dp - dn over {count} cycles. The test passes when the sum lies within {constants['WINDOW']} counts
of {count} times the fraction.

{codes}

tm_sel may change only while tm_en is low. done, pass and fail are cleared while tm_en is low. dp and dn high
together end a test with fail. The logic (`rtl/tm_ctrl.sv`) sits inside the top level with these ports:

{logic_ports(paths.root / "rtl" / "tm_ctrl.sv")}

The tm bench runs each fraction on the whole modulator, and the model on the parameters of the same corner's
block runs. Its sums in {main.label}:

{tm_sums(main)}
"""


def layout_section(paths):
    picture(paths, "core.png", "make picture")
    return """## Layout

![OTA1 (left) and int1 (right)](core.png)

OTA1 with its common-mode feedback, and the first integrator's switches and cmim capacitors, are drawn by
`layout/core.py`. `signoff/core.toml` checks them by DRC and LVS and extracts them, and every bench of the main
configuration simulates both from their extracted netlists.
"""


def write(paths, out):
    commit, checks = load_check(paths)
    main = next((run for run in checks if run.config.name == "runreso"), None)
    if main is None:
        raise RunError("no check of signoff/runreso.toml")
    checks = [main] + [run for run in checks if run is not main]
    typ_run = None if checked_typ(main) else load_typ(paths, main.config)
    inputs = [f"the check of {commit}"] + ([typ_run.label] if typ_run else []) + ["`make sndr`"]
    text = "\n\n".join([
        "# runreso",
        f"This datasheet is generated by `make datasheet` (`tools/datasheet.py` and `tools/plots.py`) from "
        f"{', '.join(inputs[:-1])} and {inputs[-1]}. Edit the generator, not this file.",
        design(paths),
        pins(paths),
        conditions(paths, main.config),
        electrical_section(paths, commit, checks, typ_run),
        performance(paths, main, typ_run or (main if checked_typ(main) else None), commit),
        tm_section(paths, main),
        layout_section(paths),
    ])
    Path(out).write_text(wrap(text) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", help="the build folder of the check (default build)")
    parser.add_argument("--typ", help="the make typ run folder (default build/signoff/runreso.sim.typ)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args()
    try:
        write(Paths(ROOT, args.build, args.typ), args.out)
    except RunError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
