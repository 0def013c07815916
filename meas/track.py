import argparse

import numpy as np

from meas import record, spectrum

FIRST = 30
SAMPLES = 144
TONE_BIN = 3
B1 = 0.5
FULL_SCALE = 0.5


def analyse(columns, vdd, first=FIRST, samples=SAMPLES, tone_bin=TONE_BIN):
    time = record.column(columns, "time")
    edges = record.crossings(time, record.column(columns, "clk"), vdd / 2, rising=True)
    if len(edges) < first + samples + 1:
        raise record.RecordError("record ends before the last sample")
    # p2 of cycle n adds b1 times the x sampled in its p1 to whatever the short reset left on v1,
    # so the sample is the change of v1 from the clock's fall to the end of p2
    falls = record.crossings(time, record.column(columns, "clk"), vdd / 2, rising=False)
    holds = record.next_after(falls, edges[first:first + samples])
    ends = edges[first + 1:first + samples + 1] - 1e-9
    v1 = record.column(columns, "v1")
    sampled = (record.sample(time, v1, ends) - record.sample(time, v1, holds)) / B1
    vin = record.column(columns, "vin")
    sndr = spectrum.sndr_db(sampled, tone_bin, samples // 2 - 1)
    # gain against the tone at the bench input, both by projection on the tone bin
    n = np.arange(samples)
    basis = np.exp(-2j * np.pi * tone_bin * n / samples)
    # a coherent tone's bin magnitude does not depend on where in the cycle it is read
    applied = record.sample(time, vin, edges[first:first + samples])
    gain = abs(np.dot(sampled, basis)) / abs(np.dot(applied, basis))
    return sndr, (gain - 1) * 100, float(np.max(np.abs(sampled))) / FULL_SCALE


def common_mode_mv(columns, vdd, first=FIRST, samples=SAMPLES):
    """Largest |OTA1's output common mode - VCM| at the instants where v1 is read, the ends of p2."""
    time = record.column(columns, "time")
    edges = record.crossings(time, record.column(columns, "clk"), vdd / 2, rising=True)
    if len(edges) < first + samples + 1:
        raise record.RecordError("record ends before the last sample")
    ends = edges[first + 1:first + samples + 1] - 1e-9
    return record.largest_deviation(time, record.column(columns, "cm1"), ends) * 1e3


def main():
    # the short bench of the drawn integrator passes its own record length
    parser = argparse.ArgumentParser()
    parser.add_argument("--first", type=int, default=FIRST)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--bin", type=int, default=TONE_BIN)
    options = parser.parse_args()
    columns = record.read_wrdata(record.run_folder() / "track.txt")
    sndr, gain_error, peak = analyse(columns, record.supply(), options.first, options.samples, options.bin)
    record.emit("sndr_db", sndr)
    record.emit("gain_err_pct", gain_error)
    record.emit("peak_fs", peak)
    record.emit("ota1_cm_mv", common_mode_mv(columns, record.supply(), options.first, options.samples))


if __name__ == "__main__":
    record.main_guard(main)
