import os
import re
import sys
from pathlib import Path

from meas import deck, record

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def logical_lines(text):
    """Netlist lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cut_gates(netlist, cell, nets):
    """The netlist with every MOS gate on one of nets inside cell moved to the net of that name plus _cut.

    The driving side keeps the old name, so a bench can insert a probe between NET and NET_cut.
    """
    lines = logical_lines(netlist)
    inside = False
    found = False
    moved = {net: 0 for net in nets}
    result = []
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside = True
            found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword[:1] in ("x", "m") and len(fields) > 5 and MOS.match(fields[5]):
            if fields[2] in moved:
                moved[fields[2]] += 1
                fields[2] += "_cut"
                line = " ".join(fields)
        result.append(line)
    if not found:
        raise record.RecordError(f"the netlist has no cell {cell}")
    missing = [net for net, count in moved.items() if count == 0]
    if missing:
        raise record.RecordError(f"no gate of {cell} sits on {', '.join(missing)}")
    return "\n".join(result) + "\n"


def figures(log):
    """The name = number lines that a deck echoes, in order."""
    values = {}
    for name, value in FIGURE.findall(log):
        try:
            values[name] = float(value)
        except ValueError:
            raise record.RecordError(f"{name} printed {value}, not a number") from None
    return values


def main():
    bench, cell = sys.argv[1], sys.argv[2]
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise record.RecordError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = record.run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    cut = folder / "cells_cut.spice"
    cut.write_text(cut_gates(Path(netlist).read_text(), cell, ["gp", "gn"]))
    title, body = (deck.ROOT / bench).read_text().split("\n", 1)
    text = "\n".join([title, f".include {header}", f".include {cut}"]) + "\n" + deck.expand(body)
    run = folder / "loop"
    deck.run_all([(run, text)])
    values = figures((run / "run.log").read_text(errors="replace"))
    if not values:
        raise record.RecordError("the loop deck printed no figures")
    for name, value in values.items():
        record.emit(name, value)


if __name__ == "__main__":
    record.main_guard(main)
