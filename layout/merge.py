"""Parallel fingers of Magic's extracted netlist merged into one instance each.

Magic writes every finger of a drawn device as a transistor of its own, which doubles the CPU of a
bench. Fingers on the same gate, bulk and pair of channel nets, with the same model, width and
length, become one instance with m set to their count. Their junction areas and perimeters are
averaged, so m times each gives the same total as the fingers. Wiring capacitors are kept as Magic
wrote them. The well diodes of the cell's schematic are added before the end of the cell, since Magic
extracts no well junction.

    python3 layout/merge.py build/extracted/int1.spice build/extracted/int1.merged.spice
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.core import ROOT, flatten, read_subckts, value  # noqa: E402
from meas.probe import logical_lines  # noqa: E402

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")


def well_diodes(cell, schematic):
    """Instance lines for the well diodes of a schematic cell, on the nets named as Magic names them."""
    devices = flatten(read_subckts(schematic), cell)
    return [f"Xwell{k} {' '.join(d['pins'])} isolbox w={d['w']} l={d['l']}"
            for k, d in enumerate(d for d in devices if d["kind"] == "well")]


def merge(text, wells=()):
    out = []
    groups = {}
    order = []
    for line in logical_lines(text):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in MOS:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if set(params) - {"w", "l", "ad", "as", "pd", "ps", "pre_layout", "ng", "m"}:
            raise ValueError(f"{name}: unexpected parameters in {line!r}")
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise ValueError(f"{name}: already merged or multi-finger")
        # one orientation for both ends of the channel
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = (model, drain, gate, source, bulk, params["w"], params["l"])
        if key not in groups:
            groups[key] = []
            order.append((len(out), key))
            out.append(None)
        groups[key].append({k: value(params.get(k, "0")) for k in JUNCTION})

    for index, key in order:
        model, drain, gate, source, bulk, width, length = key
        fingers = groups[key]
        count = len(fingers)
        junction = " ".join(f"{k}={sum(f[k] for f in fingers) / count:.6g}" for k in JUNCTION)
        out[index] = (f"Xm{index} {drain} {gate} {source} {bulk} {model} w={width} l={length} {junction} "
                      f"m={count} pre_layout=0")
    if wells:
        end = max(k for k, line in enumerate(out) if line.lower().startswith(".ends"))
        out[end:end] = list(wells)
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED MERGED")
    source, target = map(Path, sys.argv[1:])
    text = source.read_text()
    cell = source.name.split(".")[0]
    merged = merge(text, well_diodes(cell, ROOT / "cir" / f"{cell}.spice"))
    before = sum(1 for line in logical_lines(text) if len(line.split()) > 5 and line.split()[5] in MOS)
    after = sum(1 for line in merged.splitlines() if len(line.split()) > 5 and line.split()[5] in MOS)
    target.write_text(merged)
    wells = merged.count(" isolbox ")
    print(f"{source.name}: {before} fingers merged into {after} transistors, {wells} well diodes added")


if __name__ == "__main__":
    main()
