import numpy as np
import pytest

from meas import loop, record, typ

VDD = 1.2
PERIOD = 1 / 48e6
STEP = 1e-9
RELEASE_EDGE = 5


def synthetic(amplitude=0.5 * 10 ** (-3 / 20)):
    cycles = RELEASE_EDGE + typ.WARM_UP + typ.SAMPLES + 4
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    cycle = np.floor(time / PERIOD).astype(int)
    frequency = typ.TONE_BIN / typ.SAMPLES / PERIOD
    vin = amplitude * np.sin(2 * np.pi * frequency * time)
    # x of cycle n is taken at the falling edge, (n + 0.5) periods in
    x = amplitude * np.sin(2 * np.pi * frequency * (np.arange(cycles) + 0.5) * PERIOD) / typ.FULL_SCALE
    y = np.zeros(cycles)
    y[RELEASE_EDGE - 1:] = loop.ideal(x[RELEASE_EDGE - 1:])
    # the decision of cycle n shows from 2 ns after its falling edge to the same point a cycle later
    shown = np.clip(np.floor((time - 0.5 * PERIOD - 2e-9) / PERIOD).astype(int), 0, cycles - 1)
    return {
        "time": time,
        "clk": np.where(phase < 0.5, VDD, 0.0),
        "dp": np.where(y[shown] > 0, VDD, 0.0),
        "dn": np.where(y[shown] < 0, VDD, 0.0),
        "vin": vin,
        "v1": 0.2 * np.sin(2 * np.pi * 3e6 * time),
        "v2": -0.45 * np.cos(2 * np.pi * 2e6 * time),
        "int_rst": np.where(time < (RELEASE_EDGE - 1) * PERIOD + 0.3e-9, VDD, 0.0),
    }


def test_record_of_the_ideal_loop_reads_the_ideal_figure():
    result = typ.analyse(synthetic(), VDD)
    assert abs(result["sndr_db"] - result["ideal_sndr_db"]) < 0.5
    assert result["loss_db"] == pytest.approx(result["ideal_sndr_db"] - result["sndr_db"])
    assert 55 < result["ideal_sndr_db"] < 68
    assert abs(result["x_peak_fs"] - 10 ** (-3 / 20)) < 0.01
    assert abs(result["v1_peak_v"] - 0.2) < 0.01
    assert abs(result["v2_peak_v"] - 0.45) < 0.01
    assert result["int_rst_max_v"] == 0.0


def test_quarter_scale_tone_reads_quarter_scale():
    low = typ.analyse(synthetic(amplitude=0.125), VDD)
    assert abs(low["x_peak_fs"] - 0.25) < 0.01
    assert low["ideal_sndr_db"] < typ.analyse(synthetic(), VDD)["ideal_sndr_db"] - 3


def test_missing_or_short_record_fails():
    columns = synthetic()
    del columns["int_rst"]
    with pytest.raises(record.RecordError):
        typ.analyse(columns, VDD)
    columns = synthetic()
    cut = len(columns["time"]) - int(10 * PERIOD / STEP)
    with pytest.raises(record.RecordError):
        typ.analyse({name: values[:cut] for name, values in columns.items()}, VDD)
    columns = synthetic()
    columns["dn"] = columns["dp"]
    with pytest.raises(record.RecordError):
        typ.analyse(columns, VDD)


def test_lost_symbols_show_as_implementation_loss():
    columns = synthetic()
    # every eighth decision of the record is dropped to zero
    cycle = np.floor(columns["time"] / PERIOD).astype(int)
    dropped = (cycle % 8 == 3) & (cycle > RELEASE_EDGE + typ.WARM_UP)
    columns["dp"] = np.where(dropped, 0.0, columns["dp"])
    columns["dn"] = np.where(dropped, 0.0, columns["dn"])
    result = typ.analyse(columns, VDD)
    assert result["loss_db"] > 3
    assert result["sndr_db"] < result["ideal_sndr_db"] - 3
