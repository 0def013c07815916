import numpy as np
import pytest

from meas import record, settle


def exponential(step, tau, start=1e-9, end=11e-9):
    time = np.linspace(0, end, 20001)
    signal = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, signal


def test_first_order_settles_in_seven_time_constants():
    for step in (0.5, -0.25):
        time, signal = exponential(step, 1e-9)
        value, measured_step = settle.settle_time(time, signal, 1e-9, 11e-9 + 0 * 0)
        # the final value is taken at the window's end, 10 tau on, so the band is reached near 6.9 tau
        assert abs(value - 6.9e-9) < 0.15e-9
        assert np.sign(measured_step) == np.sign(step)


def test_slower_circuit_reads_longer():
    fast = settle.settle_time(*exponential(0.5, 0.5e-9), 1e-9, 11e-9)[0]
    slow = settle.settle_time(*exponential(0.5, 1e-9), 1e-9, 11e-9)[0]
    assert 1.8 < slow / fast < 2.2


def test_no_step_or_no_points_fails():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(record.RecordError):
        settle.settle_time(time, np.zeros(100), 1e-9, 9e-9)
    with pytest.raises(record.RecordError):
        settle.settle_time(time, time, 5e-9, 5.01e-9)
