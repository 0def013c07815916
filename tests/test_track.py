import numpy as np
import pytest

from meas import record, track

VDD = 1.2
PERIOD = 1 / 48e6
STEP = 0.25e-9


def synthetic(gain=1.0, distortion=0.0, residual=0.0, first=track.FIRST, samples=track.SAMPLES,
              tone_bin=track.TONE_BIN):
    """v1 of the bench: in p2 of cycle n it steps by b1 times x of that cycle's falling edge, on top of
    the share of the previous value that the reset in p1 leaves behind."""
    cycles = first + samples + 3
    # the clock starts low, so its first rising edge is cycle 0
    time = np.arange(-0.25 * PERIOD, cycles * PERIOD, STEP)
    frequency = tone_bin / samples / PERIOD
    amplitude = 0.445
    vin = amplitude * np.sin(2 * np.pi * frequency * time)
    x = amplitude * np.sin(2 * np.pi * frequency * (np.arange(cycles) + 0.5) * PERIOD)
    x = gain * (x + distortion * x**3 / amplitude**2)
    held = np.zeros(cycles)
    ended = np.zeros(cycles)
    for n in range(1, cycles):
        held[n] = residual * ended[n - 1]
        ended[n] = held[n] + track.B1 * x[n]
    cycle = np.clip(np.floor(time / PERIOD).astype(int), 0, cycles - 1)
    in_p2 = (time % PERIOD) >= PERIOD / 2 + 0.5e-9
    return {
        "time": time,
        "clk": np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0),
        "v1": np.where(in_p2, ended[cycle], held[cycle]),
        "vin": vin,
    }


def test_clean_sampling_reads_high_and_no_gain_error():
    sndr, gain_error, peak = track.analyse(synthetic(), VDD)
    assert sndr > 100
    assert abs(gain_error) < 0.05
    assert abs(peak - 0.89) < 0.01


def test_known_distortion_and_gain_loss():
    sndr, gain_error, _ = track.analyse(synthetic(gain=0.98, distortion=0.01), VDD)
    # a cubic term of 1% gives a third harmonic at 1/4 of it against a fundamental of about 1.0075
    assert abs(sndr - 20 * np.log10(1.0075 / 0.0025)) < 0.5
    assert abs(gain_error - (0.98 * 1.0075 - 1) * 100) < 0.1


def test_what_the_reset_leaves_is_not_read_as_gain():
    sndr, gain_error, _ = track.analyse(synthetic(residual=0.3), VDD)
    assert sndr > 100
    assert abs(gain_error) < 0.05


def test_short_record_fails():
    columns = synthetic()
    cut = len(columns["time"]) // 2
    with pytest.raises(record.RecordError):
        track.analyse({name: values[:cut] for name, values in columns.items()}, VDD)


def test_short_record_of_the_drawn_integrator():
    short = {"first": 6, "samples": 16, "tone_bin": 3}
    sndr, gain_error, _ = track.analyse(synthetic(gain=0.98, distortion=0.01, **short), VDD, **short)
    # the third harmonic folds onto the band edge, where the window leaves part of it outside
    assert abs(sndr - 20 * np.log10(1.0075 / 0.0025)) < 1.0
    assert abs(gain_error - (0.98 * 1.0075 - 1) * 100) < 0.1
    with pytest.raises(record.RecordError):
        track.analyse(synthetic(**short), VDD)


def with_common_mode(columns, levels, default=0.005):
    """cm1 holding each cycle's level from 2 ns into its p2 to the next clock edge, with a 0.2 V spike
    at the start of every p2."""
    time = columns["time"]
    phase = (time % PERIOD) / PERIOD
    cycle = np.floor(time / PERIOD).astype(int)
    cm = np.full_like(time, default)
    for k, level in levels.items():
        cm[(cycle == k) & (phase > 0.6)] = level
    cm[(phase > 0.5) & (phase < 0.55)] = 0.2
    return columns | {"cm1": cm}


def test_common_mode_is_read_where_v1_is_sampled():
    assert abs(track.common_mode_mv(with_common_mode(synthetic(), {}), VDD) - 5.0) < 0.01
    last = track.FIRST + track.SAMPLES - 1
    for levels in ({track.FIRST: -0.031, last: 0.02}, {track.FIRST: 0.02, last: -0.031}):
        assert abs(track.common_mode_mv(with_common_mode(synthetic(), levels), VDD) - 31.0) < 0.01
    # the cycle before the record and the one after it are not read
    levels = {track.FIRST - 1: 0.1, last + 1: -0.1}
    assert abs(track.common_mode_mv(with_common_mode(synthetic(), levels), VDD) - 5.0) < 0.01


def test_common_mode_missing_or_garbled_fails(tmp_path):
    with pytest.raises(record.RecordError):
        track.common_mode_mv(synthetic(), VDD)
    columns = with_common_mode(synthetic(), {})
    cut = len(columns["time"]) // 2
    with pytest.raises(record.RecordError):
        track.common_mode_mv({name: values[:cut] for name, values in columns.items()}, VDD)
    path = tmp_path / "track.txt"
    path.write_text("time clk v1 vin cm1\n0 0 0 0 0\n1e-9 0 0 0 nan\n2e-9 0 0 0 0\n")
    with pytest.raises(record.RecordError):
        record.read_wrdata(path)
