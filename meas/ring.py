import numpy as np

from meas import record


def prediction(samples, least=8):
    """a1 and a2 of s[n+2] = a1 s[n+1] + a2 s[n] + c, fitted by least squares."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < least:
        raise record.RecordError("ring record too short")
    if not np.all(np.isfinite(samples)):
        raise record.RecordError("ring record has values that are not finite")
    # the constant column absorbs any offset of the ring's centre
    basis = np.column_stack([samples[1:-1], samples[:-2], np.ones(len(samples) - 2)])
    (a1, a2, _), *_ = np.linalg.lstsq(basis, samples[2:], rcond=None)
    return a1, a2


def resonance(samples, sample_rate):
    """Frequency and decay per cycle of a sampled two-pole ring, by least-squares linear prediction."""
    a1, a2 = prediction(samples, least=16)
    if a2 >= 0:
        raise record.RecordError("record is no damped oscillation")
    radius = np.sqrt(-a2)
    cosine = a1 / (2 * radius)
    if abs(cosine) >= 1:
        raise record.RecordError("record is no damped oscillation")
    frequency = np.arccos(cosine) * sample_rate / (2 * np.pi)
    return frequency, 1 - radius


SAMPLE_RATE = 48e6
KICK_CYCLE = 30
SKIP = 3


def analyse(columns, vdd):
    time = record.column(columns, "time")
    edges = record.crossings(time, record.column(columns, "clk"), vdd / 2, rising=True)
    first = KICK_CYCLE + SKIP
    if len(edges) < first + 100:
        raise record.RecordError("ring record shorter than 100 cycles")
    # v2 is read at the end of p2, where int2 has been still for a phase
    v2 = record.sample(time, record.column(columns, "v2"), edges[first:] - 2e-9)
    frequency, decay = resonance(v2, SAMPLE_RATE)
    return frequency, decay, float(np.max(np.abs(v2)))


def main():
    columns = record.read_wrdata(record.run_folder() / "ring.txt")
    frequency, decay, peak = analyse(columns, record.supply())
    record.emit("f0_khz", frequency / 1e3)
    record.emit("decay_pct", decay * 100)
    record.emit("v2_peak_v", peak)


if __name__ == "__main__":
    record.main_guard(main)
