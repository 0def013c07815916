import numpy as np

from meas import record


def settle_time(time, signal, start, end, tolerance=1e-3):
    """Time from start to the last exit from a band of tolerance times the step around the final value."""
    time = np.asarray(time)
    signal = np.asarray(signal)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 4:
        raise record.RecordError("too few points in the settling window")
    initial = np.interp(start, time, signal)
    final = np.interp(end, time, signal)
    step = final - initial
    if step == 0:
        raise record.RecordError("no step in the settling window")
    band = abs(step) * tolerance
    window_time = time[inside]
    outside = np.abs(signal[inside] - final) > band
    if not np.any(outside):
        return 0.0, step
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(window_time):
        return end - start, step
    # interpolate the exit between the last point outside and the first inside
    t0, t1 = window_time[last], window_time[last + 1]
    e0 = abs(signal[inside][last] - final) - band
    e1 = abs(signal[inside][last + 1] - final) - band
    exit_time = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return exit_time - start, step
