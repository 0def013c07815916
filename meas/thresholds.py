import numpy as np

from meas import record

T = 0.75


def cmim(width, length):
    """Capacitance in fF of a kit cmim of the given size in um."""
    return 1.5 * width * length + 0.04 * 2 * (width + length)


# summer as drawn, in fF
C0 = cmim(5.72, 5.72)
C1 = 2 * cmim(5.72, 5.72)
C2 = cmim(5.72, 5.72) + cmim(5.72, 5.657)
# both comparator inputs, the reset switch and the wire at qp, taken from a nominal run at tt
CIN = 50.0
A0 = C0 / (C0 + C1 + C2 + CIN)


def decisions(time, x, lat, yp, yn, supply, vdd):
    """One row per lat pulse: x at the rising edge of lat, and yp and yn as held while lat is high.

    Pulses that begin before the supply has settled are start-up and are skipped.
    """
    level = vdd / 2
    rises = record.crossings(time, lat, level, rising=True)
    falls = record.crossings(time, lat, level, rising=False)
    rows = []
    for rise in rises:
        if record.sample(time, supply, rise) < 0.98 * vdd:
            continue
        after = falls[falls > rise]
        if len(after) == 0:
            break
        window = (time >= rise) & (time <= after[0])
        if np.count_nonzero(window) < 2:
            raise record.RecordError(f"too few points while lat is high at {rise:.4g} s")
        up = np.max(yp[window]) > level
        down = np.max(yn[window]) > level
        if up and down:
            raise record.RecordError(f"yp and yn both high at {rise:.4g} s")
        rows.append((record.sample(time, x, rise), up, down))
    return rows


def trip_point(x, high):
    """Input where a decision changes, as the midpoint of the best split of the sorted decisions.

    high holds the decisions that are expected above the trip point.
    """
    order = np.argsort(x)
    x = np.asarray(x)[order]
    high = np.asarray(high, dtype=bool)[order]
    if len(x) < 4:
        raise record.RecordError("fewer than four decisions on the ramp")
    if high.all() or not high.any():
        raise record.RecordError("the ramp does not cross the threshold")
    # errors for a split after index k: highs below plus lows above
    highs_below = np.concatenate(([0], np.cumsum(high)))
    lows_above = np.concatenate((np.cumsum((~high)[::-1])[::-1], [0]))
    errors = highs_below + lows_above
    split = int(np.argmin(errors[1:-1])) + 1
    return 0.5 * (x[split - 1] + x[split])


def trip_points(rows):
    """Inputs where the upper and the lower decision change, from the rows of both ramps."""
    x = np.array([row[0] for row in rows])
    up = np.array([row[1] for row in rows])
    down = np.array([row[2] for row in rows])
    positive = x > 0
    if np.any(up[~positive]) or np.any(down[positive]):
        raise record.RecordError("a decision of the wrong sign on the ramp")
    return trip_point(x[positive], up[positive]), trip_point(x[~positive], ~down[~positive])


def thresholds(rows, vref, a0=A0):
    """Upper and lower thresholds at qp - qn and their offsets from +-t a0 vref, in volts."""
    upper_x, lower_x = trip_points(rows)
    upper = a0 * upper_x
    lower = a0 * lower_x
    nominal = T * a0 * vref
    return upper, lower, upper - nominal, lower + nominal


def main():
    vdd = record.supply()
    columns = record.read_wrdata(record.run_folder() / "thresholds.txt")
    time = record.column(columns, "time")
    rows = decisions(time, record.column(columns, "x"), record.column(columns, "lat"),
                     record.column(columns, "yp"), record.column(columns, "yn"), record.column(columns, "supply"), vdd)
    vref = float(np.median(record.column(columns, "vref")[time > time[-1] / 2]))
    if not 0.3 < vref < 0.7:
        raise record.RecordError(f"reference {vref:.4g} V is off")
    upper, lower, upper_offset, lower_offset = thresholds(rows, vref)
    record.emit("upper_mv", 1e3 * upper_offset)
    record.emit("lower_mv", 1e3 * lower_offset)
    record.emit("upper_th_mv", 1e3 * upper)
    record.emit("lower_th_mv", 1e3 * lower)


if __name__ == "__main__":
    record.main_guard(main)
