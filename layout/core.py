import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

# layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {5: (67, 2)}

# pitches
STUB = 0.6
TRACK = 1.2
TRUNK = 1.5
DEVICE_GAP = 5.0
TALL_FINGER = 18.0
# N+ active further than this from the tap at a device's left end gets a row of substrate ties under it,
# as every part of it must lie within 20 um of one (LU.b)
WIDE_NMOS = 18.0
TIE_PITCH = 10.0
CAP_GAP = 4.5
ROW_WIDTH = 180.0
SIGNAL = r"a[pn]\d|s[pn]|g[pn]|v1[pn]|cg[pn]|vin[pn]|out[pn]|x[pn]|in[pn]"
# Quiet nets run between ground shields and spaced nets keep a free track from their neighbours. Wide
# nets keep a free track between them and their shields as well. Local nets take a trunk beside their
# own terminals instead of one in the column, and inner nets the column's trunks nearest the rows. A
# cell with no entry shields every net.
ROUTING = {"int1": {"quiet": r"s[pn]|g[pn]|cg[pn]|v1[pn]|vin[pn]|a[pn]\d|xdac_b[pn][pn]",
                    "spaced": r"p[12]d?b?|cksb?", "gap": 2.0,
                    "local": r"p[12]d?b?|cksb?|xdac_\w+|tm_en|tp\d|y[pn]|rstb?|vcmi|vref[pn]|v2[pn]|vin[pn]",
                    "inner": r"g[pn]|v1[pn]|s[pn]", "wide": r"g[pn]|v1[pn]|s[pn]"}}

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim"}
# The kit's well diode, as an isolbox, stands in the schematic for an n-well on a signal node, whose
# junction Magic does not extract. It is no device of its own in the drawing.
WELL_DIODES = {"isolbox": "well"}


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    number = float(match.group(1))
    return number * scale.get(match.group(2)[:1], 1.0) if match.group(2) else number


def read_subckts(path, found=None):
    found = {} if found is None else found
    name = None
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_subckts(Path(path).parent / words[1].strip("\"'"), found)
        elif key == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif key == ".ends":
            name = None
        elif name:
            found[name]["lines"].append(words)
    return found


def flatten(subckts, cell, prefix="", nets=None):
    """Devices of a cell with its own and its sub-cells' instances, nets named at the top."""
    ports = subckts[cell]["ports"]
    nets = nets or {port: port for port in ports}
    devices = []
    for words in subckts[cell]["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        pins = [word for word in words[1:] if "=" not in word]
        model = pins.pop()
        local = [nets.get(pin, prefix + pin) for pin in pins]
        name = prefix + words[0]
        if model in MODELS or model in WELL_DIODES:
            devices.append({"name": name, "kind": MODELS.get(model) or WELL_DIODES[model], "pins": local,
                            "w": params["w"], "l": params["l"], "ng": int(params.get("ng", 1))})
        else:
            inner = dict(zip(subckts[model]["ports"], local))
            devices += flatten(subckts, model, name + "_", inner)
    return devices


def split(device, parts):
    """One device drawn as parts in parallel, each with its share of the fingers."""
    assert device["ng"] >= parts, device["name"]
    finger = value(device["w"]) / device["ng"] * 1e6
    shares = [device["ng"] // parts + (k < device["ng"] % parts) for k in range(parts)]
    return [dict(device, name=f"{device['name']}_{k}", w=f"{finger * share:g}u", ng=share)
            for k, share in enumerate(shares)]


def dummy(device, net):
    width = value(device["w"]) / device["ng"] * 1e6
    return dict(device, name=device["name"] + "_dummy", w=f"{width:g}u", ng=1, pins=[net] * 4)


def pcell_key(device):
    if device["kind"] == "cmim":
        return f"cmim_{device['w']}_{device['l']}".replace(".", "p")
    return f"{device['kind']}_{device['w']}_{device['l']}_{device['ng']}".replace(".", "p")


# pcells, run under klayout's python one at a time

def make_pcells(request, target):
    pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [pdk, pdk + "/pycell4klayout-api/source/python"]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.dbu = 0.001
    for key, (kind, params) in json.loads(Path(request).read_text()).items():
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            sys.exit(f"no pcell for {kind} {params}")
        holder = layout.create_cell(key)
        holder.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        holder.flatten(True)
    layout.write(target)


# drawing

def snap(x):
    return round(x / 0.005) * 0.005


class Sheet:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def via(self, level, x, y):
        """Via from metal level to level + 1 with pads on both."""
        x, y = snap(x), snap(y)
        if level == 5:
            self.box(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.box(METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)
            self.box(METAL[6], x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            return
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            self.box(METAL[metal], x - 0.195, y - 0.195, x + 0.195, y + 0.195)

    def vline(self, level, x, y0, y1, width=0.3):
        self.box(METAL[level], x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def hline(self, level, y, x0, x1, width=0.3):
        self.box(METAL[level], min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def outline(cell, layer):
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    return boxes


class Device:
    """A placed pcell and the terminals it offers to the stubs above it."""

    def __init__(self, spec, library):
        self.spec = spec
        self.cell = library[pcell_key(spec)]
        self.kind = spec["kind"]
        if self.kind == "cmim":
            side = value(spec["w"]) * 1e6
            self.left, self.bottom = -0.6, -0.6
            self.right, self.top = side + 0.6 + 2.2, side + 0.6
            self.width = self.right - self.left
            return
        activ = max(outline(self.cell, ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.finger = activ[1][1] - activ[0][1]
        strips = {}
        for (x0, y0), (x1, y1) in outline(self.cell, METAL[1]):
            if y1 - y0 > 0.9 * self.finger:
                strips[round((x0 + x1) / 2, 3)] = (x0, x1)
        self.strips = sorted(strips)
        gates = {}
        for (x0, y0), (x1, y1) in outline(self.cell, POLY):
            gates[round(x0, 3)] = (x0, x1)
        self.gates = [gates[k] for k in sorted(gates)]
        self.activ_right = activ[1][0]
        if self.kind == "pmos":
            self.left, self.right = -3.5, self.activ_right + 4.9
            self.bottom, self.top = -1.5, max(self.finger + 0.5, 2.5)
            if self.finger > TALL_FINGER:
                self.top = self.finger + 1.5
        else:
            self.left, self.right = -2.6, self.activ_right + 2.3
            self.ties_below = self.activ_right > WIDE_NMOS
            self.bottom, self.top = (-2.6 if self.ties_below else -0.8), self.finger + 0.5
        self.width = self.right - self.left

    def draw(self, sheet, x, y):
        """Draw at origin (x, y) and return the terminals as (net, x, y, metal level)."""
        sheet.cell.add(gdstk.Reference(self.cell, (snap(x), snap(y))))
        pins = self.spec["pins"]
        if self.kind == "cmim":
            return self.draw_cmim(sheet, x, y, pins)
        drain, gate, source, bulk = pins
        finger = self.finger
        right = x + self.activ_right
        stub_s, stub_d, stub_g = right + 0.5, right + 1.15, right + 1.8

        # source strips down to their bus, drains on a bus over the fingers
        bus_s, bus_d = y - 0.6, y + finger / 2
        for k, strip in enumerate(self.strips):
            cx = x + strip
            if k % 2 == 0:
                sheet.box(METAL[1], cx - 0.08, bus_s - 0.155, cx + 0.08, y + 0.05)
                sheet.box(METAL[1], cx - 0.105, bus_s - 0.155, cx + 0.105, bus_s + 0.155)
                sheet.box(VIA[1], cx - 0.095, bus_s - 0.095, cx + 0.095, bus_s + 0.095)
            else:
                sheet.box(METAL[1], cx - 0.105, bus_d - 0.155, cx + 0.105, bus_d + 0.155)
                sheet.box(VIA[1], cx - 0.095, bus_d - 0.095, cx + 0.095, bus_d + 0.095)
        sheet.hline(2, bus_s, x + self.strips[0], stub_s)
        sheet.hline(2, bus_d, x + self.strips[1], stub_d)

        # gates joined in poly above the fingers
        bar = y + finger + 0.33
        sheet.box(POLY, x + self.gates[0][0] - 0.1, bar - 0.15, x + self.gates[-1][1] + 0.1, bar + 0.15)
        for x0, x1 in self.gates:
            cx = x + (x0 + x1) / 2
            sheet.box(CONT, cx - 0.08, bar - 0.08, cx + 0.08, bar + 0.08)
        sheet.box(METAL[1], x + self.gates[0][0] - 0.1, bar - 0.13, stub_g + 0.15, bar + 0.13)
        sheet.via(1, stub_g, bar)

        # substrate tap on the left, well taps at both ends
        terminals = [(source, stub_s, bus_s, 2), (drain, stub_d, bus_d, 2), (gate, stub_g, bar, 2)]
        if self.kind == "nmos":
            taps = [x - 2.0]
            sheet.cell.add(gdstk.Reference(self.taps["ptap1_tap"], (snap(x - 2.0), snap(y))))
            if self.ties_below:
                # a wide device gets ties under its source bus, strapped in metal1 to the one at its end
                count = int(self.activ_right // TIE_PITCH) + 1
                step = (self.activ_right - 1.0) / (count - 1)
                for k in range(count):
                    sheet.cell.add(gdstk.Reference(self.taps["ptap1_tap"], (snap(x + k * step), snap(y - 2.3))))
                sheet.vline(1, x - 1.5, y + 0.5, y - 1.8)
                sheet.hline(1, y - 1.8, x - 1.5, x + self.activ_right - 0.5)
        else:
            taps = [x - 2.0, right + 2.4]
            # tall fingers get taps at their top as well, strapped in metal1 to the lower ones,
            # because the far end of a 22 um finger lies beyond the 20 um of LU.a
            heights = [y] + ([y + finger - 1.0] if finger > TALL_FINGER else [])
            for tx in taps:
                for ty in heights:
                    sheet.cell.add(gdstk.Reference(self.taps["ntap1_tap"], (snap(tx), snap(ty))))
                sheet.vline(1, tx + 0.5, y + 0.5, heights[-1] + 0.5)
            # a well a micron wider than the taps' buried layer all round, so the one the deck derives
            # from the well covers it and leaves no narrow step
            well_top = finger + 1.3 if finger > TALL_FINGER else max(finger + 0.31, 2.3)
            sheet.box(NWELL, x - 3.3, y - 1.3, right + 3.7, y + well_top)
        for tx in taps:
            sheet.via(1, tx + 0.5, y + 0.5)
            terminals.append((bulk, tx + 0.5, y + 0.5, 2))
        return terminals

    def draw_cmim(self, sheet, x, y, pins):
        top_net, bottom_net = pins
        side = value(self.spec["w"]) * 1e6
        plate = x + side + 0.6

        # bottom plate down from its margin
        bottom = (plate - 0.3, y - 0.3)
        sheet.via(4, *bottom)
        sheet.via(3, *bottom)

        # top plate out to the right and down
        # A plate under 2.25 um is covered whole at the inset of the large ones, since the pcell
        # draws its top metal narrower than TM1.a there.
        exit_x = snap(plate + 0.75)
        length = value(self.spec["l"]) * 1e6
        mid = snap(y + length / 2)
        low, high = (y + 0.125, y + length - 0.125) if length < 2.25 else (mid - 0.82, mid + 0.82)
        sheet.box(METAL[6], x + (0.125 if length < 2.25 else side / 2), low, exit_x + 0.82, high)
        sheet.box(VIA[5], exit_x - 0.21, mid - 0.21, exit_x + 0.21, mid + 0.21)
        sheet.box(METAL[5], exit_x - 0.31, mid - 0.31, exit_x + 0.31, mid + 0.31)
        sheet.via(4, exit_x, mid)
        sheet.via(3, exit_x, mid)
        return [(bottom_net, bottom[0], bottom[1], 3), (top_net, exit_x, mid, 3)]


def draw_cell(name, rows, labels, ports, ground="vss", routing=None):
    """Rows of devices, a channel of tracks above each row, and a trunk for every net that leaves its row."""
    routing = routing or {}
    quiet = routing.get("quiet")
    gap = routing.get("gap", DEVICE_GAP)
    cell = gdstk.Cell(name)
    sheet = Sheet(cell)

    def label(net, level, x, y):
        cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level][0], texttype=25))

    def shielded(net):
        return net is not None and (quiet is None or re.fullmatch(quiet, net) is not None)

    def matches(key, net):
        return key in routing and re.fullmatch(routing[key], net) is not None

    # Unshielded neighbours running the height of the cell coupled tens of fF between the summing
    # nodes, the Cs plates and Cg, so those nets run between ground shields. Shields on every net
    # loaded the bootstrap gate and the clock lines instead, so the others share the channel unshielded.
    rows_of = {}
    for row in rows:
        for net in {net for device in row for net in device.spec["pins"]}:
            rows_of[net] = rows_of.get(net, 0) + 1

    def places(row):
        x, found = 0.0, []
        for device in row:
            x -= device.left
            found.append(x)
            x += device.right + (CAP_GAP if device.kind == "cmim" else gap)
        return found, x - (CAP_GAP if row[-1].kind == "cmim" else gap)

    # Trunks are Metal5 and may pass over transistor rows, whose wiring stops at Metal4, so with
    # quiet nets they start right of the widest capacitor plate instead of the widest row.
    edge = max((x + device.right for row in rows for device, x in zip(row, places(row)[0])
                if device.kind == "cmim"), default=0.0)

    # a transistor row on the summing nodes or outputs ends at the column, so their tracks stay short
    def shift(row):
        inner = any(matches("inner", net) for device in row for net in device.spec["pins"])
        if not quiet or not inner or any(device.kind == "cmim" for device in row):
            return 0.0
        return max(0.0, edge - places(row)[1])

    y = 0.0
    channels = []
    plates = []
    for row in rows:
        y -= min(device.bottom for device in row)
        x = shift(row)
        terminals = []
        for device in row:
            x -= device.left
            terminals += device.draw(sheet, x, y)
            if device.kind == "cmim":
                plates.append((x + device.left, y + device.bottom, x + device.right, y + device.top))
            x += device.right + (CAP_GAP if device.kind == "cmim" else gap)
        row_top = y + max(device.top for device in row)

        # stubs up into the channel, with the nets that stay in the row nearest it when only some are quiet
        span = {net: [t[1] for t in terminals if t[0] == net] for net, *_ in terminals}
        nets = sorted(span, key=lambda n: (bool(quiet) and (rows_of[n] > 1 or n in ports), min(span[n])))

        # slots up the channel: a net, a shield (None) or a free track ("")
        slots = [None]
        for net in nets:
            if shielded(net) and matches("wide", net):
                slots += ([None] if slots[-1] is not None else []) + ["", net, "", None]
            elif shielded(net):
                slots += ([None] if slots[-1] is not None else []) + [net, None]
            elif matches("spaced", net):
                slots += ([""] if slots[-1] else []) + [net, ""]
            else:
                slots.append(net)
        base = row_top + 1.0
        track = {net: base + k * TRACK for k, net in enumerate(slots) if net}

        def neighbour(k, step):
            k += step
            while 0 <= k < len(slots) and slots[k] == "":
                k += step
            return slots[k] if 0 <= k < len(slots) else None

        shields = [(base + k * TRACK, neighbour(k, -1), neighbour(k, 1))
                   for k, net in enumerate(slots) if net is None]
        for net, tx, ty, level in terminals:
            if level == 2:
                sheet.via(2, tx, ty)
            sheet.vline(3, tx, ty, track[net])
            sheet.via(3, tx, track[net])
        channels.append((x, track, terminals, shields, any(d.kind == "cmim" for d in row)))
        y = base + (len(slots) - 1) * TRACK + 1.0

    # nets that leave their row or are ports get trunks
    width = edge if quiet else max(x for x, *_ in channels)
    spare = [net for net in ports if net not in rows_of]
    # The two sides of a differential pair sit on neighbouring trunks, so their tracks are as long,
    # and the signal path takes the trunks nearest the rows.
    every = sorted((net for net in rows_of if (rows_of[net] > 1 or net in ports) and net != ground),
                   key=lambda net: (not matches("inner", net), not re.fullmatch(SIGNAL, net),
                                    re.sub("[pn]", "", net), net))
    local = [net for net in every if matches("local", net)]
    every = [net for net in every if net not in local]
    # ground takes the first trunk when only some nets are shielded, so the shields stop short of the others
    every = ([ground] + every + spare) if quiet else (every + spare + [ground])
    if quiet is None:
        lanes = [None] + [net for net in every for net in (net, None)][:-1]
    else:
        lanes = []
        for net in every:
            if shielded(net) and net != ground and lanes and lanes[-1] is not None:
                lanes.append(None)
            lanes.append(net)
            if shielded(net) and net != ground:
                lanes.append(None)
    trunk = {net: width + 2.0 + k * TRUNK for k, net in enumerate(lanes) if net is not None}
    guards = [width + 2.0 + k * TRUNK for k, net in enumerate(lanes) if net is None]
    reach = guards[-1] if guards else trunk[ground]
    place_local(local, channels, plates, trunk, guards)

    for _, track, terminals, shields, _ in channels:
        for net, ty in track.items():
            xs = [t[1] for t in terminals if t[0] == net]
            if net in trunk:
                sheet.hline(4, ty, min(xs + [trunk[net]]), max(xs + [trunk[net]]))
                sheet.via(4, trunk[net], ty)
                # a trunk over the row can land next to a stub's via, so close the notch between the pads
                for tx in xs:
                    if 0 < abs(tx - trunk[net]) < 0.6:
                        sheet.hline(4, ty, tx, trunk[net], width=0.39)
            else:
                sheet.hline(4, ty, min(xs), max(xs))
                if net in labels:
                    label(net, 4, min(xs), ty)

        # the lowest shield of each row runs under every guard and ties them to ground
        for k, (ty, below, above) in enumerate(shields):
            end = max([trunk[ground], reach if k == 0 else 0.0]
                      + [trunk[net] for net in (below, above) if shielded(net) and net in trunk])
            sheet.hline(4, ty, 0.0, end)
            sheet.via(4, trunk[ground], ty)
        for gx in guards:
            sheet.via(4, gx, shields[0][0])

    every += local
    low = min(shields[0][0] for _, _, _, shields, _ in channels)
    high = max(max([*track.values()] + [s[0] for s in shields]) for _, track, _, shields, _ in channels)
    for gx in guards:
        sheet.vline(5, gx, low, high, width=0.4)
    for net in every:
        ys = [track[net] for _, track, *_ in channels if net in track] or [high - 2.0, high]
        if net == ground:
            ys = [low, high]
        sheet.vline(5, trunk[net], min(ys), max(ys), width=0.4)
        if net in labels or net in ports:
            sheet.box(PIN[5], trunk[net] - 0.2, min(ys) - 0.2, trunk[net] + 0.2, max(ys) + 0.2)
            label(net, 5, trunk[net], (min(ys) + max(ys)) / 2)
    return cell


def place_local(nets, channels, plates, trunk, guards):
    """Trunks for local nets where their tracks are shortest, clear of the Metal5 of the column and the plates."""
    column = list(trunk.values()) + guards
    placed = []
    for net in sorted(nets, key=lambda n: -sum(n in c[1] for c in channels)):
        rows = [(track[net], [t[1] for t in terminals if t[0] == net])
                for _, track, terminals, *_ in channels if net in track]
        low, high = min(ty for ty, _ in rows), max(ty for ty, _ in rows)
        xs = [x for _, row in rows for x in row]

        def clear(tx):
            if any(abs(tx - cx) < TRUNK for cx in column):
                return False
            if any(y0 < high + 1.0 and y1 > low - 1.0 and x0 - 1.0 < tx < x1 + 1.0 for x0, y0, x1, y1 in plates):
                return False
            return not any(y0 < high + 1.0 and y1 > low - 1.0 and abs(tx - x0) < TRUNK
                           for x0, y0, y1 in placed)

        def length(tx):
            return sum(max(row + [tx]) - min(row + [tx]) for _, row in rows)

        candidates = [snap(min(xs) - 10.0 + 0.25 * k) for k in range(int((max(xs) - min(xs) + 20.0) / 0.25) + 1)]
        tx = min((c for c in candidates if clear(c)), key=length, default=None)
        if tx is None:
            sys.exit(f"no room for the trunk of {net}")
        trunk[net] = tx
        placed.append((tx, low, high))


def pack(devices, width=ROW_WIDTH, gap=DEVICE_GAP):
    rows, row, used = [], [], 0.0
    for device in devices:
        if row and used + device.width > width:
            rows.append(row)
            row, used = [], 0.0
        row.append(device)
        used += device.width + gap
    return rows + ([row] if row else [])


def take(devices, *patterns):
    """The devices whose names match any pattern, in schematic order, taken out of the list."""
    chosen = [d for d in devices if any(re.fullmatch(pattern, d["name"]) for pattern in patterns)]
    for device in chosen:
        devices.remove(device)
    return chosen


def ota1_plan(devices):
    rest = list(devices)
    named = {d["name"]: d for d in devices}
    pair = split(named["xm1"], 2) + split(named["xm2"], 2)
    take(rest, "xm1", "xm2")
    edge = dummy(named["xm1"], "vdd")
    centroid = [[edge, pair[0], pair[2], edge], [edge, pair[3], pair[1], edge]]

    # the folding sinks crossed the same way, so xp and xn see the same wiring
    sinks = split(named["xms1"], 2) + split(named["xms2"], 2)
    take(rest, "xms1", "xms2")
    crossed = [[sinks[0], sinks[2]], [sinks[3], sinks[1]]]
    cascodes = take(rest, r"xmc\d", r"xmb.*")
    # the tail in two pieces, so no finger lies over 20 um from a well tap
    tail = split(named["xmt"], 2)
    take(rest, "xmt")
    sources = take(rest, r"xm[prq]\d")
    boosters = take(rest, r"xmf.*")
    replica = take(rest, r"xr.*")
    switches = [d for d in rest if d["kind"] != "cmim"]
    caps = [d for d in rest if d["kind"] == "cmim"]
    return crossed + [cascodes] + centroid + [tail, sources, boosters, replica, switches, caps]


def int1_plan(devices):
    # Each sub-circuit has rows of its own, so its inner nets stay in one row and never reach the
    # trunks: a bootstrap gate that ran the height of the cell lost most of its boost to the wiring.
    rest = list(devices)
    units = [take(rest, rf"xdac_x(mux|inv|sp|sn){k}.*") for k in range(4)]
    groups = [take(rest, r"xdac_.*")] + units

    # the resonator switches beside the dac, whose p1d, p1db and p2d lines they share
    groups.append(take(rest, r"xg[pns]_.*"))

    # the clock gate between the two bootstrap drivers, and each driver ordered so that the boosted
    # gate and the capacitor's top plate run over as few devices as possible
    order = ["xmctlup", "xmctln", "xmctlp", "xmbot", "xcb", "xmtop", "xmpass", "xmprot", "xmoff", "xmin",
             "xmain0", "xmain1", "xmain2", "xmain3"]
    for side in ("xbp", "xbn"):
        driver = {d["name"]: d for d in take(rest, side + r"_.*")}
        groups.append([driver[f"{side}_{stem}"] for stem in order])
        if side == "xbp":
            groups.append(take(rest, r"xck.*"))

    # cs1 and ci1 units interleaved in rows abba, cg beside them
    named = {d["name"]: d for d in devices}
    a = ["xcip{}", "xcsp{}", "xcin{}", "xcin{}", "xcsn{}", "xcip{}"]
    b = ["xcin{}", "xcsn{}", "xcip{}", "xcip{}", "xcsp{}", "xcin{}"]
    count = {}
    for pattern in (a, b, b, a):
        row = []
        for stem in pattern:
            k = count.get(stem, 0)
            count[stem] = k + 1
            row.append(named[stem.format(k)])
        groups.append(row)
    groups[-1] += [named["xcgp"], named["xcgn"]]
    take(rest, r"xc[si][pn]\d", r"xcg[pn]")

    groups += [take(rest, r"x(s[12][pn]|rg|rc|rv)_.*"), rest]
    return groups


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    subckts = {}
    for name in ("ota1", "int1"):
        read_subckts(ROOT / "cir" / f"{name}.spice", subckts)
    plans = {"ota1": ota1_plan, "int1": int1_plan}
    jobs = {name: ([d for d in flatten(subckts, name) if d["kind"] != "well"], plan) for name, plan in plans.items()}
    jobs = {name: (devices, plan(devices)) for name, (devices, plan) in jobs.items()}

    # one klayout run makes every pcell the cells use
    request = {pcell_key(d): (d["kind"], {"w": d["w"], "l": d["l"]} if d["kind"] == "cmim"
                              else {"w": d["w"], "l": d["l"], "ng": d["ng"]})
               for _, groups in jobs.values() for group in groups for d in group}
    request["ntap1_tap"] = ("ntap1", {"w": "1u", "l": "1u"})
    request["ptap1_tap"] = ("ptap1", {"w": "1u", "l": "1u"})
    (BUILD / "pcells.json").write_text(json.dumps(request, indent=1))
    python = os.environ.get("PYTHON_EXE") or sys.exit("PYTHON_EXE must name a python with the klayout module")
    # The kit's pcell library writes and deletes fixed names in the temporary folder as it loads, so two
    # layout runs at once (the planted faults' builds) break each other unless each has its own folder.
    with tempfile.TemporaryDirectory() as scratch:
        subprocess.run([python, __file__, "--pcells", str(BUILD / "pcells.json"), str(BUILD / "pcells.gds")],
                       check=True, env={**os.environ, "TMPDIR": scratch})
    pcells = gdstk.read_gds(str(BUILD / "pcells.gds"), unit=1e-6)
    library = {cell.name: cell for cell in pcells.cells}
    Device.taps = library

    for name, (devices, groups) in jobs.items():
        routing = ROUTING.get(name, {})
        gap = routing.get("gap", DEVICE_GAP)
        rows = [row for group in groups if group for row in pack([Device(d, library) for d in group], gap=gap)]
        labels = {net for d in devices for net in d["pins"] if "_" not in net or net in subckts[name]["ports"]}
        labels |= set(subckts[name]["ports"])
        top = draw_cell(name, rows, labels, subckts[name]["ports"], routing=routing)
        gds = gdstk.Library(name, unit=1e-6, precision=1e-9)
        gds.add(top, *top.dependencies(True))
        gds.write_gds(str(BUILD / f"{name}.gds"))
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"{name}: {len(devices)} devices, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--pcells"]:
        make_pcells(sys.argv[2], sys.argv[3])
    else:
        import gdstk
        main()
