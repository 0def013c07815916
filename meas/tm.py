import numpy as np

from meas import deck, record
from model import blocks, loop

WAIT_CYCLES = 12
SUM_CYCLES = 128
FRACTIONS = {(0, 0): 0.0, (0, 1): 0.5, (1, 0): -0.5}


def symbol_sum(edges, dp, dn, release_time):
    """Sum of dp - dn over the logic's window, counted from the edge that released int_rst."""
    edges = np.asarray(edges)
    released = np.nonzero(edges <= release_time)[0]
    if len(released) == 0:
        raise record.RecordError("int_rst fell before the first clock edge")
    first = released[-1] + WAIT_CYCLES + 1
    last = first + SUM_CYCLES
    if last > len(edges):
        raise record.RecordError("record ends inside the summing window")
    if np.any(dp[first:last] & dn[first:last]):
        raise record.RecordError("dp and dn high together in the summing window")
    return int(np.sum(dp[first:last]) - np.sum(dn[first:last]))


def error_pct(total, fraction):
    return abs(total / SUM_CYCLES - fraction) * 100


def analyse(columns, vdd):
    time = record.column(columns, "time")
    level = vdd / 2
    clock = record.column(columns, "clk")
    edges = record.crossings(time, clock, level, rising=True)
    # dp and dn are read just before each edge, where the logic takes them
    before = edges - 0.5e-9
    dp = record.sample(time, record.column(columns, "dp"), before) > level
    dn = record.sample(time, record.column(columns, "dn"), before) > level

    starts = record.crossings(time, record.column(columns, "tm_en"), level, rising=True)
    releases = record.crossings(time, record.column(columns, "int_rst"), level, rising=False)
    dones = record.crossings(time, record.column(columns, "done"), level, rising=True)
    select_high = record.column(columns, "tm_sel1")
    select_low = record.column(columns, "tm_sel0")
    passes = record.column(columns, "passed")

    results = []
    for start in starts:
        code = (int(record.sample(time, select_high, start) > level),
                int(record.sample(time, select_low, start) > level))
        if code not in FRACTIONS:
            raise record.RecordError(f"test at {start:.3e} s has no valid selection {code}")
        later = releases[releases > start]
        if len(later) == 0:
            raise record.RecordError(f"test at {start:.3e} s never released int_rst")
        total = symbol_sum(edges, dp, dn, later[0])
        finished = dones[dones > start]
        if len(finished) == 0:
            raise record.RecordError(f"test at {start:.3e} s never raised done")
        logic_pass = bool(record.sample(time, passes, finished[0] + 2e-9) > level)
        results.append((FRACTIONS[code], total, logic_pass))
    return results


def check_fractions(results):
    if sorted(result[0] for result in results) != sorted(FRACTIONS.values()):
        raise record.RecordError("the records do not hold exactly the three fractions")
    return results


def match_pct(transistor, model):
    """Worst |model sum - transistor sum| over the fractions, in % of the 128-cycle full scale."""
    if sorted(transistor) != sorted(FRACTIONS.values()) or sorted(model) != sorted(transistor):
        raise record.RecordError("the sums do not hold exactly the three fractions")
    return max(abs(model[fraction] - transistor[fraction]) for fraction in transistor) / SUM_CYCLES * 100


NAMES = {(0, 0): "zero", (0, 1): "plus", (1, 0): "minus"}


def main():
    # the three fractions run one after another, one test each, then the model's block runs
    folder = record.run_folder()
    jobs = [(folder / name, deck.build("bench/tm.spice", {"selhigh": code[0], "sellow": code[1]}))
            for code, name in NAMES.items()]
    deck.run_all(jobs + blocks.jobs(folder / "blocks"))
    vdd = record.supply()
    results = []
    for code, name in NAMES.items():
        found = analyse(record.read_wrdata(folder / name / "tm.txt"), vdd)
        if [result[0] for result in found] != [FRACTIONS[code]]:
            raise record.RecordError(f"the {name} run does not hold exactly its one test")
        results += found
    check_fractions(results)
    for (fraction, total, _), name in zip(results, NAMES.values()):
        record.emit(f"sum_{name}", total)
    record.emit("err_pct", max(error_pct(total, fraction) for fraction, total, _ in results))
    record.emit("logic_passes", sum(logic_pass for _, _, logic_pass in results))

    # the model on parameters from the same corner's block runs
    parameters, _ = blocks.read(folder / "blocks")
    model = {fraction: loop.test_mode_sum(fraction, parameters) for fraction in FRACTIONS.values()}
    for code, name in NAMES.items():
        record.emit(f"model_sum_{name}", model[FRACTIONS[code]])
    record.emit("match_pct", match_pct({fraction: total for fraction, total, _ in results}, model))


if __name__ == "__main__":
    record.main_guard(main)
