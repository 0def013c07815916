"""The drawn cells against LU.b as its text reads: every part of N+ active outside NWell lies within 20 um of a
substrate tie. The kit's deck, which signoff runs, flags only a piece of active that lies wholly beyond that
reach, so a wide NMOS with a tie at one end passes there. make check draws the cells before the tests run."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REACH_UM = 20.0

# run under the Python that has KLayout's module; prints one line for each piece out of reach
FAR = """
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()


def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))


activ, psd, nwell = region(1), region(14), region(31)
nplus = activ - psd - nwell
ties = (activ & psd) - nwell
reach = round(float(sys.argv[2]) / layout.dbu)
for piece in (nplus - ties.sized(reach, reach, 2)).each():
    box = piece.bbox().to_dtype(layout.dbu)
    print(f"{box.center().x:.3f} {box.center().y:.3f}")
print("done")
"""


@pytest.mark.parametrize("cell", ["ota1", "int1"])
def test_nmos_active_within_reach_of_a_substrate_tie(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    assert gds.exists(), f"{gds} is missing: make layout draws it"
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    result = subprocess.run([python, "-c", FAR, str(gds), str(REACH_UM)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines and lines[-1] == "done", result.stdout
    assert lines[:-1] == [], f"N+ active over {REACH_UM} um from a substrate tie, centres at {lines[:-1]}"
