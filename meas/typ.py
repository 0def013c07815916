import numpy as np

from meas import loop, record, spectrum

WARM_UP = 64
SAMPLES = 1024
TONE_BIN = 5
SAMPLE_RATE = 48e6
BAND = 1e6
FULL_SCALE = 0.5


def symbols(columns, vdd):
    """x over the warm-up and the record, in FS, the recorded y, and the time of the first recorded edge."""
    time = record.column(columns, "time")
    level = vdd / 2
    edges = record.crossings(time, record.column(columns, "clk"), level, rising=True)
    falls = record.crossings(time, record.column(columns, "clk"), level, rising=False)
    releases = record.crossings(time, record.column(columns, "int_rst"), level, rising=False)
    if len(releases) == 0:
        raise record.RecordError("int_rst never fell")
    released = np.nonzero(edges <= releases[0])[0]
    if len(released) == 0:
        raise record.RecordError("int_rst fell before the first clock edge")
    first = released[-1] + WARM_UP
    last = first + SAMPLES
    if last + 1 > len(edges):
        raise record.RecordError("record ends before the last sample")

    # y of cycle n is latched at the end of its p1 and read before edge n + 1
    before = edges[first + 1:last + 1] - 0.5e-9
    dp = record.sample(time, record.column(columns, "dp"), before) > level
    dn = record.sample(time, record.column(columns, "dn"), before) > level
    if np.any(dp & dn):
        raise record.RecordError("dp and dn high together")
    y = dp.astype(float) - dn.astype(float)

    # x of cycle n is sampled as p1 ends, at the clock's falling edge
    # the ideal loop runs through the same warm-up
    start = released[-1]
    instants = record.next_after(falls, edges[start:last])
    x = record.sample(time, record.column(columns, "vin"), instants) / FULL_SCALE
    return x, y, edges[first]


def analyse(columns, vdd):
    x, y, recorded = symbols(columns, vdd)
    band_bins = spectrum.band_bin(SAMPLES, SAMPLE_RATE, BAND)
    sndr = spectrum.sndr_db(y, TONE_BIN, band_bins)
    ideal = spectrum.sndr_db(loop.ideal(x)[WARM_UP:], TONE_BIN, band_bins)

    time = record.column(columns, "time")
    running = time >= recorded
    v1 = record.column(columns, "v1")[running]
    v2 = record.column(columns, "v2")[running]
    reset_level = record.column(columns, "int_rst")[running]
    return {
        "sndr_db": sndr,
        "ideal_sndr_db": ideal,
        "loss_db": ideal - sndr,
        "v1_peak_v": float(np.max(np.abs(v1))),
        "v2_peak_v": float(np.max(np.abs(v2))),
        "int_rst_max_v": float(np.max(reset_level)),
        "x_peak_fs": float(np.max(np.abs(x[WARM_UP:]))),
    }


def main():
    columns = record.read_wrdata(record.run_folder() / "typ.txt")
    for name, value in analyse(columns, record.supply()).items():
        record.emit(name, value)


if __name__ == "__main__":
    record.main_guard(main)
