import os
import re
import subprocess
from pathlib import Path

from meas import record

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error",
                     re.IGNORECASE | re.MULTILINE)


def expand(text):
    """Inline the deck's project includes and give its $ROOT paths, as the sign-off tool does for plain decks."""
    def inline(match):
        return expand((ROOT / match.group(1)).read_text())
    return INCLUDE.sub(inline, text).replace("$ROOT", str(ROOT))


def build(deck, parameters):
    """A runnable deck: title, the tool's corner header and cell netlist, parameters, then the bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise record.RecordError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    title, body = (ROOT / deck).read_text().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n" + expand(body)


def run_all(jobs):
    """Run each (folder, deck text) in its own ngspice process, one after another, so that a run of signoff
    holds one core (signoff's -j counts it as one), and fail on any failed run."""
    failures = []
    for folder, text in jobs:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        with open(folder / "run.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT).returncode
        output = (folder / "run.log").read_text(errors="replace")
        if code != 0 or FAILURE.search(output):
            failures.append(folder.name)
    if failures:
        raise record.RecordError(f"ngspice failed in {', '.join(failures)}")
