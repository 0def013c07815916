import numpy as np
import pytest

from meas import boost, record

VDD = 1.2
PERIOD = 1 / 48e6
STEP = 20e-12
PLATE = 0.55


def synthetic(levels, cycles=12, dips=None, overshoot=0.0, late=None):
    """A record with each plate held at its level under its gate through each high phase of cks.

    levels maps each gate-plate pair to its level, dips maps (pair, cycle) to a dip in the middle
    of that phase, and late maps (gate, cycle) to a delay of that gate's fall."""
    dips = dips or {}
    late = late or {}
    time = np.arange(0, cycles * PERIOD, STEP)
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time - cycle * PERIOD
    high = phase < PERIOD / 2
    columns = {
        "time": time,
        "cks": np.where(high, VDD, 0.0),
        # the complement starts to rise 0.2 ns before the clock falls
        "cksb": np.where((phase >= PERIOD / 2 - 0.2e-9) | (phase < 0.1e-9), VDD, 0.0),
        "vin": np.full_like(time, PLATE),
    }
    rise = 1 - np.exp(-phase / 0.3e-9) + overshoot * (phase / 0.3e-9) * np.exp(1 - phase / 0.3e-9)
    for gate, _ in levels:
        columns[gate] = np.where(high, PLATE + rise, 0.0)
    for (gate, number), delay in late.items():
        held = (cycle == number) & ~high & (phase < PERIOD / 2 + delay)
        columns[gate] = np.where(held, PLATE + 1.0, columns[gate])
    for (gate, plate), level in levels.items():
        drive = level * rise
        for (pair, number), depth in dips.items():
            if pair == (gate, plate):
                drive = drive - depth * ((cycle == number) & (np.abs(phase - PERIOD / 4) < 1e-9))
        columns[plate] = np.where(high, columns[gate] - drive, PLATE)
    return columns


def levels(bsw=0.9, bsw4=0.95):
    found = {("gate_a", "outa"): bsw, ("gate_b", "outb"): bsw}
    found.update({("gate4", f"out{k}"): bsw4 for k in range(4)})
    return found


def risen(level):
    # a drive that rises monotonically reads RISEN_V under its level
    return pytest.approx(level - boost.RISEN_V, abs=2e-3)


def test_known_levels():
    figures = boost.analyse(synthetic(levels(0.9, 0.95)), VDD)
    assert figures["boost_bsw_v"] == risen(0.9)
    assert figures["boost_bsw4_v"] == risen(0.95)


def test_half_the_boost_reads_half():
    figures = boost.analyse(synthetic(levels(0.45, 0.475)), VDD)
    assert figures["boost_bsw_v"] == risen(0.45)
    assert figures["boost_bsw4_v"] == risen(0.475)


def test_overshoot_on_the_rise_is_not_the_figure():
    figures = boost.analyse(synthetic(levels(0.9, 0.95), overshoot=0.15), VDD)
    assert figures["boost_bsw4_v"] == risen(0.95)


def test_dip_inside_the_phase_is_caught_in_either_phase_and_plate():
    for pair, number in ((("gate4", "out0"), 4), (("gate4", "out3"), 9)):
        figures = boost.analyse(synthetic(levels(0.9, 0.95), dips={(pair, number): 0.1}), VDD)
        assert figures["boost_bsw4_v"] == pytest.approx(0.85, abs=2e-3)


def test_lower_switch_of_a_pair_wins_in_both_orders():
    for first, second in ((0.8, 0.9), (0.9, 0.8)):
        record_levels = levels(0.9, 0.95)
        record_levels[("gate_a", "outa")] = first
        record_levels[("gate_b", "outb")] = second
        assert boost.analyse(synthetic(record_levels), VDD)["boost_bsw_v"] == risen(0.8)


def test_turn_off_counts_from_the_complement():
    figures = boost.analyse(synthetic(levels()), VDD)
    # the synthetic gates fall as cks falls, 0.2 ns after cksb rises
    assert figures["off_bsw4_ns"] == pytest.approx(0.2, abs=0.03)
    assert figures["off_bsw_ns"] == pytest.approx(0.2, abs=0.03)


def test_latest_turn_off_wins_in_either_order():
    for early, later in ((3, 8), (8, 3)):
        late = {("gate4", early): 0.5e-9, ("gate4", later): 2.0e-9}
        figures = boost.analyse(synthetic(levels(), late=late), VDD)
        assert figures["off_bsw4_ns"] == pytest.approx(2.2, abs=0.03)
        assert figures["off_bsw_ns"] == pytest.approx(0.2, abs=0.03)
    late = {("gate_a", 5): 1.0e-9, ("gate_b", 6): 1.5e-9}
    assert boost.analyse(synthetic(levels(), late=late), VDD)["off_bsw_ns"] == pytest.approx(1.7, abs=0.03)


def test_gate_that_never_falls_fails():
    columns = synthetic(levels())
    columns["gate4"] = np.full_like(columns["gate4"], PLATE + 1.0)
    with pytest.raises(record.RecordError):
        boost.analyse(columns, VDD)


def test_swapped_clock_reads_the_off_phase():
    columns = synthetic(levels(0.9, 0.95))
    columns["cks"], columns["cksb"] = columns["cksb"], columns["cks"]
    figures = boost.analyse(columns, VDD)
    assert figures["boost_bsw4_v"] < 0


def test_swapped_sign_reads_negative():
    columns = synthetic(levels(0.9, 0.95))
    spans = boost.phases(columns["time"], columns["cks"], columns["cksb"], VDD)
    assert boost.least_boost(columns["out0"], columns["gate4"], spans) < -0.9


def test_short_or_garbled_records_fail(tmp_path):
    columns = synthetic(levels(), cycles=6)
    with pytest.raises(record.RecordError):
        boost.analyse(columns, VDD)
    columns = synthetic(levels())
    del columns["gate4"]
    with pytest.raises(record.RecordError):
        boost.analyse(columns, VDD)
    columns = synthetic(levels())
    columns["cks"] = np.zeros_like(columns["cks"])
    with pytest.raises(record.RecordError):
        boost.analyse(columns, VDD)
    with pytest.raises(record.RecordError):
        record.read_wrdata(tmp_path / "boost.txt")
    (tmp_path / "boost.txt").write_text("time cks\n0 0\n1e-9 nan\n2e-9 1.2\n")
    with pytest.raises(record.RecordError):
        record.read_wrdata(tmp_path / "boost.txt")
