import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from meas import probe

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = re.compile(r"^\* (\w+), extracted by", re.MULTILINE)
HEADER = ["row", "where", "value", "unit", "netlist"]


class RunError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    samples: int = 0
    statistic: str = "worst"

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        """Distance inside the limit, negative outside."""
        bounds = [value - self.minimum] if self.minimum is not None else []
        bounds += [self.maximum - value] if self.maximum is not None else []
        return min(bounds, default=0.0)


@dataclass
class Config:
    name: str
    path: Path
    corners: list
    typical: str
    rows: list
    benches: dict
    supplies: dict


@dataclass
class Commit:
    commit: str
    clean: bool

    def __str__(self):
        return f"commit {self.commit}" + ("" if self.clean else " with uncommitted changes")


@dataclass
class Run:
    """One signoff run folder: its rows' figures by corner, status and faults."""

    label: str
    folder: Path
    config: Config
    values: dict
    status: dict
    faults: dict
    verdict: str = ""
    checks: dict = field(default_factory=dict)
    pending: set = field(default_factory=set)


def load_toml(path, root=ROOT):
    """A configuration with its included files first, as signoff reads it."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    includes = data.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        merge(merged, load_toml(root / include, root))
    return merge(merged, data)


def merge(into, other):
    for key, value in other.items():
        if key == "corner" and key in into:
            named = {entry["name"]: entry for entry in into[key]}
            for entry in value:
                if entry["name"] in named:
                    named[entry["name"]].update(entry)
                else:
                    into[key].append(entry)
        elif isinstance(value, list) and key in into:
            into[key] = into[key] + value
        else:
            into[key] = value
    return into


def config(path, root=ROOT):
    path = Path(path)
    data = load_toml(path, root)
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise RunError(f"{path}: no [[corner]]")
    typical = [corner["name"] for corner in data["corner"] if corner.get("process") == "tt"]
    if not typical:
        raise RunError(f"{path}: no typical corner")
    rows = []
    for entry in data.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise RunError(f"{path}: a [[spec]] row without a name or figure")
        rows.append(Row(
            name=entry["name"], figure=entry["figure"], unit=entry.get("unit", ""), about=entry.get("about", ""),
            minimum=entry.get("min"), maximum=entry.get("max"), stretch=entry.get("stretch", False),
            corners=list(entry.get("corners", [])), samples=entry.get("samples", 0),
            statistic=entry.get("statistic", "worst")))
    benches = {entry["name"]: entry for entry in data.get("bench", [])}
    supplies = {corner["name"]: float(corner["vdd"]) for corner in data["corner"]}
    return Config(data.get("name", path.stem), path, corners, typical[0], rows, benches, supplies)


def expected_corners(config, row):
    if row.corners:
        return list(row.corners)
    if row.samples:
        return [config.typical]
    return list(config.corners)


def corner_of(where, corners):
    """The corner named first in a values.csv 'where' (tt, 'tt vdd=1.08', 'tt, sigma of 30 samples')."""
    name = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
    if name not in corners:
        raise RunError(f"'{where}' names no corner of {', '.join(corners)}")
    return name


def read_values(path, config):
    """{row: {corner: [value, ...]}} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing, so the check did not reach its specification table")
    known = {row.name: row for row in config.rows}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise RunError(f"{path}: the first line is not {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise RunError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        name, where, text, unit, _ = fields
        if name not in known:
            raise RunError(f"{path}:{number}: row {name} is not in {config.path}")
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} is {text}")
        if unit != known[name].unit:
            raise RunError(f"{path}:{number}: {name} in {unit!r}, the configuration says {known[name].unit!r}")
        corner = corner_of(where, config.corners)
        if corner not in expected_corners(config, known[name]):
            raise RunError(f"{path}:{number}: {name} at {corner}, which the row does not run")
        values.setdefault(name, {}).setdefault(corner, []).append(value)
    for name, found in values.items():
        missing = [corner for corner in expected_corners(config, known[name]) if corner not in found]
        if missing:
            raise RunError(f"{path}: {name} has no value at {', '.join(missing)}")
    return values


def read_status(path, config):
    """{row: status} from signoff's table.md, whose lines follow the configuration's rows."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")][2:]
    if len(lines) != len(config.rows):
        raise RunError(f"{path}: {len(lines)} rows, the configuration has {len(config.rows)}")
    status = {}
    for line, row in zip(lines, config.rows):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        label = row.about or row.name
        if len(cells) != 8 or cells[0] != label:
            raise RunError(f"{path}: the line for {row.name} reads {line[:60]!r}")
        words = cells[7].replace(" (stretch)", "").replace(" on the schematic", "")
        if words not in ("met", "missed", "measured", "not measured"):
            raise RunError(f"{path}: {row.name} has the status {cells[7]!r}")
        status[row.name] = words
    return status


def read_report(path):
    """The verdict, {item: text} and the pending items of the specification check, and {check: status}."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing, so the check did not finish")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items = {item["name"]: item["text"] for item in spec["items"]}
        pending = {item["name"] for item in spec["items"] if item.get("pending")}
        notes = spec.get("notes", [])
        checks = {name: check["status"] for name, check in report["checks"].items()}
        checks |= {name: "not run" for name in report.get("not_run", [])}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{path}: no verdict or specification check ({error})") from None
    for note in notes:
        found = re.match(r"stretch row (\w+), not measured: (.*)", note)
        if found:
            items[found[1]] = found[2]
    return verdict, items, checks, pending


def read_commit(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing, so the run's commit is unknown")
    words = path.read_text().split()
    if len(words) != 2 or not re.fullmatch(r"[0-9a-f]{7,40}", words[0]) or words[1] not in ("clean", "modified"):
        raise RunError(f"{path}: expected a commit and 'clean' or 'modified', read {' '.join(words)!r}")
    return Commit(words[0], words[1] == "clean")


def check_run(config, folder, label):
    """A whole signoff run, every row either measured at all its corners or given a reason."""
    folder = Path(folder)
    verdict, faults, checks, pending = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv", config)
    status = read_status(folder / "spec" / "table.md", config)
    for row in config.rows:
        measured = status[row.name] != "not measured"
        if measured != (row.name in values):
            raise RunError(f"{folder}: {row.name} is '{status[row.name]}' in table.md "
                           f"but has {'no' if row.name not in values else 'some'} values")
        if not measured and not faults.get(row.name):
            raise RunError(f"{folder}: {row.name} is not measured and report.json gives no reason")
        if measured and row.maximum is None and row.minimum is None:
            continue
        if measured:
            inside = all(row.margin(value) >= 0 for found in values[row.name].values() for value in found)
            if inside != (status[row.name] == "met"):
                raise RunError(f"{folder}: {row.name} is '{status[row.name]}' in table.md against its own values")
    return Run(label, folder, config, values, status, faults, verdict, checks, pending)


def sim_run(config, folder, label):
    """A signoff sim folder: its values and statuses, with no report."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv", config)
    return Run(label, folder, config, values, {}, {}, "")


def worst(row, values):
    """The value furthest outside, or least inside, the row's limit."""
    if not values:
        raise RunError(f"{row.name}: no value to pick from")
    return min(values, key=row.margin)


def figures(folder):
    """Every 'name = number' a bench printed in one run folder (command.log, run.log and post.log)."""
    folder = Path(folder)
    logs = [folder / name for name in ("command.log", "run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise RunError(f"{folder}: no log, so the bench did not run there")
    found = {}
    for log in logs:
        for name, text in probe.FIGURE.findall(log.read_text(errors="replace")):
            try:
                value = float(text)
            except ValueError:
                raise RunError(f"{log}: {name} printed {text}, not a number") from None
            if name in found and found[name] != value:
                raise RunError(f"{folder}: {name} printed twice, {found[name]:g} and {value:g}")
            found[name] = value
    return found


def folder_corner(name, corners):
    """The corner of a run folder that signoff named from its point ('tt', 'tt_vdd_1.08', 'ss_cold')."""
    found = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    return max(found, key=len) if found else None


def point_folders(run, bench, corner):
    base = run.folder / "spec" / bench
    return sorted(path for path in base.iterdir() if path.is_dir()
                  and folder_corner(path.name, run.config.corners) == corner) if base.is_dir() else []


def run_folder(run, bench, corner):
    found = point_folders(run, bench, corner)
    if not found:
        raise RunError(f"{run.folder / 'spec' / bench}: bench {bench} did not run at {corner}")
    if len(found) > 1:
        raise RunError(f"{run.folder / 'spec' / bench}: {len(found)} run folders at {corner}, expected one")
    return found[0]


def extracted_cells(run, bench):
    """Cells that the bench's runs took from extracted netlists, as signoff marks them in cells.spice."""
    cells = set()
    for path in (run.folder / "spec" / bench).glob("*/cells.spice"):
        cells |= set(EXTRACTED.findall(path.read_text(errors="replace")))
    return sorted(cells)
