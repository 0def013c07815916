import numpy as np

from meas import record

# each bootstrapped switch of sw_ron with its gate and the plates it samples onto
SWITCHES = {
    "bsw": [("gate_a", "outa"), ("gate_b", "outb")],
    "bsw4": [("gate4", "out0"), ("gate4", "out1"), ("gate4", "out2"), ("gate4", "out3")],
}
FIRST_PHASES = 2
LEAST_PHASES = 8
# the gate counts as risen once the drive is this close to its level at the end of the phase
RISEN_V = 0.01
# the main switch counts as open once its gate is this far above its input, under its threshold at
# every corner
OPEN_V = 0.3


def phases(time, clock, clock_off, vdd, skip=FIRST_PHASES):
    """Index ranges from each rise of the switch clock to the start of the turn-off that follows it."""
    rises = np.nonzero((clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2))[0] + 1
    # the discharge path opens on the complement, which starts to rise before the clock falls
    offs = np.nonzero((clock_off[:-1] < 0.1 * vdd) & (clock_off[1:] >= 0.1 * vdd))[0] + 1
    spans = []
    for rise in rises[skip:]:
        later = offs[offs > rise]
        if len(later):
            spans.append((rise, later[0]))
    if len(spans) < LEAST_PHASES:
        raise record.RecordError(f"only {len(spans)} sampling phases in the record")
    return spans


def least_boost(gate, plate, spans):
    """Least gate-to-plate voltage over every phase, from the moment it first comes within RISEN_V of
    the level it holds when the switch starts to open. A drive that still creeps up through the phase
    therefore reads up to RISEN_V low."""
    least = np.inf
    for start, end in spans:
        drive = gate[start:end] - plate[start:end]
        if len(drive) < 2:
            raise record.RecordError("sampling phase shorter than two points")
        risen = np.nonzero(drive >= drive[-1] - RISEN_V)[0][0]
        least = min(least, float(np.min(drive[risen:])))
    return least


def turn_off(time, clock, clock_off, gate, source, vdd, skip=FIRST_PHASES):
    """Longest time from the complement's rise through vdd/2 to the gate's fall to OPEN_V above the
    switch's input, over every turn-off that another sampling phase follows."""
    offs = np.nonzero((clock_off[:-1] < vdd / 2) & (clock_off[1:] >= vdd / 2))[0] + 1
    ons = np.nonzero((clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2))[0] + 1
    turns = [(off, ons[ons > off][0]) for off in offs[skip:] if np.any(ons > off)]
    if len(turns) < LEAST_PHASES:
        raise record.RecordError(f"only {len(turns)} turn-offs in the record")
    longest = 0.0
    for off, on in turns:
        opened = np.nonzero(gate[off:on] - source[off:on] < OPEN_V)[0]
        if not len(opened):
            raise record.RecordError(f"the gate stays over its input after the turn-off at {time[off]:.4g} s")
        longest = max(longest, time[off + opened[0]] - time[off])
    return longest


def analyse(columns, vdd):
    time = record.column(columns, "time")
    spans = phases(time, record.column(columns, "cks"), record.column(columns, "cksb"), vdd)
    figures = {}
    for switch, pairs in SWITCHES.items():
        figures[f"boost_{switch}_v"] = min(least_boost(record.column(columns, gate), record.column(columns, plate), spans)
                                           for gate, plate in pairs)
        figures[f"off_{switch}_ns"] = 1e9 * max(turn_off(time, record.column(columns, "cks"), record.column(columns, "cksb"),
                                                         record.column(columns, gate), record.column(columns, "vin"), vdd)
                                                for gate in {gate for gate, _ in pairs})
    return figures


def main():
    columns = record.read_wrdata(record.run_folder() / "boost.txt")
    figures = analyse(columns, record.supply())
    for name, value in figures.items():
        record.emit(name, value)


if __name__ == "__main__":
    record.main_guard(main)
