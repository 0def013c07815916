import numpy as np
import pytest

from meas import record, ring

RATE = 48e6


def damped(frequency, decay, offset=0.0, length=300):
    n = np.arange(length)
    return 0.2 * (1 - decay) ** n * np.cos(2 * np.pi * frequency / RATE * n + 0.4) + offset


def test_known_ring():
    frequency, decay = ring.resonance(damped(577e3, 0.002, offset=0.05), RATE)
    assert abs(frequency - 577e3) < 500
    assert abs(decay - 0.002) < 1e-5


def test_growth_reads_negative_decay():
    _, decay = ring.resonance(damped(400e3, -0.001), RATE)
    assert abs(decay + 0.001) < 1e-5


def test_garbled_ring_fails():
    with pytest.raises(record.RecordError):
        ring.resonance(np.ones(10), RATE)
    samples = damped(577e3, 0.0)
    samples[5] = np.inf
    with pytest.raises(record.RecordError):
        ring.resonance(samples, RATE)
    with pytest.raises(record.RecordError):
        ring.resonance(0.9 ** np.arange(100), RATE)


def test_record_analysis_reads_a_synthetic_ring():
    period = 1 / RATE
    time = np.arange(0, 300 * period, 0.25e-9)
    cycle = np.floor(time / period)
    samples = damped(577e3, 0.001, length=300)
    columns = {
        "time": time,
        "clk": np.where((time % period) < period / 2, 1.2, 0.0),
        "v2": samples[cycle.astype(int)],
    }
    frequency, decay, peak = ring.analyse(columns, 1.2)
    assert abs(frequency - 577e3) < 1e3
    assert abs(decay - 0.001) < 1e-4
    with pytest.raises(record.RecordError):
        ring.analyse({name: values[: len(time) // 4] for name, values in columns.items()}, 1.2)
