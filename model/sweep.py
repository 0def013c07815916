import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from model import params, sndr

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = 65536
SEED = 1
AMPLITUDES_DBFS = np.concatenate([np.arange(-40.0, -12.0, 2.0), np.arange(-12.0, 1.0)])
TABLE = ROOT / "build" / "sndr" / "sndr.csv"
PICTURE = ROOT / "doc" / "sndr.png"

# where the model bench leaves params.json, the whole check's run first
RUNS = {
    "signoff run": ROOT / "build" / "signoff" / "runreso" / "spec" / "model",
    "signoff sim": ROOT / "build" / "signoff" / "runreso.sim.model" / "spec" / "model",
}


def corners():
    return [corner["name"] for corner in tomllib.loads(sndr.LIMITS.read_text())["corner"]]


def parameter_file(corner, folder=None):
    folders = {"--folder": Path(folder)} if folder else RUNS
    for source, path in folders.items():
        if (path / corner / "params.json").is_file():
            return source, path / corner / "params.json"
    raise params.ParameterError(
        f"no params.json for {corner} under {', '.join(str(path) for path in folders.values())}: "
        f"run `signoff sim signoff/runreso.toml model --corner {corner}` or `make check`")


def corner_sweeps(parameters, samples=SAMPLES, amplitudes_dbfs=AMPLITUDES_DBFS):
    shift_v = sndr.dead_zone_shift_v(parameters)
    run = lambda sign: lambda amplitude: sndr.model_point(parameters, samples, amplitude, SEED, sign * shift_v)
    return {case: sndr.sweep(run(sign), amplitudes_dbfs) for case, sign in sndr.CASES.items()}


def ideal_sweep(samples=SAMPLES, amplitudes_dbfs=AMPLITUDES_DBFS):
    nominal = params.nominal()
    threshold = nominal.threshold_upper_v / nominal.full_scale_v
    return sndr.sweep(lambda amplitude: sndr.ideal_point(samples, amplitude, nominal.g, threshold), amplitudes_dbfs)


def write_table(path, sweeps, ideal):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        table = csv.writer(file)
        table.writerow(["corner", "case", "amplitude_dbfs", "sndr_db", "v1_peak_v", "v2_peak_v"])
        rows = [(corner, case, point) for corner, cases in sweeps.items() for case, points in cases.items()
                for point in points]
        rows += [("ideal", "nominal", point) for point in ideal]
        for corner, case, point in rows:
            peaks = ["" if math.isnan(value) else f"{value:.4f}" for value in (point.v1_peak_v, point.v2_peak_v)]
            table.writerow([corner, case, f"{point.amplitude_dbfs:g}", f"{point.sndr_db:.3f}", *peaks])


def draw(path, sweeps, ideal):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    # thresholds as measured against the ideal loop's, with each corner's worst case in the legend
    for corner, cases in sweeps.items():
        case, value = sndr.worst({name: sndr.peak(points).sndr_db for name, points in cases.items()})
        points = cases["nominal"]
        axes.plot([point.amplitude_dbfs for point in points], [point.sndr_db for point in points],
                  marker=".", label=f"{corner}, worst {value:.1f} dB ({case})")
    axes.plot([point.amplitude_dbfs for point in ideal], [point.sndr_db for point in ideal], "k--",
              label="ideal loop")
    row_db = sndr.limit("sndr_model", "min")
    axes.axhline(row_db, color="red", linewidth=0.8)
    axes.text(AMPLITUDES_DBFS[0], row_db + 1, f"sndr_model, {row_db:g} dB", color="red", fontsize=8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 1 MHz (dB)")
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep")
    parser.add_argument("--folder", help="read CORNER/params.json under this folder instead of the bench runs")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--picture", type=Path, default=PICTURE)
    options = parser.parse_args(arguments)

    # every corner is found before the long runs start
    files = {corner: parameter_file(corner, options.folder) for corner in corners()}
    sweeps = {}
    for corner, (source, path) in files.items():
        print(f"{corner}: {path} ({source})", flush=True)
        sweeps[corner] = corner_sweeps(params.read(path), options.samples)
    ideal = ideal_sweep(options.samples)

    write_table(options.table, sweeps, ideal)
    draw(options.picture, sweeps, ideal)

    print(f"{'corner':8} {'narrow':>7} {'nominal':>7} {'wide':>7} {'peak':>7} {'at':>6} {'overload':>8}")
    for corner, cases in sweeps.items():
        peaks = {case: sndr.peak(points).sndr_db for case, points in cases.items()}
        case, value = sndr.worst(peaks)
        best = sndr.peak(cases[case])
        print(f"{corner:8} {peaks['narrow']:7.2f} {peaks['nominal']:7.2f} {peaks['wide']:7.2f} {value:7.2f} "
              f"{best.amplitude_dbfs:6g} {sndr.overload_dbfs(cases[case]):8g}")
    print(f"{'ideal':8} {'':7} {sndr.peak(ideal).sndr_db:7.2f} {'':7} {'':7} {sndr.peak(ideal).amplitude_dbfs:6g} "
          f"{sndr.overload_dbfs(ideal):8g}")
    print(f"wrote {options.table} and {options.picture}")


if __name__ == "__main__":
    try:
        main()
    except (params.ParameterError, sndr.SweepError) as error:
        sys.exit(f"model.sweep: {error}")
