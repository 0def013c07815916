import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from meas import loop as ideal_loop
from meas import spectrum
from model import loop, params

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "runreso.limits.toml"
WARM_UP = 256
AMPLITUDES_DBFS = np.arange(-12.0, 1.0)
LAST_DBFS = 6.0
OVERLOAD_DROP_DB = 10.0
SIGMAS = 3
PHASES = 16
ROUNDING_BACKOFF_DB = 4.0

# dead-zone cases: each threshold moved by this many shifts away from zero
CASES = {"narrow": -1, "nominal": 0, "wide": 1}


class SweepError(Exception):
    pass


@dataclass
class Point:
    amplitude_dbfs: float
    sndr_db: float
    v1_peak_v: float = math.nan
    v2_peak_v: float = math.nan


def limit(name, bound):
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == name]
    if len(rows) != 1 or bound not in rows[0]:
        raise SweepError(f"{LIMITS.name} has no single {bound} for {name}")
    return float(rows[0][bound])


def dead_zone_shift_v(parameters):
    """Three sigma of the dead zone's width, split over its two thresholds and referred to u."""
    upper_mv = limit("quant_offset_upper", "max")
    lower_mv = limit("quant_offset_lower", "max")
    width_sigma_v = math.hypot(upper_mv, lower_mv) * 1e-3
    return SIGMAS * width_sigma_v / 2 / parameters.summer_gain


def tone_bin(samples):
    """Odd bin nearest 5/1024 of the sample rate, the typ record's tone (234 kHz)."""
    return 2 * round((samples * 5 / 1024 - 1) / 2) + 1


def tone_v(samples, amplitude_dbfs, full_scale_v, phase=0.0):
    n = np.arange(-WARM_UP, samples)
    angle = 2 * np.pi * tone_bin(samples) * n / samples + phase
    return 10 ** (amplitude_dbfs / 20) * full_scale_v * np.sin(angle)


def record_sndr_db(y):
    samples = len(y) - WARM_UP
    band = spectrum.band_bin(samples, loop.SAMPLE_RATE, loop.BAND)
    return spectrum.sndr_db(y[WARM_UP:], tone_bin(samples), band)


def model_point(parameters, samples, amplitude_dbfs, seed, shift_v=0.0, phase=0.0):
    x_v = tone_v(samples, amplitude_dbfs, parameters.full_scale_v, phase)
    record = loop.simulate(x_v, parameters, seed, shift_v)
    return Point(amplitude_dbfs, record_sndr_db(record.y),
                 float(np.max(np.abs(record.v1_v[WARM_UP:]))), float(np.max(np.abs(record.v2_v[WARM_UP:]))))


def ideal_point(samples, amplitude_dbfs, g, threshold, phase=0.0):
    """meas.loop.ideal on the planned coefficients, with g and the threshold (in FS) given."""
    nominal = params.nominal()
    y = ideal_loop.ideal(tone_v(samples, amplitude_dbfs, 1.0, phase), b1=nominal.b1, b2=nominal.b2, g=g,
                         c1=nominal.c1, c2=nominal.c2, threshold=threshold)
    return Point(amplitude_dbfs, record_sndr_db(y))


def peak(points):
    return max(points, key=lambda point: point.sndr_db)


def overload_dbfs(points):
    """Lowest amplitude above the peak whose SNDR lies OVERLOAD_DROP_DB or more under the peak, else None."""
    best = peak(points)
    for point in points:
        if point.amplitude_dbfs > best.amplitude_dbfs and point.sndr_db <= best.sndr_db - OVERLOAD_DROP_DB:
            return point.amplitude_dbfs
    return None


def sweep(run, amplitudes_dbfs=AMPLITUDES_DBFS):
    """Points of run(amplitude) in rising order, stopped at overload and continued in 1 dB steps until it."""
    points = []
    amplitudes = [float(amplitude) for amplitude in amplitudes_dbfs]
    while not points or overload_dbfs(points) is None:
        amplitude = amplitudes.pop(0) if amplitudes else points[-1].amplitude_dbfs + 1
        if amplitude > LAST_DBFS:
            raise SweepError(f"no overload up to {LAST_DBFS} dBFS")
        points.append(run(amplitude))
    return points


def worst(peaks):
    """Name and value of the least of a mapping of case to peak SNDR."""
    name = min(peaks, key=peaks.get)
    return name, peaks[name]


def phase_mean_db(run):
    """Mean SNDR of run(phase) over PHASES tone phases, which averages out most of one record's scatter."""
    # the loop is odd-symmetric, so a phase of pi repeats the record with y negated
    phases = np.pi * np.arange(PHASES) / PHASES
    return float(np.mean([run(phase) for phase in phases]))


def in_band_ntf_power(g, b2):
    """Mean |1 - (2 - g b2) z^-1 + z^-2|^2 over the band, the quantization noise of a linear loop."""
    frequency = np.linspace(0, loop.BAND, 2001)
    z = np.exp(2j * np.pi * frequency / loop.SAMPLE_RATE)
    return float(np.mean(np.abs(1 - (2 - g * b2) / z + 1 / z ** 2) ** 2))


def figures(parameters, samples=32768, seed=1):
    p = parameters
    shift_v = dead_zone_shift_v(p)
    results = {}

    # model, three dead zones
    sweeps = {case: sweep(lambda amplitude, sign=sign: model_point(p, samples, amplitude, seed, sign * shift_v))
              for case, sign in CASES.items()}
    peaks = {case: peak(points).sndr_db for case, points in sweeps.items()}
    for case, value in peaks.items():
        results[f"sndr_{case}_db"] = value
    case, results["sndr_peak_db"] = worst(peaks)
    best = peak(sweeps[case])
    results["peak_amplitude_dbfs"] = best.amplitude_dbfs
    results["v1_peak_v"] = best.v1_peak_v
    results["v2_peak_v"] = best.v2_peak_v
    results["overload_dbfs"] = overload_dbfs(sweeps[case])
    results["dead_zone_shift_v"] = shift_v

    # ideal loop, three dead zones
    nominal = params.nominal()
    threshold = nominal.threshold_upper_v / nominal.full_scale_v
    ideal_shift = dead_zone_shift_v(nominal) / nominal.full_scale_v
    ideal_sweeps = {case: sweep(lambda amplitude, sign=sign: ideal_point(
        samples, amplitude, nominal.g, threshold + sign * ideal_shift)) for case, sign in CASES.items()}
    results["ideal_peak_db"] = peak(ideal_sweeps["nominal"]).sndr_db
    results["ideal_narrow_db"] = peak(ideal_sweeps["narrow"]).sndr_db
    results["ideal_wide_db"] = peak(ideal_sweeps["wide"]).sndr_db

    # resonator
    g_closed_form = ideal_loop.optimal_g(loop.BAND, loop.SAMPLE_RATE, p.b2)
    results["g_closed_form"] = g_closed_form
    results["g_drawn"] = p.g_drawn
    results["g_measured"] = p.g
    results["f0_khz"] = ideal_loop.zero_frequency(p.g, p.b2, loop.SAMPLE_RATE) / 1e3

    # rounding loss, each side averaged over tone phases 4 dB under its overload, where clipping and
    # overload do not yet swamp the noise shaping
    ideal_dbfs = overload_dbfs(ideal_sweeps["nominal"]) - ROUNDING_BACKOFF_DB
    ideal_g = ideal_loop.optimal_g(loop.BAND, loop.SAMPLE_RATE, nominal.b2)
    ideal_at = lambda g: phase_mean_db(lambda phase: ideal_point(samples, ideal_dbfs, g, threshold, phase).sndr_db)
    results["rounding_loss_ideal_db"] = ideal_at(ideal_g) - ideal_at(p.g_drawn)
    model_dbfs = overload_dbfs(sweeps["nominal"]) - ROUNDING_BACKOFF_DB
    model_at = lambda g: phase_mean_db(
        lambda phase: model_point(replace(p, g=g), samples, model_dbfs, seed, phase=phase).sndr_db)
    results["rounding_loss_model_db"] = model_at(g_closed_form) - model_at(p.g)

    # rounding alone on a linear loop, finer than the simulations resolve
    ntf_ratio = in_band_ntf_power(p.g_drawn, nominal.b2) / in_band_ntf_power(ideal_g, nominal.b2)
    results["rounding_loss_ntf_db"] = 10 * math.log10(ntf_ratio)

    # noise estimate: int1's own sources are unshaped, so they alone count in the band
    sigma1_v = loop.noise_sigmas_v(p)[0]
    in_band_v = sigma1_v / p.b1 / math.sqrt(loop.OVERSAMPLING)
    signal_v = 10 ** (best.amplitude_dbfs / 20) * p.full_scale_v / math.sqrt(2)
    results["noise_in_band_uv_estimate"] = in_band_v * 1e6
    results["noise_snr_estimate_db"] = 20 * math.log10(signal_v / in_band_v)

    for name, value in results.items():
        if not math.isfinite(value):
            raise SweepError(f"{name} is not finite")
    return {name: float(value) for name, value in results.items()}
