import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str
    temperature_c: float
    full_scale_v: float

    # loop coefficients, as measured
    b1: float
    b1_dac: float
    b2: float
    g: float
    g_drawn: float
    c1: float
    c2: float

    # integrators
    ota1_gain_db: float
    ota2_gain_db: float
    int1_tau_ns: float
    int1_slew_v_per_ns: float
    int1_delay_ns: float
    int1_window_ns: float
    int2_tau_ns: float
    int2_window_ns: float
    v1_clip_v: float
    v2_clip_v: float

    # quantizer, referred to u
    threshold_upper_v: float
    threshold_lower_v: float
    summer_gain: float

    # sampling capacitors, per side
    cs1_f: float
    ci1_f: float
    cs2_f: float
    ci2_f: float
    cg_f: float
    c0_f: float
    c1_f: float
    c2_f: float

    # ota1 input-referred noise in the band, from .noise
    ota1_noise_v: float


# limits that catch a garbled file, not design bounds
RANGES = {
    "temperature_c": (-60, 150),
    "full_scale_v": (0.1, 2.0),
    "b1": (0.05, 2.0),
    "b1_dac": (0.05, 2.0),
    "b2": (0.05, 4.0),
    "g": (-0.1, 0.1),
    "g_drawn": (0.0, 0.1),
    "c1": (0.1, 10.0),
    "c2": (0.1, 10.0),
    "ota1_gain_db": (0.0, 200.0),
    "ota2_gain_db": (0.0, 200.0),
    "int1_tau_ns": (0.0, 20.0),
    "int1_slew_v_per_ns": (1e-3, 100.0),
    "int1_delay_ns": (0.0, 10.0),
    "int1_window_ns": (1.0, 20.0),
    "int2_tau_ns": (0.0, 20.0),
    "int2_window_ns": (1.0, 20.0),
    "v1_clip_v": (0.05, 2.5),
    "v2_clip_v": (0.05, 2.5),
    "threshold_upper_v": (0.0, 2.0),
    "threshold_lower_v": (-2.0, 0.0),
    "summer_gain": (0.01, 1.0),
    "cs1_f": (1e-15, 1e-10),
    "ci1_f": (1e-15, 1e-10),
    "cs2_f": (1e-15, 1e-10),
    "ci2_f": (1e-15, 1e-10),
    "cg_f": (1e-16, 1e-10),
    "c0_f": (1e-15, 1e-10),
    "c1_f": (1e-15, 1e-10),
    "c2_f": (1e-15, 1e-10),
    "ota1_noise_v": (0.0, 0.1),
}


def check(values):
    """Parameters from a mapping, refusing missing, unknown, non-numeric and out-of-range entries."""
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing or unknown:
        raise ParameterError(f"missing {missing}, unknown {unknown}")
    if not isinstance(values["corner"], str) or not values["corner"]:
        raise ParameterError("corner must be a name")
    for name, (low, high) in RANGES.items():
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} = {value!r} is no finite number")
        if not low <= value <= high:
            raise ParameterError(f"{name} = {value} lies outside {low} to {high}")
    if values["threshold_upper_v"] <= values["threshold_lower_v"]:
        raise ParameterError("the upper threshold lies below the lower one")
    return Parameters(**{name: values[name] if name == "corner" else float(values[name]) for name in names})


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(values, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    return check(values)


def write(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def nominal(corner="nominal"):
    """The loop as planned, with ideal blocks: the reference for the model's tests and the ideal-loop figures."""
    return Parameters(
        corner=corner, temperature_c=27.0, full_scale_v=0.5,
        b1=0.5, b1_dac=0.5, b2=1.0, g=0.005709, g_drawn=0.005705, c1=2.0, c2=1.989,
        ota1_gain_db=180.0, ota2_gain_db=180.0,
        int1_tau_ns=0.0, int1_slew_v_per_ns=100.0, int1_delay_ns=0.0, int1_window_ns=9.5,
        int2_tau_ns=0.0, int2_window_ns=9.5, v1_clip_v=2.5, v2_clip_v=2.5,
        threshold_upper_v=0.375, threshold_lower_v=-0.375, summer_gain=0.167,
        cs1_f=0.5e-12, ci1_f=1.0e-12, cs2_f=0.1e-12, ci2_f=0.1e-12, cg_f=5.704e-15,
        c0_f=50e-15, c1_f=100e-15, c2_f=99.4e-15, ota1_noise_v=0.0,
    )
