import math
import os
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: too few lines")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return columns


def column(columns, name):
    key = name.lower()
    if key not in columns:
        raise RecordError(f"record has no column {name}")
    return columns[key]


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def next_after(crossing_times, instants):
    """The first crossing after each instant."""
    index = np.searchsorted(crossing_times, instants)
    if np.any(index >= len(crossing_times)):
        raise RecordError("record ends before a crossing that follows an instant")
    return np.asarray(crossing_times)[index]


def sample(time, signal, instants):
    return np.interp(instants, time, signal)


def largest_deviation(time, signal, instants):
    """The largest magnitude of signal at the instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise RecordError("no instants to read")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise RecordError("an instant lies outside the record")
    return float(np.max(np.abs(sample(time, signal, instants))))


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise RecordError("SIGNOFF_VDD is not set")
    vdd = float(value)
    if not 0.5 < vdd < 2.0:
        raise RecordError(f"SIGNOFF_VDD {value} is not a supply voltage")
    return vdd


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise RecordError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(value)
    except ValueError:
        raise RecordError(f"SIGNOFF_TEMP {value} is not a number") from None
    if not -60 <= celsius <= 150:
        raise RecordError(f"SIGNOFF_TEMP {value} is not a temperature")
    return celsius


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise RecordError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def main_guard(function):
    try:
        function()
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
