import math
from dataclasses import dataclass

import numpy as np

from meas import tm

SAMPLE_RATE = 48e6
BAND = 1e6
OVERSAMPLING = SAMPLE_RATE / (2 * BAND)
BOLTZMANN = 1.380649e-23


@dataclass
class Record:
    y: np.ndarray
    v1_v: np.ndarray
    v2_v: np.ndarray
    u_v: np.ndarray


def leakage_pole(ota_gain_db, capacitor_ratio):
    """Pole of an SC integrator whose OTA has DC gain A, with Cs/Ci = capacitor_ratio.

    vout[n+1] (1 + (1 + Cs/Ci)/A) = vout[n] (1 + 1/A) + Cs/Ci vin[n]

    The gain error 1 / (1 + (1 + Cs/Ci)/A) is left out because the block runs measure b1, b2 and g around the
    real OTAs, so the coefficients carry it already.
    """
    gain = 10 ** (ota_gain_db / 20)
    return (1 + 1 / gain) / (1 + (1 + capacitor_ratio) / gain)


def settled_step_v(step_v, tau_ns, time_ns, slew_v_per_ns=math.inf):
    """Part of an output step reached in time_ns: slewing while the rest exceeds slew x tau, then linear."""
    if tau_ns == 0:
        return step_v
    size_v = abs(step_v)
    linear_v = slew_v_per_ns * tau_ns
    if size_v <= linear_v:
        return step_v * (1 - math.exp(-time_ns / tau_ns))
    slewing_ns = (size_v - linear_v) / slew_v_per_ns
    if slewing_ns >= time_ns:
        return math.copysign(slew_v_per_ns * time_ns, step_v)
    return math.copysign(size_v - linear_v * math.exp(-(time_ns - slewing_ns) / tau_ns), step_v)


def clip_v(value_v, limit_v):
    return min(max(value_v, -limit_v), limit_v)


def ktc_charge_variance(capacitance_f, temperature_c):
    """Differential charge noise of one sampling on a capacitor pair, in C^2."""
    return 2 * BOLTZMANN * (temperature_c + 273.15) * capacitance_f


def noise_sigmas_v(parameters):
    """Per-sample noise on v1, v2 and u, from every sampling and OTA1 in the band."""
    temperature_c = parameters.temperature_c
    charge = lambda capacitance_f: ktc_charge_variance(capacitance_f, temperature_c)

    # cs1 samples in both phases
    v1_variance = (2 * charge(parameters.cs1_f) + charge(parameters.cg_f)) / parameters.ci1_f ** 2
    v1_variance += (parameters.b1 * parameters.ota1_noise_v) ** 2 * OVERSAMPLING
    v2_variance = charge(parameters.cs2_f) / parameters.ci2_f ** 2

    # the summer's charge reaches u through C0 alone, whatever the parasitics at qp
    u_variance = sum(charge(c) for c in (parameters.c0_f, parameters.c1_f, parameters.c2_f)) / parameters.c0_f ** 2
    return math.sqrt(v1_variance), math.sqrt(v2_variance), math.sqrt(u_variance)


def thresholds_v(parameters, shift_v=0.0):
    """Thresholds referred to u, each moved away from zero by shift_v (negative narrows the dead zone)."""
    return parameters.threshold_upper_v + shift_v, parameters.threshold_lower_v - shift_v


def simulate(x_v, parameters, seed=None, shift_v=0.0, test_mode=False):
    x_v = np.asarray(x_v, dtype=float)
    length = len(x_v)
    p = parameters
    reference_v = p.full_scale_v

    pole1 = leakage_pole(p.ota1_gain_db, (p.cs1_f + p.cg_f) / p.ci1_f)
    pole2 = leakage_pole(p.ota2_gain_db, p.cs2_f / p.ci2_f)
    # test mode samples x on the dac's capacitors and holds the summer's x path at zero
    b1 = p.b1_dac if test_mode else p.b1
    b1_dac = p.b1_dac
    g = p.g
    b2 = p.b2
    c1 = p.c1
    c2 = p.c2
    feedforward = 0.0 if test_mode else 1.0

    int1_time_ns = p.int1_window_ns - p.int1_delay_ns
    upper_v, lower_v = thresholds_v(p, shift_v)

    if seed is None:
        noise1 = noise2 = noise_u = np.zeros(length)
    else:
        rng = np.random.default_rng(seed)
        sigma1, sigma2, sigma_u = noise_sigmas_v(p)
        noise1 = sigma1 * rng.standard_normal(length)
        noise2 = sigma2 * rng.standard_normal(length)
        noise_u = sigma_u * rng.standard_normal(length)

    y = np.zeros(length)
    v1_out = np.zeros(length)
    v2_out = np.zeros(length)
    u_out = np.zeros(length)
    v1 = 0.0
    v2 = 0.0
    for n in range(length):
        xn = x_v[n]
        u = feedforward * xn + c1 * v1 + c2 * v2 + noise_u[n]
        yn = 1.0 if u > upper_v else -1.0 if u < lower_v else 0.0
        y[n] = yn
        v1_out[n] = v1
        v2_out[n] = v2
        u_out[n] = u

        # int1 in p2, then int2 in the next p1
        target1 = pole1 * v1 + b1 * xn - b1_dac * yn * reference_v - g * v2 + noise1[n]
        v1 = clip_v(v1 + settled_step_v(target1 - v1, p.int1_tau_ns, int1_time_ns, p.int1_slew_v_per_ns), p.v1_clip_v)
        target2 = pole2 * v2 + b2 * v1 + noise2[n]
        v2 = clip_v(v2 + settled_step_v(target2 - v2, p.int2_tau_ns, p.int2_window_ns), p.v2_clip_v)

    return Record(y=y, v1_v=v1_out, v2_v=v2_out, u_v=u_out)


def test_mode_sum(fraction, parameters):
    """Sum of y over the logic's window, integrators released from zero at n = 0."""
    cycles = tm.WAIT_CYCLES + tm.SUM_CYCLES
    x_v = np.full(cycles, fraction * parameters.full_scale_v)
    y = simulate(x_v, parameters, test_mode=True).y
    return int(y[tm.WAIT_CYCLES:cycles].sum())
