import numpy as np

from meas import record


def window(time, signal, start, end):
    """The points from start to end, and the signal's values at both ends."""
    time = np.asarray(time)
    signal = np.asarray(signal)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 4:
        raise record.RecordError("too few points in the settling window")
    initial = np.interp(start, time, signal)
    final = np.interp(end, time, signal)
    if final == initial:
        raise record.RecordError("no step in the settling window")
    return time[inside], signal[inside], initial, final


def settle_time(time, signal, start, end, tolerance=1e-3):
    """Time from start to the last exit from a band of tolerance times the step around the final value."""
    window_time, window_signal, initial, final = window(time, signal, start, end)
    step = final - initial
    band = abs(step) * tolerance
    outside = np.abs(window_signal - final) > band
    if not np.any(outside):
        return 0.0, step
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(window_time):
        return end - start, step
    # interpolate the exit between the last point outside and the first inside
    t0, t1 = window_time[last], window_time[last + 1]
    e0 = abs(window_signal[last] - final) - band
    e1 = abs(window_signal[last + 1] - final) - band
    exit_time = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return exit_time - start, step
