import math

import numpy as np
import pytest

from meas import record
from model import blocks

VDD = 1.2
PERIOD = 1 / 48e6
NS = 1e-9


def step_wave(time, start, initial, step, delay, slew, tau, kick=0.0):
    """A step that waits delay, slews at slew until slew tau is left, then settles with tau.

    kick jumps the output the wrong way a quarter into the delay, as the switches' charge does, and it
    returns slower than the slew.
    """
    size = abs(step)
    linear = slew * tau
    slewing = max(size - linear, 0.0) / slew
    elapsed = np.asarray(time) - start - delay
    moved = np.where(elapsed < slewing, slew * elapsed, size - linear * np.exp(-(elapsed - slewing) / tau))
    moved = np.where(elapsed < 0, 0.0, moved)
    early = (elapsed >= -0.75 * delay) & (elapsed < 0)
    moved = moved - np.where(early, kick * -elapsed / (0.75 * delay), 0.0)
    return initial + math.copysign(1.0, step) * moved


def uneven_time(start, end, seed=3):
    """Points 10 to 200 ps apart, as the simulator leaves them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(10e-12, 200e-12, int((end - start) / 10e-12))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def test_step_response_reads_slew_delay_and_tau_of_either_sign():
    time = uneven_time(0, 12 * NS)
    for step in (-0.25, 0.25):
        signal = step_wave(time, 1 * NS, 0.01, step, 1.2 * NS, 0.1 / NS, 0.8 * NS, kick=0.04)
        found = blocks.step_response(time, signal, 1 * NS, 10.8 * NS)
        assert found["step"] == pytest.approx(step, rel=1e-3)
        assert found["slew"] == pytest.approx(0.1 / NS, rel=0.02)
        assert found["delay"] == pytest.approx(1.2 * NS, abs=0.05 * NS)
        assert found["tau"] == pytest.approx(0.8 * NS, rel=0.03)
        assert found["window"] == pytest.approx(9.8 * NS)


def test_slower_tail_reads_longer_tau():
    time = uneven_time(0, 12 * NS)
    fast = blocks.step_response(time, step_wave(time, 1 * NS, 0, 0.25, 1 * NS, 0.2 / NS, 0.4 * NS), 1 * NS, 10.8 * NS)
    slow = blocks.step_response(time, step_wave(time, 1 * NS, 0, 0.25, 1 * NS, 0.2 / NS, 0.8 * NS), 1 * NS, 10.8 * NS)
    assert slow["tau"] / fast["tau"] == pytest.approx(2, rel=0.05)


def test_step_that_does_not_settle_or_move_fails():
    time = uneven_time(0, 12 * NS)
    with pytest.raises(record.RecordError):
        blocks.step_response(time, np.zeros_like(time), 1 * NS, 10.8 * NS)
    signal = step_wave(time, 1 * NS, 0, 0.25, 1 * NS, 0.1 / NS, 0.8 * NS)
    with pytest.raises(record.RecordError):
        blocks.step_response(time, signal, 1 * NS, 1.02 * NS)


def ring_record(b1=0.49, b1_dac=0.51, b2=0.97, g=0.0075, drift=0.7e-3, drift2=0.3e-3, cycles=58,
                tau1=0.6 * NS, tau2=0.4 * NS, clip=10.0):
    """The ring deck's record from the loop equations, each integrator stepping within its phase and v2
    held within clip."""
    x = np.zeros(cycles)
    y = np.zeros(cycles)
    x[blocks.INPUT_KICK] = 0.5
    y[blocks.DAC_KICK] = 1
    vref = 0.5
    v1 = np.zeros(cycles)
    v2 = np.zeros(cycles)
    v1[27] = 0.012
    v2[27] = 0.03
    for k in range(28, cycles):
        v2[k] = np.clip(v2[k - 1] + b2 * v1[k - 1] + drift2, -clip, clip)
        v1[k] = v1[k - 1] + b1 * x[k] - b1_dac * y[k] * vref - g * v2[k] + drift

    start = 200e-9
    time = np.arange(0, start + (cycles + 0.9) * PERIOD, 0.05 * NS)
    cycle = np.clip(np.floor((time - start) / PERIOD).astype(int), 0, cycles - 1)
    within = (time - start) - np.floor((time - start) / PERIOD) * PERIOD
    clk = np.where(within < PERIOD / 2, VDD, 0.0)
    clk[time < start] = 0.0
    # p1 from 0.9 ns after the rising edge to 0.3 ns after the fall, p2 from 0.9 ns after the fall to 0.3 ns
    # after the next rise, so p2 of cycle k ends in cycle k + 1
    p1 = np.where((within > 0.9 * NS) & (within < PERIOD / 2 + 0.3 * NS), VDD, 0.0)
    p2 = np.where((within > PERIOD / 2 + 0.9 * NS) | (within < 0.3 * NS), VDD, 0.0)
    p1[time < start] = 0.0
    p2[time < start + PERIOD / 2] = 0.0

    v1_wave = np.full_like(time, v1[27])
    v2_wave = np.full_like(time, v2[27])
    for k in range(28, cycles):
        rise2 = start + k * PERIOD + PERIOD / 2 + 0.9 * NS
        rise1 = start + k * PERIOD + 0.9 * NS
        after2 = time >= rise2
        after1 = time >= rise1
        v1_wave[after2] = step_wave(time[after2], rise2, v1[k - 1], v1[k] - v1[k - 1] or 1e-12, 1 * NS, 0.2 / NS, tau1)
        v2_wave[after1] = step_wave(time[after1], rise1, v2[k - 1], v2[k] - v2[k - 1] or 1e-12, 0.5 * NS, 0.1 / NS, tau2)
    kick = (time > start + 30.75 * PERIOD) & (time < start + 31.75 * PERIOD)
    return {"time": time, "clk": clk, "p1": p1, "p2": p2, "v1": v1_wave, "v2": v2_wave,
            "x": np.where(kick, 0.5, 0.0), "vref": np.full_like(time, vref)}


def test_ring_run_reads_the_loop_coefficients():
    found = blocks.ring_run(ring_record(), VDD, v2_clip=1.0)
    assert found["b1"] == pytest.approx(0.49, rel=2e-3)
    assert found["b1_dac"] == pytest.approx(0.51, rel=2e-3)
    assert found["b2"] == pytest.approx(0.97, rel=2e-3)
    assert found["g"] == pytest.approx(0.0075, rel=0.02)
    assert found["drift"] == pytest.approx(0.7e-3, rel=0.05)
    assert found["full_scale_v"] == pytest.approx(0.5)
    assert found["int1"]["tau"] == pytest.approx(0.6 * NS, rel=0.05)
    assert found["int2"]["tau"] == pytest.approx(0.4 * NS, rel=0.05)
    assert found["int1"]["delay"] == pytest.approx(1 * NS, abs=0.1 * NS)
    assert found["int1"]["slew"] == pytest.approx(0.2 / NS, rel=0.03)


def test_ring_that_does_not_oscillate_reads_negative_g():
    found = blocks.ring_run(ring_record(g=-0.006), VDD, v2_clip=0.8)
    assert found["g"] == pytest.approx(-0.006, rel=0.02)
    assert found["b1"] == pytest.approx(0.49, rel=2e-3)


def test_growing_ring_is_read_before_the_ota_clips_it():
    # v2 grows past 0.6 V near cycle 50 and is held at 0.7 V from cycle 52
    found = blocks.ring_run(ring_record(g=-0.02, clip=0.7), VDD, v2_clip=0.8)
    assert found["g"] == pytest.approx(-0.02, rel=0.02)
    assert 8 <= found["ring_samples"] < 22


def test_short_or_kickless_ring_fails():
    columns = ring_record()
    with pytest.raises(record.RecordError):
        blocks.ring_run({name: values[: len(values) // 2] for name, values in columns.items()}, VDD, 1.0)
    columns["x"] = np.zeros_like(columns["x"])
    with pytest.raises(record.RecordError):
        blocks.ring_run(columns, VDD, 1.0)


def servo_log(gain_of_swing, step=0.025, limit=1.0, missed_from=None):
    lines = []
    for side in (1, -1):
        for level in np.arange(0, limit + step / 2, step) * side:
            swing = level
            if missed_from is not None and abs(level) >= missed_from:
                swing = math.copysign(missed_from - 0.01, level)
            lines.append(f"servo {level:g} {swing:g} {gain_of_swing(swing):g}")
    return "noise\n" + "\n".join(lines) + "\n"


def knee(positive, negative):
    """64 dB, falling 100 dB/V past 0.4 V on the positive side and 200 dB/V past it on the negative."""
    return lambda swing: 64 - (positive if swing >= 0 else negative) * max(abs(swing) - 0.4, 0)


def test_clip_is_the_lesser_side_where_the_gain_fell_20_db():
    for curve, clip in ((knee(100, 200), 0.5), (knee(200, 100), 0.5), (knee(100, 100), 0.6)):
        gain, found = blocks.gain_and_clip(blocks.servo_points(servo_log(curve)))
        assert gain == pytest.approx(64)
        assert found == pytest.approx(clip, abs=1e-3)


def test_clip_stops_at_the_last_swing_reached():
    points = blocks.servo_points(servo_log(knee(20, 20), missed_from=0.7))
    _, found = blocks.gain_and_clip(points)
    assert found == pytest.approx(0.675)


def test_garbled_or_empty_servo_fails():
    with pytest.raises(record.RecordError):
        blocks.servo_points("no servo here\n")
    with pytest.raises(record.RecordError):
        blocks.servo_points("servo 0 0.1 nan-ish\n")
    no_zero = "servo 0.1 0.1 60\nservo 0.2 0.2 59\n"
    with pytest.raises(record.RecordError):
        blocks.gain_and_clip(blocks.servo_points(no_zero))


def test_band_rms_of_flat_and_flicker_noise():
    frequency = np.logspace(3, 6, 61)
    assert blocks.band_rms(frequency, np.full(61, 10e-9)) == pytest.approx(10e-9 * math.sqrt(999e3), rel=2e-3)
    # 1/f power integrates to a^2 ln(1000)
    flicker = 1e-6 / np.sqrt(frequency)
    assert blocks.band_rms(frequency, flicker) == pytest.approx(1e-6 * math.sqrt(math.log(1000)), rel=1e-6)
    with pytest.raises(record.RecordError):
        blocks.band_rms(np.logspace(4, 6, 41), np.full(41, 10e-9))
    density = np.full(61, 10e-9)
    density[5] = np.nan
    with pytest.raises(record.RecordError):
        blocks.band_rms(frequency, density)


def write_columns(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")


def resistor_noise(ohms, celsius, scale=1.0):
    frequency = np.logspace(3, 6, 61)
    output = np.full(61, math.sqrt(4 * blocks.BOLTZMANN * (celsius + 273.15) * ohms) * scale)
    return {"frequency": frequency, "inoise_spectrum": output / ohms, "onoise_spectrum": output}


def test_resistor_noise_ratio_against_4ktr():
    assert blocks.resistor_noise_ratio(resistor_noise(394, -40), -40) == pytest.approx(1)
    assert blocks.resistor_noise_ratio(resistor_noise(394, 27, scale=math.sqrt(2)), 27) == pytest.approx(2)
    silent = resistor_noise(394, 27)
    silent["onoise_spectrum"][:] = 0
    with pytest.raises(record.RecordError):
        blocks.resistor_noise_ratio(silent, 27)


def test_ota_run_fails_on_a_quiet_resistor_or_a_missing_record(tmp_path):
    (tmp_path / "run.log").write_text(servo_log(knee(100, 100)))
    flat = {"frequency": np.logspace(3, 6, 61), "inoise_spectrum": np.full(61, 10e-9),
            "onoise_spectrum": np.full(61, 10e-6)}
    write_columns(tmp_path / "ota_noise.txt", flat)
    write_columns(tmp_path / "rppd_noise.txt", resistor_noise(394, 27))
    found = blocks.ota_run(tmp_path, 27)
    assert found["noise_v"] == pytest.approx(10e-9 * math.sqrt(999e3), rel=2e-3)
    assert found["clip_v"] == pytest.approx(0.6, abs=1e-3)
    write_columns(tmp_path / "rppd_noise.txt", resistor_noise(394, 27, scale=0.5))
    with pytest.raises(record.RecordError):
        blocks.ota_run(tmp_path, 27)
    (tmp_path / "ota_noise.txt").unlink()
    with pytest.raises(record.RecordError):
        blocks.ota_run(tmp_path, 27)


def summer_record(upper=0.38, lower=-0.36, gain=0.17, cycles=40):
    time = np.arange(0, cycles * PERIOD, PERIOD / 100)
    phase = (time % PERIOD) / PERIOD
    cycle = np.floor(time / PERIOD)
    half = cycles // 2
    x = np.where(cycle < half, -0.455 + 0.16 * cycle / half, 0.295 + 0.16 * (cycle - half) / half)
    lat = np.where((phase > 0.5) & (phase < 0.95), VDD, 0.0)
    return {"time": time, "x": x, "lat": lat, "q": gain * x + 0.002,
            "yp": np.where((lat > 0) & (x > upper), VDD, 0.0), "yn": np.where((lat > 0) & (x < lower), VDD, 0.0),
            "supply": np.full_like(time, VDD)}


def test_summer_run_refers_thresholds_to_u():
    found = blocks.summer_run(summer_record(), VDD)
    assert found["threshold_upper_v"] == pytest.approx(0.38, abs=0.004)
    assert found["threshold_lower_v"] == pytest.approx(-0.36, abs=0.004)
    assert found["summer_gain"] == pytest.approx(0.17, rel=1e-3)
    with pytest.raises(record.RecordError):
        blocks.summer_run(summer_record(upper=0.5), VDD)


NETLIST = """* cells
.subckt int1 vinp vinn gp gn v1p v1n
X1 sp ap0 cap_cmim w=9.075u l=9.075u
X2 sn an0 cap_cmim w=9.075u l=9.075u
X3 sp ap1 cap_cmim w=9.075u l=9.075u
X4 sn an1 cap_cmim
+ w=9.075u l=9.075u
X10 sp ap2 cap_cmim w=9.075u l=9.075u
X11 sn an2 cap_cmim w=9.075u l=9.075u
X12 ap3 sp cap_cmim w=9.075u l=9.075u
X13 sn an3 cap_cmim w=9.075u l=9.075u
X5 gp v1p cap_cmim w=9.075u l=9.075u m=8
X6 v1n gn cap_cmim w=9.075u l=9.075u m=8
X7 sp cgp cap_cmim w=1.9u l=1.895u
X8 sn cgn cap_cmim w=1.9u l=1.895u
X9 top bot cap_cmim w=12u l=12u
Cw0 sp cgp 1.7f
.ends int1
.subckt int2 v1p v1n
xcsp sp ap cap_cmim w=8.11u l=8.11u
xcsn sn an cap_cmim w=8.11u l=8.11u
xcip gp v2p cap_cmim w=8.11u l=8.11u
xcin gn v2n cap_cmim w=8.11u l=8.11u
.ends int2
.subckt ffsum qp qn
xc0p qp c0p cap_cmim w=5.72u l=5.72u
xc0n qn c0n cap_cmim w=5.72u l=5.72u
xc1p qp c1p cap_cmim w=5.72u l=5.72u m=2
xc1n qn c1n cap_cmim w=5.72u l=5.72u m=2
xc2p qp c2p cap_cmim w=5.72u l=5.72u
xc2n qn c2n cap_cmim w=5.72u l=5.72u
.ends ffsum
"""


def test_capacitors_from_the_netlist():
    unit = (1.5 * 9.075 ** 2 + 0.16 * 9.075) * 1e-15
    found = blocks.capacitors(NETLIST)
    assert found["cs1_f"] == pytest.approx(4 * unit)
    assert found["ci1_f"] == pytest.approx(8 * unit)
    assert found["cg_f"] == pytest.approx((1.5 * 1.9 * 1.895 + 0.08 * 3.795) * 1e-15)
    assert found["cs2_f"] == pytest.approx(found["ci2_f"])
    assert found["c1"] == pytest.approx(2)
    assert found["c2"] == pytest.approx(1)
    assert found["g_drawn"] == pytest.approx(found["cg_f"] / (8 * unit))


def test_missing_or_garbled_capacitors_fail():
    with pytest.raises(record.RecordError):
        blocks.capacitors(NETLIST.replace(".subckt int2", ".subckt other"))
    with pytest.raises(record.RecordError):
        blocks.capacitors(NETLIST.replace("X8 sn cgn", "X8 sn cgx"))
    with pytest.raises(record.RecordError):
        blocks.capacitors(NETLIST.replace("w=1.9u l=1.895u\nX8", "w=1.9q? l=1.895u\nX8"))


def test_ota_deck_takes_either_cell():
    text = "title\nxbias ibias vbp vbpc vbn vbnc vdd 0 bias\nxota inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd 0 ota1\n"
    assert blocks.for_cell(text, "ota2").splitlines()[2].endswith(" ota2")
    with pytest.raises(record.RecordError):
        blocks.for_cell(text.replace("xota", "xamp"), "ota2")
