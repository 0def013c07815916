import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import record, thresholds

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
PERIOD = 1 / 48e6


def synthetic(upper_x, lower_x, cycles=40, vref=0.5):
    """A ramp record whose quantizer trips at the given inputs, one lat pulse per cycle."""
    time = np.arange(0, cycles * PERIOD, PERIOD / 200)
    phase = (time % PERIOD) / PERIOD
    lat = np.where((phase > 0.5) & (phase < 0.95), VDD, 0.0)
    cycle = np.floor(time / PERIOD)
    half = cycles // 2
    # lower ramp, then upper ramp, each 0.2 V wide and centred on the nominal threshold
    x = np.where(cycle < half, -0.475 + 0.2 * cycle / half, 0.275 + 0.2 * (cycle - half) / half)
    yp = np.where((lat > 0) & (x > upper_x), VDD, 0.0)
    yn = np.where((lat > 0) & (x < lower_x), VDD, 0.0)
    q = thresholds.A0 * x
    supply = np.full_like(time, VDD)
    return {"time": time, "x": x, "lat": lat, "yp": yp, "yn": yn, "q": q, "vref": np.full_like(time, vref), "supply": supply}


def write(folder, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(folder / "thresholds.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "meas.thresholds"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_known_trip_points(tmp_path):
    write(tmp_path, synthetic(upper_x=0.40, lower_x=-0.36))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    step = 0.01 * thresholds.A0
    assert values["upper_th_mv"] == pytest.approx(1e3 * thresholds.A0 * 0.40, abs=1e3 * step / 2)
    assert values["lower_th_mv"] == pytest.approx(-1e3 * thresholds.A0 * 0.36, abs=1e3 * step / 2)
    # offsets from +-0.75 a0 vref: +0.025 V and +0.015 V of input
    assert values["upper_mv"] == pytest.approx(1e3 * thresholds.A0 * 0.025, abs=1e3 * step / 2)
    assert values["lower_mv"] == pytest.approx(1e3 * thresholds.A0 * 0.015, abs=1e3 * step / 2)


def test_offsets_keep_their_sign():
    for upper_x, lower_x in ((0.35, -0.40), (0.40, -0.35)):
        columns = synthetic(upper_x, lower_x)
        rows = thresholds.decisions(columns["time"], columns["x"], columns["lat"], columns["yp"], columns["yn"], columns["supply"], VDD)
        upper, lower, upper_offset, lower_offset = thresholds.thresholds(rows, 0.5)
        assert np.sign(upper_offset) == np.sign(upper_x - 0.375)
        assert np.sign(lower_offset) == np.sign(lower_x + 0.375)
        assert upper > 0 > lower


def test_trip_point_ignores_order():
    x = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
    high = x > 0.35
    assert thresholds.trip_point(x, high) == pytest.approx(0.35)
    assert thresholds.trip_point(x[::-1], high[::-1]) == pytest.approx(0.35)


def test_a_single_stray_decision_is_outvoted():
    x = np.linspace(0.1, 0.6, 11)
    high = x > 0.32
    high[1] = True
    assert thresholds.trip_point(x, high) == pytest.approx(0.325)


def test_ramp_that_misses_the_threshold_fails(tmp_path):
    write(tmp_path, synthetic(upper_x=0.5, lower_x=-0.26))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "upper_mv" not in done.stdout


def test_both_outputs_high_fails():
    columns = synthetic(upper_x=0.40, lower_x=-0.36)
    columns["yn"] = columns["lat"].copy()
    with pytest.raises(record.RecordError):
        thresholds.decisions(columns["time"], columns["x"], columns["lat"], columns["yp"], columns["yn"], columns["supply"], VDD)


def test_pulses_before_the_supply_settles_are_skipped(tmp_path):
    columns = synthetic(upper_x=0.40, lower_x=-0.36)
    # a wrong decision in the first cycle, while the supply is still low
    first = columns["time"] < PERIOD
    columns["supply"][first] = 0.5 * VDD
    columns["yp"][first & (columns["lat"] > 0)] = VDD
    write(tmp_path, columns)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    columns["supply"][first] = VDD
    write(tmp_path, columns)
    assert run(tmp_path).returncode != 0


def test_missing_record_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_garbled_record_fails(tmp_path):
    write(tmp_path, synthetic(upper_x=0.40, lower_x=-0.36))
    text = (tmp_path / "thresholds.txt").read_text().splitlines()
    text[100] = text[100][: len(text[100]) // 2]
    (tmp_path / "thresholds.txt").write_text("\n".join(text) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
