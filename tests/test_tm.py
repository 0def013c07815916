import numpy as np
import pytest

from meas import record, tm

VDD = 1.2
PERIOD = 1 / 48e6
STEP = 0.25e-9


def synthetic(tests):
    """A record of the test-mode signals: tests is a list of (code, symbols) in the order run."""
    cycles_per_test = 200
    cycles = 20 + cycles_per_test * len(tests)
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    columns = {"time": time, "clk": np.where(phase < 0.5, VDD, 0.0)}
    names = ["dp", "dn", "tm_en", "tm_sel1", "tm_sel0", "int_rst", "done", "passed"]
    for name in names:
        columns[name] = np.zeros_like(time)
    cycle = np.floor(time / PERIOD).astype(int)
    for index, (code, symbols) in enumerate(tests):
        begin = 10 + index * cycles_per_test
        enabled = (cycle >= begin) & (cycle < begin + cycles_per_test - 10)
        columns["tm_en"][enabled] = VDD
        columns["tm_sel1"][(cycle >= begin - 5) & (cycle < begin + cycles_per_test - 5)] = VDD * code[0]
        columns["tm_sel0"][(cycle >= begin - 5) & (cycle < begin + cycles_per_test - 5)] = VDD * code[1]
        # int_rst rises two cycles after tm_en and falls four later, 0.3 ns after the edge
        release = begin + 6
        held = (time >= (begin + 2) * PERIOD + 0.3e-9) & (time < release * PERIOD + 0.3e-9)
        columns["int_rst"][held] = VDD
        # decisions change 1 ns after the edge and are taken at the next one
        for k, symbol in enumerate(symbols):
            edge = release + tm.WAIT_CYCLES + 1 + k
            valid = (time >= (edge - 1) * PERIOD + 1e-9) & (time < edge * PERIOD + 1e-9)
            if symbol > 0:
                columns["dp"][valid] = VDD
            elif symbol < 0:
                columns["dn"][valid] = VDD
        finish = release + tm.WAIT_CYCLES + tm.SUM_CYCLES + 2
        columns["done"][enabled & (cycle >= finish)] = VDD
        columns["passed"][enabled & (cycle >= finish)] = VDD
    return columns


def pattern(total):
    symbols = np.zeros(tm.SUM_CYCLES, dtype=int)
    symbols[: abs(total)] = np.sign(total)
    return symbols


def test_sums_of_known_patterns():
    columns = synthetic([((0, 0), pattern(1)), ((0, 1), pattern(62)), ((1, 0), pattern(-67))])
    results = tm.analyse(columns, VDD)
    assert [(fraction, total) for fraction, total, _ in results] == [(0.0, 1), (0.5, 62), (-0.5, -67)]
    assert all(logic_pass for _, _, logic_pass in results)


def test_worst_error_is_found_in_either_order():
    for order in ([((0, 1), pattern(61)), ((1, 0), pattern(-64)), ((0, 0), pattern(0))],
                  [((0, 0), pattern(0)), ((1, 0), pattern(-64)), ((0, 1), pattern(61))]):
        results = tm.analyse(synthetic(order), VDD)
        worst = max(tm.error_pct(total, fraction) for fraction, total, _ in results)
        assert abs(worst - 3 / 128 * 100) < 1e-9


def test_sign_of_minus_fraction():
    results = tm.analyse(synthetic([((0, 0), pattern(0)), ((0, 1), pattern(64)), ((1, 0), pattern(64))]), VDD)
    errors = {fraction: tm.error_pct(total, fraction) for fraction, total, _ in results}
    assert errors[-0.5] == 100.0
    assert errors[0.5] == 0.0


def test_missing_fraction_or_short_record_fails():
    with pytest.raises(record.RecordError):
        tm.check_fractions(tm.analyse(synthetic([((0, 0), pattern(0)), ((0, 1), pattern(64))]), VDD))
    columns = synthetic([((0, 0), pattern(0)), ((0, 1), pattern(64)), ((1, 0), pattern(-64))])
    cut = len(columns["time"]) - int(150 * PERIOD / STEP)
    with pytest.raises(record.RecordError):
        tm.analyse({name: values[:cut] for name, values in columns.items()}, VDD)
    del columns["done"]
    with pytest.raises(record.RecordError):
        tm.analyse(columns, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tm.txt"
    with pytest.raises(record.RecordError):
        record.read_wrdata(path)
    path.write_text(" time v(clk)\n 0 0\n 1e-9 1.2\n 2e-9 oops\n")
    with pytest.raises(record.RecordError):
        record.read_wrdata(path)
    path.write_text(" time v(clk)\n 0 0\n 1e-9 1.2\n 2e-9\n")
    with pytest.raises(record.RecordError):
        record.read_wrdata(path)


def test_both_decisions_count_only_inside_the_window():
    columns = synthetic([((0, 0), pattern(0)), ((0, 1), pattern(64)), ((1, 0), pattern(-64))])
    # both latches high at power-up, long before any test, are not a measurement
    early = columns["time"] < 2 * PERIOD
    columns["dp"][early] = VDD
    columns["dn"][early] = VDD
    assert [total for _, total, _ in tm.analyse(columns, VDD)] == [0, 64, -64]
    inside = (columns["time"] > 40 * PERIOD) & (columns["time"] < 41 * PERIOD)
    columns["dp"][inside] = VDD
    columns["dn"][inside] = VDD
    with pytest.raises(record.RecordError):
        tm.analyse(columns, VDD)


def test_match_is_the_worst_fraction_in_either_order():
    transistor = {0.0: 1, 0.5: 64, -0.5: -63}
    for model in ({0.0: 0, 0.5: 64, -0.5: -66}, {0.0: -2, 0.5: 64, -0.5: -63}, {0.0: 1, 0.5: 61, -0.5: -63}):
        assert tm.match_pct(transistor, model) == pytest.approx(3 / 128 * 100)
        assert tm.match_pct(model, transistor) == pytest.approx(3 / 128 * 100)
    assert tm.match_pct(transistor, dict(transistor)) == 0


def test_match_of_the_recorded_sums():
    # tt sums of the check of commit 948632f against the ideal loop's 0, +63 and -63
    assert tm.match_pct({0.0: 1, 0.5: 64, -0.5: -63}, {0.0: 0, 0.5: 63, -0.5: -63}) == pytest.approx(0.78125)


def test_match_without_every_fraction_fails():
    with pytest.raises(record.RecordError):
        tm.match_pct({0.0: 1, 0.5: 64}, {0.0: 0, 0.5: 64})
    with pytest.raises(record.RecordError):
        tm.match_pct({0.0: 1, 0.5: 64, -0.5: -63}, {0.0: 0, 0.5: 64, 0.25: -64})
