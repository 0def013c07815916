import numpy as np

from meas import record, settle

# cycles 31 and 32 after the clock starts carry the -FS and +FS steps
STEP_CYCLES = (31, 32)
EXPECTED = {31: 1, 32: -1}


def analyse(columns, vdd):
    time = record.column(columns, "time")
    level = vdd / 2
    edges = record.crossings(time, record.column(columns, "clk"), level, rising=True)
    p2 = record.column(columns, "p2")
    p2_rise = record.crossings(time, p2, level, rising=True)
    p2_fall = record.crossings(time, p2, level, rising=False)
    p1_rise = record.crossings(time, record.column(columns, "p1"), level, rising=True)
    v1 = record.column(columns, "v1")
    yp = record.column(columns, "yp")
    yn = record.column(columns, "yn")
    if len(edges) < max(STEP_CYCLES) + 2:
        raise record.RecordError("record ends before the steps")

    worst = None
    results = {}
    for cycle in STEP_CYCLES:
        # p2 of a cycle starts in its second half and ends just after the next clock edge
        start = p2_rise[(p2_rise > edges[cycle]) & (p2_rise < edges[cycle + 1])]
        if len(start) != 1:
            raise record.RecordError(f"cycle {cycle} has no single p2")
        end = p2_fall[p2_fall > start[0]][:1]
        if len(end) != 1 or end[0] > start[0] + 0.75 * (edges[cycle + 1] - edges[cycle]):
            raise record.RecordError(f"p2 of cycle {cycle} does not end")
        # the decision applied during this p2
        middle = (start[0] + end[0]) / 2
        decision = int(np.interp(middle, time, yp) > level) - int(np.interp(middle, time, yn) > level)
        time_ns, step = settle.settle_time(time, v1, start[0], end[0] - 0.05e-9)
        # the summer's p1 kick, as the largest move of v1 in the first 2 ns of the next p1,
        # and what is left of it as that p1 ends
        kick_start = p1_rise[p1_rise > end[0]]
        p1_end = kick_start[0] + 0.45 * (edges[cycle + 1] - edges[cycle]) if len(kick_start) else np.inf
        if p1_end > time[-1]:
            raise record.RecordError(f"record ends before the p1 after cycle {cycle}")
        before = np.interp(kick_start[0], time, v1)
        kick = np.abs(v1[(time >= kick_start[0]) & (time <= kick_start[0] + 2e-9)] - before)
        residual = np.interp(p1_end, time, v1) - before
        results[cycle] = (time_ns * 1e9, step, decision, float(np.max(kick)) * 1e3, residual * 1e3)
        if worst is None or time_ns * 1e9 > worst:
            worst = time_ns * 1e9
    return worst, results


def main():
    columns = record.read_wrdata(record.run_folder() / "settle.txt")
    worst, results = analyse(columns, record.supply())
    for cycle, (time_ns, step, decision, kick_mv, residual_mv) in results.items():
        if decision != EXPECTED[cycle]:
            raise record.RecordError(f"cycle {cycle} applied y = {decision}, expected {EXPECTED[cycle]}")
        record.emit(f"step{cycle}_v", step)
        record.emit(f"kick{cycle}_mv", kick_mv)
        record.emit(f"kick{cycle}_residual_mv", residual_mv)
    record.emit("settle_ns", worst)


if __name__ == "__main__":
    record.main_guard(main)
