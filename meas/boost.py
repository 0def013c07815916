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


def analyse(columns, vdd):
    time = record.column(columns, "time")
    spans = phases(time, record.column(columns, "cks"), record.column(columns, "cksb"), vdd)
    figures = {}
    for switch, pairs in SWITCHES.items():
        figures[switch] = min(least_boost(record.column(columns, gate), record.column(columns, plate), spans)
                              for gate, plate in pairs)
    return figures


def main():
    columns = record.read_wrdata(record.run_folder() / "boost.txt")
    figures = analyse(columns, record.supply())
    for switch, value in figures.items():
        record.emit(f"boost_{switch}_v", value)


if __name__ == "__main__":
    record.main_guard(main)
