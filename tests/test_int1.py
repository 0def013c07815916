import numpy as np
import pytest

from meas import int1, record

VDD = 1.2
PERIOD = 1 / 48e6
STEP = 20e-12
LEVELS = {31: -0.25, 32: 0.25, 38: -0.25, 39: 0.25}


def synthetic(taus=None, decide=None, near_mv=-50.0, swap=False, glitch=0.0):
    """Clocks, decisions and v1 of the settling bench, v1 stepping by 0.5 V in each step cycle."""
    taus = {cycle: 1e-9 for cycle in LEVELS} | (taus or {})
    decide = {cycle: 1e-9 for cycle in LEVELS} | (decide or {})
    cycles = 42
    # the clock starts low, so its first rising edge is cycle 0
    time = np.arange(-0.25 * PERIOD, cycles * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    cycle = np.floor(time / PERIOD).astype(int)
    p1 = np.where((phase > 0.02) & (phase < 0.48), VDD, 0.0)
    # p2 falls over 0.01 of a period (0.2 ns), as it does at the slow corners
    p2 = VDD * np.clip(np.minimum((phase - 0.518) / 0.002, (0.98 - phase) / 0.01), 0, 1)
    lat = np.where((phase > 0.49) & (phase < 0.99), VDD, 0.0)
    clk = np.where(phase < 0.5, VDD, 0.0)
    v1 = np.full_like(time, 0.25)
    previous = 0.25
    for k, level in LEVELS.items():
        start = (k + 0.52) * PERIOD
        after = time >= start
        v1[after] = level + (previous - level) * np.exp(-(time[after] - start) / taus[k])
        previous = level
    # v1 steps as the summing-node switches open during the fall of p2
    v1 += glitch * ((phase > 0.971) & (phase < 0.99))
    yp = np.zeros_like(time)
    yn = np.zeros_like(time)
    q = np.where(cycle % 2 == 0, 0.2, -0.2)
    for k in LEVELS:
        on = (cycle == k) & (time > (k + 0.49) * PERIOD + decide[k]) & (phase > 0.49)
        if LEVELS[k] < 0:
            yp[on] = VDD
        else:
            yn[on] = VDD
    q[cycle == int1.NEAR_CYCLE] = near_mv * 1e-3
    if swap:
        yp, yn = yn, yp
    return {"time": time, "clk": clk, "p1": p1, "p2": p2, "lat": lat, "q": q, "v1": v1, "yp": yp, "yn": yn}


def test_first_order_settling_reads_its_time_constants():
    worst, results = int1.analyse(synthetic(), VDD)
    # 0.1% of the step is reached near ln(1000) time constants, read against the value as p2 starts to fall
    assert abs(worst["large"] - 6.85) < 0.1 and abs(worst["near"] - 6.85) < 0.1
    int1.check(results)
    assert results[31]["step"] < -0.49 and results[32]["step"] > 0.49


def test_step_while_p2_falls_is_outside_the_window():
    clean, _ = int1.analyse(synthetic(), VDD)
    kicked, _ = int1.analyse(synthetic(glitch=2e-3), VDD)
    assert abs(kicked["large"] - clean["large"]) < 0.05 and abs(kicked["near"] - 6.85) < 0.1


def test_each_case_takes_its_slower_step_in_either_order():
    worst, _ = int1.analyse(synthetic(taus={39: 1e-9, 31: 0.5e-9, 32: 0.5e-9, 38: 0.5e-9}), VDD)
    assert 1.8 < worst["near"] / worst["large"] < 2.2
    worst, _ = int1.analyse(synthetic(taus={32: 1e-9, 31: 0.5e-9, 38: 0.5e-9, 39: 0.5e-9}), VDD)
    assert 1.8 < worst["large"] / worst["near"] < 2.2


def test_decision_time_and_input_are_read():
    _, results = int1.analyse(synthetic(decide={39: 1.6e-9}), VDD)
    assert abs(results[39]["decide_ns"] - 1.6) < 0.05
    assert abs(results[32]["decide_ns"] - 1.0) < 0.05
    assert abs(results[39]["input_mv"] + 50.0) < 0.5


def test_swapped_decisions_fail():
    _, results = int1.analyse(synthetic(swap=True), VDD)
    assert results[31]["decision"] == -1
    with pytest.raises(record.RecordError):
        int1.check(results)


def test_near_decision_far_from_threshold_fails():
    _, results = int1.analyse(synthetic(near_mv=-120.0), VDD)
    with pytest.raises(record.RecordError):
        int1.check(results)


def test_short_record_fails():
    columns = synthetic()
    cut = int(39.6 * PERIOD / STEP)
    with pytest.raises(record.RecordError):
        int1.analyse({name: values[:cut] for name, values in columns.items()}, VDD)


def with_common_mode(columns, levels, default=-0.01):
    """cm1 stepping to each cycle's level 2 ns into its p2, with a 0.2 V spike early in every p2."""
    time = columns["time"]
    phase = (time % PERIOD) / PERIOD
    cycle = np.floor(time / PERIOD).astype(int)
    cm = np.full_like(time, default)
    for k, level in levels.items():
        cm[(cycle == k) & (phase > 0.6)] = level
        cm[(cycle == k + 1) & (phase < 0.6)] = level
    cm[(phase > 0.53) & (phase < 0.55)] = 0.2
    return columns | {"cm1": cm}


def test_common_mode_reads_the_end_of_each_p2():
    assert abs(int1.common_mode_mv(with_common_mode(synthetic(), {}), VDD) - 10.0) < 0.01
    assert abs(int1.common_mode_mv(with_common_mode(synthetic(), {}, default=0.04), VDD) - 40.0) < 0.01


def test_common_mode_takes_the_larger_deviation_of_either_sign_in_either_order():
    for levels in ({25: 0.012, 33: -0.025}, {25: -0.025, 33: 0.012}, {25: 0.025, 33: -0.012}):
        assert abs(int1.common_mode_mv(with_common_mode(synthetic(), levels), VDD) - 25.0) < 0.01


def test_common_mode_before_it_settles_is_not_judged():
    columns = with_common_mode(synthetic(), {int1.CM_FIRST - 2: -0.3})
    assert abs(int1.common_mode_mv(columns, VDD) - 10.0) < 0.01
    columns = with_common_mode(synthetic(), {int1.CM_FIRST: -0.3})
    assert abs(int1.common_mode_mv(columns, VDD) - 300.0) < 0.01


def test_common_mode_missing_or_cut_fails():
    with pytest.raises(record.RecordError):
        int1.common_mode_mv(synthetic(), VDD)
    columns = with_common_mode(synthetic(), {})
    cut = int((int1.CM_FIRST + 1.5) * PERIOD / STEP)
    with pytest.raises(record.RecordError):
        int1.common_mode_mv({name: values[:cut] for name, values in columns.items()}, VDD)
