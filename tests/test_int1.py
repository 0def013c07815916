import numpy as np
import pytest

from meas import int1, record

VDD = 1.2
PERIOD = 1 / 48e6
STEP = 20e-12


def synthetic(tau=1e-9, swap=False):
    """Clocks and v1 of the settling bench: v1 steps by -0.5 V in cycle 31 and +0.5 V in cycle 32."""
    cycles = 35
    # the clock starts low, so its first rising edge is cycle 0
    time = np.arange(-0.25 * PERIOD, cycles * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    cycle = np.floor(time / PERIOD).astype(int)
    p1 = np.where((phase > 0.02) & (phase < 0.48), VDD, 0.0)
    p2 = np.where((phase > 0.52) & (phase < 0.98), VDD, 0.0)
    clk = np.where(phase < 0.5, VDD, 0.0)
    levels = {31: -0.25, 32: 0.25}
    v1 = np.full_like(time, 0.25)
    for k, level in levels.items():
        start = (k + 0.52) * PERIOD
        previous = 0.25 if k == 31 else -0.25
        after = time >= start
        v1[after] = level + (previous - level) * np.exp(-(time[after] - start) / tau)
    yp = np.where((cycle == 31) & (phase > 0.5), VDD, 0.0)
    yn = np.where((cycle == 32) & (phase > 0.5), VDD, 0.0)
    if swap:
        yp, yn = yn, yp
    return {"time": time, "clk": clk, "p1": p1, "p2": p2, "v1": v1, "yp": yp, "yn": yn}


def test_first_order_settling_reads_its_time_constants():
    worst, results = int1.analyse(synthetic(tau=1e-9), VDD)
    # 0.1% of the step is reached after ln(1000) time constants, read against the value at the end of p2
    assert abs(worst - 6.91) < 0.1
    assert results[31][2] == 1 and results[32][2] == -1
    assert results[31][1] < -0.49 and results[32][1] > 0.49


def test_slower_step_is_the_worst_in_either_cycle():
    fast, _ = int1.analyse(synthetic(tau=0.5e-9), VDD)
    slow, _ = int1.analyse(synthetic(tau=1e-9), VDD)
    assert 1.8 < slow / fast < 2.2


def test_decisions_are_read_with_their_sign():
    _, results = int1.analyse(synthetic(swap=True), VDD)
    assert results[31][2] == -1 and results[32][2] == 1


def test_short_record_fails():
    columns = synthetic()
    cut = int(32.6 * PERIOD / STEP)
    with pytest.raises(record.RecordError):
        int1.analyse({name: values[:cut] for name, values in columns.items()}, VDD)
