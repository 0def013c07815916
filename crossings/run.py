import argparse
import concurrent.futures
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"

CROSSINGS = {
    "slow_high": "slow MOS, worst passives, -40 C, 1.32 V",
    "fast_low": "fast MOS, best passives, 105 C, 1.08 V",
    "slow_best": "slow MOS, best passives",
    "fast_worst": "fast MOS, worst passives",
}

CORNERS = {
    "ss_cold_hv": "ss, -40 C, 1.32 V, wcs",
    "ff_hot_lv": "ff, 105 C, 1.08 V, bcs",
    "ss_bcs_cold_lv": "ss, -40 C, 1.08 V, bcs",
    "ss_bcs_cold_hv": "ss, -40 C, 1.32 V, bcs",
    "ss_bcs_hot_lv": "ss, 105 C, 1.08 V, bcs",
    "ff_wcs_cold_lv": "ff, -40 C, 1.08 V, wcs",
    "ff_wcs_cold_hv": "ff, -40 C, 1.32 V, wcs",
    "ff_wcs_hot_lv": "ff, 105 C, 1.08 V, wcs",
}

# passive crossings at the temperature and supply that are worse for the block
HOT_LOW = ("ss_bcs_hot_lv", "ff_wcs_hot_lv")
COLD_LOW = ("ss_bcs_cold_lv", "ff_wcs_cold_lv")
COLD_HIGH = ("ss_bcs_cold_hv", "ff_wcs_cold_hv")

BENCHES = {
    "ota1_gain": (HOT_LOW, ["gain_min_db"],
                  "The gain is least hot, and the row holds the bench at 1.08 V."),
    "ota1_loop": (COLD_HIGH, ["pm_dm_deg", "pm_cm_deg", "pm_boost_deg", "ugf_dm_mhz"],
                  "The differential margin is least at the fast, cold corner at 1.32 V."),
    "ota2_loop": (COLD_HIGH, ["pm_dm_deg", "pm_cm_deg", "pm_boost_deg", "ugf_dm_mhz"],
                  "The differential margin is least at the fast, cold corner at 1.32 V."),
    "sw_ron": (COLD_LOW, ["ron_bsw_kohm", "ron_bsw4_kohm", "ron_tg_kohm", "ron_tg_small_kohm", "ron_vcmi_kohm",
                          "ron_vrefn_kohm", "ron_vrefp_kohm", "tau_in_ns", "bottom_min_v"],
               "Gate drive is least cold at 1.08 V, where the transmission gates have their dead band."),
    "int1_settle": (HOT_LOW, ["settle_ns"], "Settling is slowest at 105 C and 1.08 V."),
    "res_ring": (COLD_LOW, ["f0_khz", "decay_pct"],
                 "The ring decays fastest at ss_cold, where the OTAs lose the most gain at their outputs' levels."),
    "in_track": (COLD_LOW, ["sndr_db", "gain_err_pct"],
                 "The bootstrapped input switch has the least gate drive cold at 1.08 V, where its resize for the "
                 "bottom plate once cost the sampled input 33 dB at ss_cold."),
    "quant_offset": (COLD_LOW, ["upper_th_mv", "lower_th_mv"],
                     "Regeneration is slowest cold at 1.08 V. One run without mismatch, so the thresholds are nominal."),
}

# a section whose figures come from a circuit that the present one has replaced, with what is known of the present
# one; written while the section's runs include that commit
SUPERSEDED = {
    "ota1_gain": ("88f994b", "These figures come from an OTA1 before the present one and its common-mode window. "
                  "The present OTA1 misses 55 dB at VCM + 30 mV at ff_hot_lv."),
}


def corners_of(bench):
    slow, fast = BENCHES[bench][0]
    return {"slow_high": "ss_cold_hv", "fast_low": "ff_hot_lv", "slow_best": slow, "fast_worst": fast}


def parse(output, bench, corner):
    """Figures, row verdicts and faults from the output of one signoff sim."""
    figures = {}
    rows = {}
    fault = None
    for line in output.splitlines():
        if line.startswith("row "):
            match = re.match(r"row (\S+), ([^:]+): ", line)
            if match:
                rows[match.group(1)] = match.group(2)
            continue
        if not line.startswith(f"{bench} {corner}") or ": " not in line:
            continue
        text = line.split(": ", 1)[1]
        if not re.match(r"[\w.]+=", text):
            fault = text
            continue
        for word in text.split(", "):
            word = word.split(" and ")[0]
            if "=" in word:
                name, value = word.split("=", 1)
                figures[name.strip()] = value.strip()
    if not figures and fault is None:
        fault = "no figures in the output of signoff sim"
    return figures, rows, fault


def fallback(folder):
    return any("Transient op finished" in log.read_text(errors="replace") for log in folder.rglob("run.log"))


def logged(folder):
    """Every figure the bench wrote, as signoff sim prints only the first of a long list."""
    figures = {}
    for log in sorted(folder.rglob("run.log")) + sorted(folder.rglob("post.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"([a-z]\w*) = (\S+)", line.strip())
            if match:
                figures[match.group(1)] = match.group(2)
    return figures


def run(bench, corner, revision):
    folder = OUT / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    figures, rows, fault = parse(output, bench, corner)
    return {"bench": bench, "corner": corner, "revision": revision, "figures": figures, "rows": rows, "fault": fault,
            "fallback": fallback(folder), "output": output, "logged": logged(folder)}


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def cell(result, figure):
    if result is None:
        return "not run"
    if result["fault"]:
        return "failed"
    return result["figures"].get(figure, "not printed")


def write_doc(results):
    for result in results.values():
        result["figures"], result["rows"], result["fault"] = parse(result["output"], result["bench"], result["corner"])
        if not result["fault"]:
            result["figures"] = {**result.get("logged", {}), **result["figures"]}
    revisions = sorted({result.get("revision", "unknown") for result in results.values()})
    lines = ["# Crossings", "",
             "Each block's shortest bench runs once at the crossings of the specification's ranges that the "
             "sign-off corners leave out. This page is generated by `make crossings` (crossings/run.py), which "
             "runs `signoff sim crossings/crossings.toml BENCH --corner NAME` for each bench and crossing. "
             "crossings/crossings.toml is kept outside signoff/, so CI does not run it. Its rows copy the "
             "limits of the sign-off rows that these benches feed.", "",
             f"The figures below come from commit {' and '.join(revisions)}.", "",
             "| corner | process, temperature, supply, passives |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in CORNERS.items()]
    lines += ["", "The first two crossings are the same for every bench. For the passive crossings each bench "
              "takes the temperature and supply that are worse for its block, as given under its heading.", ""]
    for bench, (choice, figures, reason) in BENCHES.items():
        names = corners_of(bench)
        row = [results.get(f"{bench}/{names[key]}") for key in CROSSINGS]
        runs = sorted({result.get("revision", "unknown") for result in row if result})
        superseded = SUPERSEDED.get(bench)
        later = f" {superseded[1]}" if superseded and superseded[0] in runs else ""
        lines += [f"## {bench}", "", f"{reason} Passive crossings: {choice[0]} and {choice[1]}. "
                  f"Run at commit {' and '.join(runs) or 'none'}.{later}", "",
                  "| figure | " + " | ".join(f"{CROSSINGS[key]} ({names[key]})" for key in CROSSINGS) + " |",
                  "|---" * (len(CROSSINGS) + 1) + "|"]
        for figure in figures:
            lines.append(f"| {figure} | " + " | ".join(str(cell(result, figure)) for result in row) + " |")
        verdicts = sorted({name for result in row if result for name in result["rows"]})
        for name in verdicts:
            lines.append(f"| row {name} | " + " | ".join(
                (result["rows"].get(name, "-") if result else "not run") for result in row) + " |")
        notes = []
        for key, result in zip(CROSSINGS, row):
            if result and result["fault"]:
                notes.append(f"At {names[key]} the run failed: {result['fault']}")
            if result and result["fallback"]:
                notes.append(f"At {names[key]} the operating point converged only by ngspice's transient fallback.")
        if notes:
            lines += [""] + notes
        lines.append("")
    DOC.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="only these crossings")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    benches = args.bench or list(BENCHES)
    if unknown := [bench for bench in benches if bench not in BENCHES]:
        sys.exit(f"error: no bench {', '.join(unknown)}")
    OUT.mkdir(parents=True, exist_ok=True)
    store = OUT / "results.json"
    revision = commit()
    jobs = [(bench, corners_of(bench)[key], revision) for bench in benches for key in (args.crossing or CROSSINGS)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for result in pool.map(lambda job: run(*job), jobs):
            # read the store again, so two invocations at once keep each other's results
            results = json.loads(store.read_text()) if store.exists() else {}
            results[f"{result['bench']}/{result['corner']}"] = result
            store.write_text(json.dumps(results, indent=1))
            state = "failed: " + result["fault"] if result["fault"] else ", ".join(
                f"{name}={value}" for name, value in result["figures"].items() if name in BENCHES[result["bench"]][1])
            print(f"{result['bench']} {result['corner']}: {state}", flush=True)
    write_doc(json.loads(store.read_text()) if store.exists() else {})


if __name__ == "__main__":
    main()
