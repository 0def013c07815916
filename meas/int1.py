import numpy as np

from meas import record, settle

# each case steps -FS then +FS after opposite decisions, the near case deciding its second
# step with the quantizer input just past the lower threshold
CASES = {"large": (31, 32), "near": (38, 39)}
EXPECTED = {31: 1, 32: -1, 38: 1, 39: -1}
NEAR_CYCLE = 39
# The final value is read this long before the 50% fall of p2, ahead of its falling edge. At the
# slow corners the edge starts 0.07 to 0.13 ns before that point, and the summing-node switches
# then step v1 by up to 0.1% of a full step.
FINAL_LEAD = 0.2e-9
# a decision made further than this past either nominal threshold is no near decision; the large
# case itself reaches 73 mV at ff, 105 C, 1.08 V with worst-case passives
NEAR_LIMIT_MV = 75.0
# OTA1's output common mode is judged at the end of every p2 from this cycle on, after the
# common-mode feedback has settled from power-up
CM_FIRST = 20


def phase_window(edges, rises, falls, cycle, name):
    """50% rise and fall of the one phase that rises inside a clock cycle.

    p1 of a cycle starts just after its clock edge, and p2 starts in its second half and ends just
    after the next clock edge.
    """
    start = rises[(rises > edges[cycle]) & (rises < edges[cycle + 1])]
    if len(start) != 1:
        raise record.RecordError(f"cycle {cycle} has no single {name}")
    end = falls[falls > start[0]][:1]
    if len(end) != 1 or end[0] > start[0] + 0.75 * (edges[cycle + 1] - edges[cycle]):
        raise record.RecordError(f"{name} of cycle {cycle} does not end")
    return start[0], end[0]


def clock_and_p2(columns, level):
    """The record's time, the clock's rising edges and the rises and falls of p2."""
    time = record.column(columns, "time")
    edges = record.crossings(time, record.column(columns, "clk"), level, rising=True)
    p2 = record.column(columns, "p2")
    return (time, edges, record.crossings(time, p2, level, rising=True),
            record.crossings(time, p2, level, rising=False))


def analyse(columns, vdd):
    level = vdd / 2
    time, edges, p2_rise, p2_fall = clock_and_p2(columns, level)
    p1_rise = record.crossings(time, record.column(columns, "p1"), level, rising=True)
    lat_rise = record.crossings(time, record.column(columns, "lat"), level, rising=True)
    v1 = record.column(columns, "v1")
    q = record.column(columns, "q")
    yp = record.column(columns, "yp")
    yn = record.column(columns, "yn")
    y_rise = np.sort(np.concatenate([record.crossings(time, yp, level, rising=True),
                                     record.crossings(time, yn, level, rising=True)]))
    cycles = [cycle for pair in CASES.values() for cycle in pair]
    if len(edges) < max(cycles) + 2:
        raise record.RecordError("record ends before the steps")

    results = {}
    for cycle in cycles:
        start, end = phase_window(edges, p2_rise, p2_fall, cycle, "p2")
        # the decision applied during this p2, its input and its time from the latch
        middle = (start + end) / 2
        decision = int(np.interp(middle, time, yp) > level) - int(np.interp(middle, time, yn) > level)
        latch = lat_rise[(lat_rise > edges[cycle]) & (lat_rise < start)]
        if len(latch) != 1:
            raise record.RecordError(f"cycle {cycle} has no single latch edge before its p2")
        decided = y_rise[(y_rise > latch[0]) & (y_rise < end)][:1]
        decide_ns = (decided[0] - latch[0]) * 1e9 if len(decided) else np.nan
        input_mv = float(np.interp(latch[0], time, q)) * 1e3
        time_ns, step = settle.settle_time(time, v1, start, end - FINAL_LEAD)
        # the summer's p1 kick, as the largest move of v1 in the first 2 ns of the next p1,
        # and what is left of it as that p1 ends
        kick_start = p1_rise[p1_rise > end]
        p1_end = kick_start[0] + 0.45 * (edges[cycle + 1] - edges[cycle]) if len(kick_start) else np.inf
        if p1_end > time[-1]:
            raise record.RecordError(f"record ends before the p1 after cycle {cycle}")
        before = np.interp(kick_start[0], time, v1)
        kick = np.abs(v1[(time >= kick_start[0]) & (time <= kick_start[0] + 2e-9)] - before)
        residual = np.interp(p1_end, time, v1) - before
        results[cycle] = {"settle_ns": time_ns * 1e9, "step": step, "decision": decision,
                          "decide_ns": decide_ns, "input_mv": input_mv,
                          "kick_mv": float(np.max(kick)) * 1e3, "residual_mv": residual * 1e3}
    worst = {name: max(results[cycle]["settle_ns"] for cycle in pair) for name, pair in CASES.items()}
    return worst, results


def common_mode_mv(columns, vdd, first=CM_FIRST):
    """Largest |output common mode - VCM| at the end of p2, from cycle first to the last whole p2."""
    time, edges, p2_rise, p2_fall = clock_and_p2(columns, vdd / 2)
    cm = record.column(columns, "cm1")
    ends = []
    for cycle in range(first, len(edges) - 1):
        _, end = phase_window(edges, p2_rise, p2_fall, cycle, "p2")
        ends.append(end - FINAL_LEAD)
    if len(ends) < 2:
        raise record.RecordError("record ends before the common mode is read")
    return record.largest_deviation(time, cm, ends) * 1e3


def check(results):
    for cycle, expected in EXPECTED.items():
        if results[cycle]["decision"] != expected:
            raise record.RecordError(f"cycle {cycle} applied y = {results[cycle]['decision']}, expected {expected}")
    for cycle, values in results.items():
        if not np.isfinite(values["decide_ns"]):
            raise record.RecordError(f"no decision edge in cycle {cycle}")
    if abs(results[NEAR_CYCLE]["input_mv"]) > NEAR_LIMIT_MV:
        raise record.RecordError(f"the near decision saw {results[NEAR_CYCLE]['input_mv']:.1f} mV")


def main():
    columns = record.read_wrdata(record.run_folder() / "settle.txt")
    worst, results = analyse(columns, record.supply())
    check(results)
    for cycle, values in results.items():
        record.emit(f"step{cycle}_v", values["step"])
        record.emit(f"settle{cycle}_ns", values["settle_ns"])
        record.emit(f"decide{cycle}_ns", values["decide_ns"])
        record.emit(f"input{cycle}_mv", values["input_mv"])
        record.emit(f"kick{cycle}_mv", values["kick_mv"])
        record.emit(f"kick{cycle}_residual_mv", values["residual_mv"])
    record.emit("settle_large_ns", worst["large"])
    record.emit("settle_near_ns", worst["near"])
    record.emit("settle_ns", max(worst.values()))
    record.emit("ota1_cm_mv", common_mode_mv(columns, record.supply()))


if __name__ == "__main__":
    record.main_guard(main)
