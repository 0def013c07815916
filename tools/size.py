#!/usr/bin/env python3
"""Size the key devices of ota1, ota2 and bias from the gm/ID tables and write doc/sizing.md."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# pelgrom threshold coefficients of the kit's mismatch library, mV um per device
AVT_MV_UM = {"nmos": 3.9, "pmos": 2.2}

# cell, instance, kind, l um, vds v, id uA, gm/id, fingers, reason
DEVICES = [
    ("ota1", "xm1 xm2", "pmos", 0.25, 0.6, 203.5, 17, 8, "input pair, gm/id for gbw at the lower tail current"),
    ("ota1", "xmt", "pmos", 0.5, 0.3, 410, 12.5, 41, "tail, vbp density, near 440 ua at its drain voltage"),
    ("ota1", "xms1 xms2", "nmos", 2.0, 0.3, 492, 11.5, 48, "folding sinks, vbn density, 462 ua at their lower vds, above the tail"),
    ("ota1", "xmc1 xmc2", "nmos", 0.25, 0.3, 240, 16, 4, "boosted cascodes, small gate for the booster"),
    ("ota1", "xmp1 xmp2", "pmos", 0.5, 0.15, 121.4, 12.5, 17, "fixed top sources, vbp density, near 145 ua at 0.2 v"),
    ("ota1", "xmr1 xmr2", "pmos", 0.5, 0.15, 85, 12.5, 10, "cmfb top sources, small gate on the control node"),
    ("ota1", "xmq1 xmq2", "pmos", 0.25, 0.3, 244.4, 18.5, 22, "cascodes, vdsat for the upper swing"),
    ("ota1", "xmf1 xmf2", "pmos", 2.0, 0.6, 5, 14, 2, "booster follower, long to track the cs threshold"),
    ("ota1", "xmfb1 xmfb2", "pmos", 0.5, 0.3, 5, 12.5, 1, "booster follower source, vbp density"),
    ("ota1", "xmbl1 xmbl2", "pmos", 0.5, 0.3, 40, 12.5, 4, "booster load, vbp density"),
    ("ota2", "xm1 xm2", "pmos", 0.25, 0.6, 60, 17, 4, "input pair"),
    ("ota2", "xmt", "pmos", 0.5, 0.3, 120, 12.5, 12, "tail, vbp density"),
    ("ota2", "xms1 xms2", "nmos", 2.0, 0.3, 90, 11.5, 9, "folding sinks, vbn density"),
    ("ota2", "xmc1 xmc2", "nmos", 0.25, 0.3, 30, 18, 1, "boosted cascodes"),
    ("ota2", "xmp1 xmp2", "pmos", 0.5, 0.15, 30, 12.5, 3, "top sources, vbp density"),
    ("ota2", "xmq1 xmq2", "pmos", 0.25, 0.3, 30, 17, 3, "cascodes"),
    ("ota2", "xmf1 xmf2", "pmos", 2.0, 0.6, 2.5, 14, 1, "booster follower"),
    ("ota2", "xmb1 xmb2", "nmos", 0.13, 0.3, 10, 9.5, 1, "booster cs"),
    ("ota2", "xmfb1 xmfb2", "pmos", 0.5, 0.3, 2.5, 12.5, 1, "booster follower source"),
    ("ota2", "xmbl1 xmbl2", "pmos", 0.5, 0.3, 10, 12.5, 1, "booster load"),
    ("bias", "xn0", "nmos", 2.0, 0.3, 10, 11.5, 1, "vbn diode, density of the sinks"),
    ("bias", "xn1 xn2", "nmos", 2.0, 0.3, 10, 11.5, 1, "sinks of the vbp and vbpc branches"),
    ("bias", "xp1", "pmos", 0.5, 0.3, 10, 12.5, 1, "vbp diode, density of tails and top sources"),
    ("bias", "xp3", "pmos", 0.5, 0.3, 5, 12.5, 1, "source of the vbnc branch"),
]

GRID_UM = 0.05


def load_table(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    try:
        return [{key: float(value) for key, value in row.items()} for row in rows]
    except (TypeError, ValueError):
        raise SystemExit(f"{path} is garbled")


def density(table, length, vds, target):
    """Drain current per width (uA/um) where gm/id falls through the target."""
    curve = sorted((r for r in table if r["l_um"] == length and r["vds_v"] == vds),
                   key=lambda r: r["vgs_v"])
    if not curve:
        raise SystemExit(f"no curve for l {length} um at vds {vds} V")
    peak = max(range(len(curve)), key=lambda k: curve[k]["gm_id"])
    for low, high in zip(curve[peak:], curve[peak + 1:]):
        if low["gm_id"] >= target > high["gm_id"]:
            share = (low["gm_id"] - target) / (low["gm_id"] - high["gm_id"])
            point = {key: low[key] + share * (high[key] - low[key]) for key in low}
            return point
    raise SystemExit(f"gm/id {target} out of range at l {length} um, vds {vds} V")


def size(tables, kind, length, vds, current, target, fingers):
    point = density(tables[kind], length, vds, target)
    finger = current / point["id_ua_per_um"] / fingers
    finger = max(GRID_UM, round(finger / GRID_UM) * GRID_UM)
    return round(finger * fingers, 2), point


def read_cells():
    widths = {}
    for cell in ("ota1", "ota2", "bias"):
        text = (ROOT / "cir" / f"{cell}.spice").read_text()
        for match in re.finditer(r"^(x\w+) .* w=([\d.]+)u l=([\d.]+)u(?: ng=(\d+))?", text, re.M):
            widths[(cell, match.group(1))] = (float(match.group(2)), float(match.group(3)),
                                              int(match.group(4) or 1))
    return widths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "tables"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "sizing.md"))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    tables = {kind: load_table(Path(args.tables) / f"{kind}_{args.corner}.csv")
              for kind in ("nmos", "pmos")}
    cells = read_cells()

    rows = []
    mismatched = []
    for cell, names, kind, length, vds, current, target, fingers, reason in DEVICES:
        width, point = size(tables, kind, length, vds, current, target, fingers)
        for name in names.split():
            drawn = cells.get((cell, name))
            if drawn is None or abs(drawn[0] - width) > 0.011 or drawn[1] != length \
                    or drawn[2] != fingers:
                mismatched.append(f"{cell} {name}: sized w={width}u l={length}u ng={fingers},"
                                  f" drawn {drawn}")
        sigma = AVT_MV_UM[kind] * math.sqrt(2) / math.sqrt(width * length)
        rows.append((cell, names, kind, current, target, width, length, fingers,
                     point["vgs_v"], point["ft_ghz"], point["gm_gds"], sigma, reason))

    lines = ["# Device sizes", "",
             f"Generated by tools/size.py from the {args.corner} gm/ID tables in tables/."
             " Do not edit.", "",
             "Each width is the drain current divided by the current density at which the"
             " target gm/ID is reached, at the listed length and drain voltage. Mirrored"
             " devices share the density of their bias diode, so their gm/ID targets are"
             " equal. The pair offset is the threshold term of the kit's mismatch model for"
             " two devices, before the gain of the input pair divides it.", "",
             "| cell | device | type | ID (uA) | gm/ID (1/V) | W (um) | L (um) | fingers"
             " | VGS (V) | fT (GHz) | gm/gds | pair offset sigma (mV) | reason |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        cell, names, kind, current, target, width, length, fingers, vgs, ft, gain, sigma, reason = row
        lines.append(f"| {cell} | {names} | {kind} | {current:g} | {target:g} | {width:g} |"
                     f" {length:g} | {fingers} | {vgs:.2f} | {ft:.2f} | {gain:.0f} |"
                     f" {sigma:.2f} | {reason} |")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(Path(args.out).relative_to(ROOT) if Path(args.out).is_relative_to(ROOT) else args.out)
    if mismatched:
        sys.stderr.write("netlist differs from the sizing:\n  " + "\n  ".join(mismatched) + "\n")
        raise SystemExit(1)


if __name__ == "__main__":
    main()
