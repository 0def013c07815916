import json
import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from meas import loop as ideal_loop
from meas import spectrum
from model import loop, params, sndr, sweep

NOMINAL = params.nominal()
SAMPLES = 8192


def peak_db(parameters, amplitudes=range(-10, 0), shift_v=0.0):
    return max(sndr.model_point(parameters, SAMPLES, amplitude, None, shift_v).sndr_db for amplitude in amplitudes)


def notch(parameters, samples=65536, segment=4096):
    """Frequency and depth (under the band's median) of the deepest point of an averaged in-band spectrum."""
    n = np.arange(samples)
    x_v = 0.1 * parameters.full_scale_v * np.sin(2 * np.pi * 7 * n / segment)
    y = loop.simulate(x_v, parameters).y
    window = spectrum.hann(segment)
    power = np.mean([np.abs(np.fft.rfft(part * window)) ** 2 for part in y.reshape(-1, segment)], axis=0)
    frequency = np.fft.rfftfreq(segment, 1 / loop.SAMPLE_RATE)
    band = (frequency > 150e3) & (frequency < loop.BAND)
    deepest = np.argmin(np.where(band, power, np.inf))
    return frequency[deepest], 10 * np.log10(np.median(power[band]) / power[deepest])


# loop elements

def test_leakage_pole_follows_the_sc_integrator_expression():
    assert loop.leakage_pole(40.0, 0.5) == pytest.approx(1.01 / 1.015, abs=1e-9)
    assert 1 - loop.leakage_pole(60.0, 1.0) == pytest.approx(1e-3, rel=2e-3)
    assert loop.leakage_pole(180.0, 0.5) == pytest.approx(1.0, abs=1e-8)


def test_settling_is_linear_then_slews_for_large_steps():
    assert loop.settled_step_v(0.1, 1.0, 2.0) == pytest.approx(0.1 * (1 - math.exp(-2)))
    assert loop.settled_step_v(-0.1, 1.0, 2.0) == pytest.approx(-0.1 * (1 - math.exp(-2)))
    assert loop.settled_step_v(0.3, 0.0, 2.0) == 0.3
    # 0.5 V at 0.1 V/ns with tau 1 ns slews for 4 ns, then settles the last 0.1 V
    assert loop.settled_step_v(0.5, 1.0, 6.0, 0.1) == pytest.approx(0.5 - 0.1 * math.exp(-2))
    assert loop.settled_step_v(-0.5, 1.0, 3.0, 0.1) == pytest.approx(-0.3)
    assert loop.settled_step_v(0.05, 1.0, 2.0, 0.1) == pytest.approx(0.05 * (1 - math.exp(-2)))


def test_clip():
    assert loop.clip_v(0.7, 0.5) == 0.5
    assert loop.clip_v(-0.7, 0.5) == -0.5
    assert loop.clip_v(0.2, 0.5) == 0.2


def test_ktc_noise_of_int1():
    # 2 kT (2 Cs1 + Cg) / Ci1^2 at 27 C: about 91.3 uV per sample
    sigma1_v, sigma2_v, sigma_u_v = loop.noise_sigmas_v(NOMINAL)
    assert sigma1_v == pytest.approx(91.3e-6, rel=0.01)
    assert sigma2_v == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 0.1e-12), rel=1e-6)
    hot = replace(NOMINAL, temperature_c=105.0)
    assert loop.noise_sigmas_v(hot)[0] / sigma1_v == pytest.approx(math.sqrt(378.15 / 300.15))


def test_ota1_noise_sets_the_snr_when_it_dominates():
    # 2 mV in band against a -6 dBFS tone of 0.177 V rms reads 38.9 dB
    noisy = replace(NOMINAL, ota1_noise_v=2e-3)
    sndr_db = sndr.model_point(noisy, SAMPLES, -6.0, seed=3).sndr_db
    assert sndr_db == pytest.approx(20 * math.log10(0.5 * 10 ** (-6 / 20) / math.sqrt(2) / 2e-3), abs=1.0)


def test_noise_follows_the_seed():
    x_v = sndr.tone_v(1024, -6.0, NOMINAL.full_scale_v)
    first = loop.simulate(x_v, NOMINAL, seed=5)
    again = loop.simulate(x_v, NOMINAL, seed=5)
    quiet = loop.simulate(x_v, NOMINAL)
    assert np.array_equal(first.v1_v, again.v1_v)
    assert not np.array_equal(first.v1_v, quiet.v1_v)


def test_threshold_shift_moves_both_thresholds():
    assert loop.thresholds_v(NOMINAL, 0.1) == pytest.approx((0.475, -0.475))
    assert loop.thresholds_v(NOMINAL, -0.1) == pytest.approx((0.275, -0.275))


# loop behaviour

def test_ideal_blocks_reproduce_the_loop_equations():
    stiff = replace(NOMINAL, ota1_gain_db=180.0, ota2_gain_db=180.0)
    for amplitude in (-6.0, -3.0):
        x = sndr.tone_v(SAMPLES, amplitude, 1.0)
        model_db = sndr.record_sndr_db(loop.simulate(x * stiff.full_scale_v, stiff).y)
        ideal_db = sndr.record_sndr_db(ideal_loop.ideal(x))
        assert model_db == pytest.approx(ideal_db, abs=0.2)


def test_notch_sits_at_the_zero_frequency_of_g():
    frequency, depth = notch(NOMINAL)
    assert frequency == pytest.approx(ideal_loop.zero_frequency(NOMINAL.g, NOMINAL.b2, loop.SAMPLE_RATE), abs=15e3)
    assert depth > 20
    frequency, _ = notch(replace(NOMINAL, g=2 * NOMINAL.g))
    assert frequency == pytest.approx(math.sqrt(2) * 577.4e3, abs=15e3)


def test_leakage_of_g_blurs_the_zeros():
    # 1/A = g fills the notch but costs little SQNR, the loss grows with ten times the leakage
    gain_db = -20 * math.log10(NOMINAL.g)
    leaky = replace(NOMINAL, ota1_gain_db=gain_db, ota2_gain_db=gain_db)
    assert notch(leaky)[1] < notch(NOMINAL)[1] - 8
    leakier = replace(NOMINAL, ota1_gain_db=gain_db - 20, ota2_gain_db=gain_db - 20)
    at_db = lambda parameters: np.mean([sndr.model_point(parameters, SAMPLES, -10.0, None, phase=phase).sndr_db
                                        for phase in (0.0, 0.8, 1.6, 2.4)])
    assert at_db(leakier) < at_db(NOMINAL) - 2


def test_resonator_on_the_wrong_plate_costs_several_db():
    assert peak_db(replace(NOMINAL, g=-NOMINAL.g)) < peak_db(NOMINAL) - 4


def test_slow_settling_costs_sndr():
    assert peak_db(replace(NOMINAL, int1_tau_ns=15.0)) < peak_db(NOMINAL) - 3
    assert peak_db(replace(NOMINAL, int1_tau_ns=1.0, int1_slew_v_per_ns=0.2)) > peak_db(NOMINAL) - 1


def test_clipping_v2_under_its_swing_costs_sndr():
    record = loop.simulate(sndr.tone_v(SAMPLES, -3.0, NOMINAL.full_scale_v), NOMINAL)
    assert np.max(np.abs(record.v2_v)) > 0.3
    clipped = replace(NOMINAL, v2_clip_v=0.15)
    assert np.max(np.abs(loop.simulate(sndr.tone_v(SAMPLES, -3.0, 0.5), clipped).v2_v)) == pytest.approx(0.15)
    assert peak_db(clipped) < peak_db(NOMINAL) - 3


def test_narrowed_dead_zone_changes_the_symbols():
    x_v = sndr.tone_v(2048, -6.0, NOMINAL.full_scale_v)
    nominal = loop.simulate(x_v, NOMINAL).y
    narrowed = loop.simulate(x_v, NOMINAL, shift_v=-0.15).y
    widened = loop.simulate(x_v, NOMINAL, shift_v=0.15).y
    assert np.count_nonzero(narrowed) > np.count_nonzero(nominal) > np.count_nonzero(widened)


# test mode

def test_test_mode_sums_land_on_their_fractions():
    for fraction, expected in ((0.0, 0), (0.5, 64), (-0.5, -64)):
        assert abs(loop.test_mode_sum(fraction, NOMINAL) - expected) <= 1


def test_test_mode_takes_x_through_the_dac_capacitors_only():
    # a summer x path would put u at 0.4 V at once and give +1 in the first cycle
    record = loop.simulate(np.full(4, 0.4), NOMINAL, test_mode=True)
    assert record.y[0] == 0
    assert record.u_v[0] == 0
    normal = loop.simulate(np.full(4, 0.4), NOMINAL)
    assert normal.y[0] == 1
    weak_dac = replace(NOMINAL, b1_dac=0.25)
    assert loop.simulate(np.full(2, 0.2), weak_dac, test_mode=True).v1_v[1] == pytest.approx(0.05)


def test_offset_past_the_clipped_swing_shows_as_a_dead_band():
    # both thresholds 1.6 V up, beyond what u reaches with v1 and v2 clipped at 0.3 and 0.6 V
    offset = 1.6
    clipped = replace(NOMINAL, v1_clip_v=0.3, v2_clip_v=0.6)
    shifted = replace(clipped, threshold_upper_v=NOMINAL.threshold_upper_v + offset,
                      threshold_lower_v=NOMINAL.threshold_lower_v + offset)
    assert abs(loop.test_mode_sum(0.5, clipped) - 64) <= 1
    assert abs(loop.test_mode_sum(0.5, shifted) - 64) > 32
    # the loop takes up an offset of twice the threshold within two counts while its integrators can follow
    half = replace(NOMINAL, threshold_upper_v=NOMINAL.threshold_upper_v + 0.8,
                   threshold_lower_v=NOMINAL.threshold_lower_v + 0.8)
    for fraction in (0.0, 0.5, -0.5):
        assert abs(loop.test_mode_sum(fraction, half) - 128 * fraction) <= 2


# figures

def test_dead_zone_shift_from_the_quantizer_row():
    # 3 x 17 mV / 2 at qp - qn, through the summer gain of 0.167
    assert sndr.dead_zone_shift_v(NOMINAL) == pytest.approx(3 * math.hypot(12e-3, 12e-3) / 2 / 0.167)
    assert sndr.dead_zone_shift_v(replace(NOMINAL, summer_gain=0.334)) == pytest.approx(0.0762, abs=1e-4)


def test_worst_picks_the_least_in_either_order():
    assert sndr.worst({"narrow": 59.0, "nominal": 61.0, "wide": 60.0}) == ("narrow", 59.0)
    assert sndr.worst({"narrow": 61.0, "nominal": 60.0, "wide": 59.0}) == ("wide", 59.0)
    assert sndr.worst({"wide": 60.5, "nominal": 58.5, "narrow": 61.0}) == ("nominal", 58.5)


def test_tone_is_coherent_in_an_odd_bin():
    assert sndr.tone_bin(16384) == 81
    assert sndr.tone_bin(32768) == 161
    assert sndr.tone_bin(65536) % 2 == 1
    x = sndr.tone_v(4096, -6.0, 0.5)[sndr.WARM_UP:]
    spectrum_power = np.abs(np.fft.rfft(x)) ** 2
    assert np.argmax(spectrum_power) == sndr.tone_bin(4096)
    assert np.max(np.abs(x)) == pytest.approx(0.5 * 10 ** (-6 / 20), rel=1e-3)


def synthetic(peak_dbfs, drop_dbfs):
    return lambda amplitude: sndr.Point(amplitude, 60 + amplitude - peak_dbfs if amplitude < drop_dbfs else 40.0)


def test_sweep_stops_at_overload_and_extends_past_its_list():
    points = sndr.sweep(synthetic(-3, -1))
    assert [point.amplitude_dbfs for point in points][-1] == -1
    assert sndr.overload_dbfs(points) == -1
    assert sndr.peak(points).amplitude_dbfs == -2
    points = sndr.sweep(synthetic(2, 3))
    assert sndr.overload_dbfs(points) == 3
    with pytest.raises(sndr.SweepError):
        sndr.sweep(synthetic(10, 10))


def test_overload_needs_a_drop_of_ten_db_after_the_peak():
    points = [sndr.Point(-3, 50), sndr.Point(-2, 55), sndr.Point(-1, 46), sndr.Point(0, 44)]
    assert sndr.overload_dbfs(points) == 0
    assert sndr.overload_dbfs(points[:3]) is None


def test_figures_on_the_planned_loop():
    figures = sndr.figures(NOMINAL, samples=4096, seed=2)
    for name in ("sndr_peak_db", "sndr_nominal_db", "sndr_narrow_db", "sndr_wide_db", "peak_amplitude_dbfs",
                 "v1_peak_v", "v2_peak_v", "overload_dbfs", "ideal_peak_db", "g_closed_form", "g_drawn",
                 "g_measured", "f0_khz", "rounding_loss_ideal_db", "rounding_loss_model_db",
                 "rounding_loss_ntf_db", "noise_snr_estimate_db"):
        assert math.isfinite(figures[name])
    assert figures["sndr_peak_db"] == min(figures[f"sndr_{case}_db"] for case in sndr.CASES)
    assert 56 < figures["ideal_peak_db"] < 66
    assert figures["g_closed_form"] == pytest.approx(0.005709, abs=2e-6)
    assert figures["f0_khz"] == pytest.approx(577.4, abs=0.5)
    assert figures["overload_dbfs"] > figures["peak_amplitude_dbfs"]
    assert 65 < figures["noise_snr_estimate_db"] < 85
    assert abs(figures["rounding_loss_ntf_db"]) < 1e-3


def test_in_band_ntf_power():
    # zeros at dc: the mean of (2 - 2 cos w)^2 = 6 - 8 cos w + 2 cos 2w up to the band edge
    edge = 2 * np.pi * loop.BAND / loop.SAMPLE_RATE
    at_dc = (6 * edge - 8 * np.sin(edge) + np.sin(2 * edge)) / edge
    assert sndr.in_band_ntf_power(0.0, 1.0) == pytest.approx(at_dc, rel=1e-3)
    # zeros at band / sqrt(3) gain the textbook 3.5 dB of a second-order loop
    optimal = ideal_loop.optimal_g(loop.BAND, loop.SAMPLE_RATE)
    assert 10 * np.log10(at_dc / sndr.in_band_ntf_power(optimal, 1.0)) == pytest.approx(3.52, abs=0.05)


# parameter files

def write(path, values):
    path.write_text(json.dumps(values))
    return path


def test_parameter_file_round_trip(tmp_path):
    params.write(NOMINAL, tmp_path / "params.json")
    assert params.read(tmp_path / "params.json") == NOMINAL


@pytest.mark.parametrize("garble", ["missing", "unknown", "text", "range", "nan"])
def test_garbled_parameter_file_fails(tmp_path, garble):
    values = asdict(NOMINAL)
    if garble == "missing":
        del values["g"]
    elif garble == "unknown":
        values["g3"] = 0.1
    elif garble == "text":
        values["b1"] = "0.5"
    elif garble == "range":
        values["summer_gain"] = 5.0
    else:
        values["c1"] = float("nan")
    with pytest.raises(params.ParameterError):
        params.read(write(tmp_path / "params.json", values))


def test_broken_or_absent_parameter_file_fails(tmp_path):
    broken = tmp_path / "params.json"
    broken.write_text(json.dumps(asdict(NOMINAL))[:-10])
    with pytest.raises(params.ParameterError):
        params.read(broken)
    with pytest.raises(params.ParameterError):
        params.read(tmp_path / "none.json")


# make sndr

def test_sweep_corners_come_from_the_limits():
    assert sweep.corners() == ["tt", "ss_cold", "ss_hot", "ff_cold"]


def test_sweep_names_the_command_for_a_missing_corner(tmp_path):
    (tmp_path / "tt").mkdir()
    params.write(NOMINAL, tmp_path / "tt" / "params.json")
    assert sweep.parameter_file("tt", tmp_path) == ("--folder", tmp_path / "tt" / "params.json")
    with pytest.raises(params.ParameterError, match="signoff sim signoff/runreso.toml model --corner ss_cold"):
        sweep.parameter_file("ss_cold", tmp_path)


def test_sweep_prefers_the_whole_check(tmp_path, monkeypatch):
    runs = {"signoff run": tmp_path / "run", "signoff sim": tmp_path / "sim"}
    monkeypatch.setattr(sweep, "RUNS", runs)
    for folder in runs.values():
        (folder / "tt").mkdir(parents=True)
        params.write(NOMINAL, folder / "tt" / "params.json")
    assert sweep.parameter_file("tt")[0] == "signoff run"
    (runs["signoff run"] / "tt" / "params.json").unlink()
    assert sweep.parameter_file("tt")[0] == "signoff sim"


def test_sweep_writes_every_corner_and_the_ideal_loop(tmp_path, capsys):
    for corner in sweep.corners():
        (tmp_path / corner).mkdir()
        params.write(params.nominal(corner), tmp_path / corner / "params.json")
    table = tmp_path / "sndr.csv"
    picture = tmp_path / "sndr.png"
    sweep.main(["--folder", str(tmp_path), "--samples", "1024", "--table", str(table), "--picture", str(picture)])
    rows = table.read_text().splitlines()
    assert rows[0] == "corner,case,amplitude_dbfs,sndr_db,v1_peak_v,v2_peak_v"
    assert {row.split(",")[0] for row in rows[1:]} == {"tt", "ss_cold", "ss_hot", "ff_cold", "ideal"}
    assert {row.split(",")[2] for row in rows[1:]} >= {"-40", "-20", "-12", "-1"}
    assert picture.stat().st_size > 10000
    assert "ss_hot: " + str(tmp_path / "ss_hot" / "params.json") + " (--folder)" in capsys.readouterr().out
