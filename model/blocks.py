import math
import os
import re
from pathlib import Path

import numpy as np

from layout.core import value
from meas import deck, int1, record, ring, settle, thresholds
from meas.probe import logical_lines
from model import params

RING = "bench/model_ring.spice"
OTA = "bench/model_ota.spice"
SUMMER = "bench/model_summer.spice"

# cycles of the ring deck: y = +1 in p2 of the first kick, x = +FS sampled in p1 of the second
QUIET = (28, 29)
DAC_KICK = 30
INPUT_KICK = 31
RING_FIRST = 32
# The ring is fitted only while |v2| stays under this share of OTA2's clip level, so a resonator
# that grows (g of the wrong sign) is read before the ota limits it.
RING_SHARE = 0.75

# step responses
SLOPE_SPAN = 50e-12
TAIL = (0.1, 0.01)

# ota gain runs
CLIP_DROP_DB = 20.0
MISSED_V = 1e-3
SERVO = re.compile(r"^servo (\S+) (\S+) (\S+)\s*$", re.MULTILINE)

# noise runs, estimates from .noise
BAND = (1e3, 1e6)
BOLTZMANN = 1.380649e-23
RPPD_RATIO = (0.8, 1.25)


def for_cell(text, cell):
    """The ota deck with its amplifier taken from another cell of the same ports."""
    changed, count = re.subn(r"(?m)^(xota\s.*\s)ota1[ \t]*$", rf"\g<1>{cell}", text)
    if count != 1:
        raise record.RecordError("the ota deck has no single xota instance of ota1")
    return changed


def jobs(folder):
    """(folder, deck text) of every block run, for meas.deck.run_all."""
    folder = Path(folder)
    ota = deck.build(OTA, {})
    return [(folder / "ring", deck.build(RING, {})),
            (folder / "ota1", for_cell(ota, "ota1")),
            (folder / "ota2", for_cell(ota, "ota2")),
            (folder / "summer", deck.build(SUMMER, {}))]


def step_response(time, signal, start, end):
    """Slew rate, delay and time constant of one step, from start to the read instant end.

    The slew rate is the steepest slope toward the final value over 50 ps. The delay ends where the
    tangent at that point crosses the initial value, which is where a slewing output leaves it. tau
    is read from the time the error takes to fall from 10% to 1% of the step.
    """
    window_time, window_signal, initial, final = settle.window(time, signal, start, end)
    step = final - initial
    direction = math.copysign(1.0, step)

    # slopes on an even grid, as the simulator's own points can lie femtoseconds apart
    grid = np.arange(start, end, SLOPE_SPAN)
    moved = direction * (np.interp(grid, time, signal) - initial)
    slopes = np.diff(moved) / SLOPE_SPAN
    steepest = int(np.argmax(slopes))
    slew = float(slopes[steepest])
    if slew <= 0:
        raise record.RecordError("the signal never moves toward its final value")
    centre = grid[steepest] + SLOPE_SPAN / 2
    delay = centre - 0.5 * (moved[steepest] + moved[steepest + 1]) / slew - start

    error = np.abs(window_signal - final) / abs(step)
    after = window_time > centre
    high, low = TAIL
    crossing = []
    for level in (high, low):
        below = np.nonzero(after & (error < level))[0]
        if len(below) == 0 or below[0] == 0:
            raise record.RecordError(f"the error never falls below {level:.0%} of the step")
        k = below[0]
        if error[k - 1] < level:
            raise record.RecordError(f"the error is below {level:.0%} of the step before the slew")
        # log-linear between the points either side, exact on an exponential tail
        fraction = math.log(error[k - 1] / level) / math.log(error[k - 1] / max(error[k], 1e-12))
        crossing.append(window_time[k - 1] + fraction * (window_time[k] - window_time[k - 1]))
    tau = (crossing[1] - crossing[0]) / math.log(high / low)
    if not tau > 0:
        raise record.RecordError("the tail does not decay")
    return {"step": step, "slew": slew, "delay": delay, "tau": tau, "window": end - start}


def ring_run(columns, vdd, v2_clip):
    """Loop coefficients, int1 and int2 step responses and the drift of v1, from the ring deck's record."""
    time = record.column(columns, "time")
    level = vdd / 2
    edges = record.crossings(time, record.column(columns, "clk"), level, rising=True)
    p1 = record.column(columns, "p1")
    p2 = record.column(columns, "p2")
    p1_rise = record.crossings(time, p1, level, rising=True)
    p1_fall = record.crossings(time, p1, level, rising=False)
    p2_rise = record.crossings(time, p2, level, rising=True)
    p2_fall = record.crossings(time, p2, level, rising=False)
    v1_wave = record.column(columns, "v1")
    v2_wave = record.column(columns, "v2")
    cycles = len(edges) - 1
    if cycles < RING_FIRST + 10:
        raise record.RecordError("ring record ends before the ring")

    # v1 and v2 as int2 samples v1, just before the end of each p2
    windows = {cycle: int1.phase_window(edges, p2_rise, p2_fall, cycle, "p2")
               for cycle in range(QUIET[0] - 1, cycles)}
    reads = np.array([windows[cycle][1] - int1.FINAL_LEAD for cycle in sorted(windows)])
    if reads[-1] > time[-1]:
        raise record.RecordError("ring record ends inside the last p2")
    first = min(windows)
    v1 = dict(zip(sorted(windows), record.sample(time, v1_wave, reads)))
    v2 = dict(zip(sorted(windows), record.sample(time, v2_wave, reads)))
    vref = float(record.sample(time, record.column(columns, "vref"), reads[DAC_KICK - first]))
    sampling = int1.phase_window(edges, p1_rise, p1_fall, INPUT_KICK, "p1")
    x = float(record.sample(time, record.column(columns, "x"), sampling[1]))
    if abs(x) < 0.1 or abs(vref) < 0.1:
        raise record.RecordError(f"the kicks are missing: x {x:.3g} V, vref {vref:.3g} V")

    def move(signal, cycle):
        return signal[cycle] - signal[cycle - 1]

    # b2 from int2's move over the v1 it sampled, less the move of the cycle before
    b2 = (move(v2, INPUT_KICK) - move(v2, DAC_KICK)) / move(v1, DAC_KICK)

    # g b2 = 2 r - a1 holds whether the ring oscillates or not
    ring_cycles = [cycle for cycle in range(RING_FIRST, max(windows) + 1)]
    limit = RING_SHARE * v2_clip
    kept = []
    for cycle in ring_cycles:
        if abs(v2[cycle]) > limit:
            break
        kept.append(v2[cycle])
    a1, a2 = ring.prediction(kept)
    if a2 >= 0:
        raise record.RecordError("the ring is no two-pole response")
    radius = math.sqrt(-a2)
    g = (2 * radius - a1) / b2

    # each quiet cycle moves v1 by -g v2 and a drift of its own
    drift = float(np.mean([move(v1, cycle) + g * v2[cycle] for cycle in QUIET]))
    b1_dac = -(move(v1, DAC_KICK) + g * v2[DAC_KICK] - drift) / vref
    b1 = (move(v1, INPUT_KICK) + g * v2[INPUT_KICK] - drift) / x

    # int1 steps in the kick's p2, int2 in the next p1
    start, end = windows[DAC_KICK]
    first_step = step_response(time, v1_wave, start, end - int1.FINAL_LEAD)
    start, end = int1.phase_window(edges, p1_rise, p1_fall, INPUT_KICK, "p1")
    second_step = step_response(time, v2_wave, start, end - int1.FINAL_LEAD)
    return {"b1": b1, "b1_dac": b1_dac, "b2": b2, "g": g, "full_scale_v": vref,
            "drift": drift, "ring_samples": len(kept),
            "int1": first_step, "int2": second_step}


def servo_points(log):
    """(target, swing, gain in dB) of each servo point that the ota deck echoed."""
    points = []
    for match in SERVO.finditer(log):
        try:
            points.append(tuple(float(field) for field in match.groups()))
        except ValueError:
            raise record.RecordError(f"servo line {match.group(0)!r} is not numbers") from None
    if not points:
        raise record.RecordError("the ota run printed no servo points")
    return np.array(points)


def gain_and_clip(points):
    """Gain at vcm in dB, and the least differential swing of either side where the gain has fallen
    20 dB from its peak, interpolated in dB, or the largest swing the servo reached before it."""
    target, swing, gain = points.T
    reached = np.abs(swing - target) <= MISSED_V
    zero = reached & (np.abs(target) < MISSED_V)
    if not np.any(zero):
        raise record.RecordError("the servo did not hold the output at vcm")
    floor = np.max(gain[reached]) - CLIP_DROP_DB
    clips = []
    for side in (1, -1):
        on_side = np.nonzero(side * target >= 0)[0]
        order = on_side[np.argsort(np.abs(target[on_side]))]
        clip = None
        previous = None
        for index in order:
            if not reached[index]:
                break
            if gain[index] < floor and previous is not None:
                share = (gain[previous] - floor) / (gain[previous] - gain[index])
                clip = abs(swing[previous]) + share * (abs(swing[index]) - abs(swing[previous]))
                break
            previous = index
        if clip is None:
            if previous is None:
                raise record.RecordError("the servo reached no swing on one side")
            clip = abs(swing[previous])
        clips.append(clip)
    return float(gain[zero][0]), min(clips)


def band_rms(frequency, density, band=BAND):
    """rms of a noise density over the band, integrated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if len(frequency) < 2 or frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise record.RecordError("the noise record does not cover the band")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise record.RecordError("the noise record has values that are no noise density")
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    logf = np.log(frequency[inside])
    power = density[inside] ** 2 * frequency[inside]
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(logf))))


def resistor_noise_ratio(columns, celsius):
    """Noise power of a resistor fed by a current source over 4kTR, the median over the record.

    The transfer from the source to the node is R, so output over input density gives R.
    """
    output = record.column(columns, "onoise_spectrum")
    current = record.column(columns, "inoise_spectrum")
    if np.any(output <= 0) or np.any(current <= 0):
        raise record.RecordError("the resistor makes no noise")
    ratio = output * current / (4 * BOLTZMANN * (celsius + 273.15))
    return float(np.median(ratio))


def ota_run(folder, celsius, noise=True):
    log = (Path(folder) / "run.log").read_text(errors="replace")
    gain, clip = gain_and_clip(servo_points(log))
    result = {"gain_db": gain, "clip_v": clip}
    if noise:
        spectrum = record.read_wrdata(Path(folder) / "ota_noise.txt")
        result["noise_v"] = band_rms(record.column(spectrum, "frequency"),
                                     record.column(spectrum, "inoise_spectrum"))
        ratio = resistor_noise_ratio(record.read_wrdata(Path(folder) / "rppd_noise.txt"), celsius)
        if not RPPD_RATIO[0] <= ratio <= RPPD_RATIO[1]:
            raise record.RecordError(f"the rppd resistor's noise is {ratio:.3g} times 4kTR")
        result["rppd_ratio"] = ratio
    return result


def summer_run(columns, vdd):
    """Thresholds as x with v1 = v2 = 0, so referred to u, and d(qp - qn)/dx at the latch."""
    time = record.column(columns, "time")
    signals = [record.column(columns, name) for name in ("lat", "yp", "yn", "supply")]
    rows = thresholds.decisions(time, record.column(columns, "x"), *signals, vdd)
    upper, lower = thresholds.trip_points(rows)
    summed = thresholds.decisions(time, record.column(columns, "q"), *signals, vdd)
    x = np.array([row[0] for row in rows])
    q = np.array([row[0] for row in summed])
    if np.ptp(x) < 0.1:
        raise record.RecordError("the ramp is too narrow for the summer's gain")
    gain = np.polyfit(x, q, 1)[0]
    return {"threshold_upper_v": upper, "threshold_lower_v": lower, "summer_gain": float(gain)}


def cmim(netlist, cell):
    """(plate, plate, fF) of every cap_cmim in a cell of the netlist."""
    found = []
    inside = False
    seen = False
    for line in logical_lines(netlist):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1:
            inside = fields[1].lower() == cell
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(fields) > 3 and fields[3].lower() == "cap_cmim":
            sizes = {}
            for word in fields[4:]:
                name, _, text = word.partition("=")
                try:
                    sizes[name.lower()] = value(text)
                except (AttributeError, ValueError):
                    raise record.RecordError(f"{cell}: {line!r} has no readable {name}") from None
            if "w" not in sizes or "l" not in sizes:
                raise record.RecordError(f"{cell}: {line!r} has no size")
            farads = thresholds.cmim(sizes["w"] * 1e6, sizes["l"] * 1e6) * 1e-15 * sizes.get("m", 1.0)
            found.append((fields[1].lower(), fields[2].lower(), farads))
    if not seen:
        raise record.RecordError(f"the netlist has no cell {cell}")
    return found


def between(capacitors, positive, negative):
    """Capacitance between two plates, the mean of the positive and the negative side."""
    sides = [sum(farads for one, other, farads in capacitors if {one, other} == set(plates))
             for plates in (positive, negative)]
    if min(sides) <= 0:
        raise record.RecordError(f"no cmim between {' and '.join(positive)} on both sides")
    return 0.5 * sum(sides)


def capacitors(netlist):
    """The drawn capacitors per side, in farads, from the cells' netlist."""
    first = cmim(netlist, "int1")
    second = cmim(netlist, "int2")
    summer = cmim(netlist, "ffsum")
    values = {
        "cs1_f": sum(between(first, ("sp", f"ap{unit}"), ("sn", f"an{unit}")) for unit in range(4)),
        "ci1_f": between(first, ("gp", "v1p"), ("gn", "v1n")),
        "cg_f": between(first, ("sp", "cgp"), ("sn", "cgn")),
        "cs2_f": between(second, ("sp", "ap"), ("sn", "an")),
        "ci2_f": between(second, ("gp", "v2p"), ("gn", "v2n")),
        "c0_f": between(summer, ("qp", "c0p"), ("qn", "c0n")),
        "c1_f": between(summer, ("qp", "c1p"), ("qn", "c1n")),
        "c2_f": between(summer, ("qp", "c2p"), ("qn", "c2n")),
    }
    # parasitics at qp scale the three summer weights alike, so the ratios hold as drawn
    values["c1"] = values["c1_f"] / values["c0_f"]
    values["c2"] = values["c2_f"] / values["c0_f"]
    values["g_drawn"] = values["cg_f"] / values["ci1_f"]
    return values


def read(folder):
    """The model's Parameters at the corner, and the checks and estimates printed beside them."""
    folder = Path(folder)
    vdd = record.supply()
    celsius = record.temperature()
    corner = os.environ.get("SIGNOFF_CORNER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not corner or not netlist:
        raise record.RecordError("SIGNOFF_CORNER and SIGNOFF_NETLIST must be set")

    first = ota_run(folder / "ota1", celsius)
    second = ota_run(folder / "ota2", celsius, noise=False)
    looped = ring_run(record.read_wrdata(folder / "ring" / "ring.txt"), vdd, second["clip_v"])
    summed = summer_run(record.read_wrdata(folder / "summer" / "thresholds.txt"), vdd)
    drawn = capacitors(Path(netlist).read_text())

    values = {
        "corner": corner, "temperature_c": celsius, "full_scale_v": looped["full_scale_v"],
        "b1": looped["b1"], "b1_dac": looped["b1_dac"], "b2": looped["b2"], "g": looped["g"],
        "ota1_gain_db": first["gain_db"], "ota2_gain_db": second["gain_db"],
        "int1_tau_ns": looped["int1"]["tau"] * 1e9, "int1_slew_v_per_ns": looped["int1"]["slew"] * 1e-9,
        "int1_delay_ns": looped["int1"]["delay"] * 1e9, "int1_window_ns": looped["int1"]["window"] * 1e9,
        "int2_tau_ns": looped["int2"]["tau"] * 1e9, "int2_window_ns": looped["int2"]["window"] * 1e9,
        "v1_clip_v": first["clip_v"], "v2_clip_v": second["clip_v"],
        "ota1_noise_v": first["noise_v"],
        **summed, **drawn,
    }
    try:
        parameters = params.check(values)
    except params.ParameterError as error:
        raise record.RecordError(str(error)) from None
    extra = {"rppd_noise_ratio": first["rppd_ratio"], "ring_cycles": looped["ring_samples"],
             "input_offset_mv": looped["drift"] / looped["b1"] * 1e3}
    return parameters, extra


def emit(parameters, extra):
    """Every parameter as a figure, capacitors in fF and the noise as an estimate in uV."""
    for name, number in vars(parameters).items():
        if name in ("corner", "temperature_c"):
            continue
        if name.endswith("_f"):
            record.emit(name[:-2] + "_ff", number * 1e15)
        elif name == "ota1_noise_v":
            record.emit("ota1_noise_est_uv", number * 1e6)
        else:
            record.emit(name, number)
    for name, number in extra.items():
        record.emit(name, number)
