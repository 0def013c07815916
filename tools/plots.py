import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from meas import loop, record, spectrum, typ
from model import params
from model.loop import simulate
from tools import datasheet, runs
from tools.runs import RunError

SAMPLE_RATE = datasheet.SAMPLE_RATE
BAND = datasheet.BAND
SIZE = (6, 4)
DPI = 100


def transfer(parameters, frequencies):
    """NTF and STF of the loop equations with the DAC and input coefficients apart, quantizer gain 1."""
    z = np.exp(2j * np.pi * np.asarray(frequencies) / SAMPLE_RATE)
    p = parameters
    resonator = (z - 1) ** 2 + p.g * p.b2 * z
    summer = p.c1 * (z - 1) + p.c2 * p.b2 * z
    denominator = resonator + p.b1_dac * summer
    return resonator / denominator, (resonator + p.b1 * summer) / denominator


def ntf_zero(parameters):
    """Frequency of the NTF zeros, which lie on the unit circle only for 0 < g b2 < 4."""
    if not 0 < parameters.g * parameters.b2 < 4:
        raise RunError(f"g b2 = {parameters.g * parameters.b2:g} puts no NTF zero on the unit circle")
    return float(loop.zero_frequency(parameters.g, parameters.b2, SAMPLE_RATE))


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Source": source})
    plt.close(figure)


def plot_transfer(parameters, source, path):
    frequencies = np.logspace(4, np.log10(SAMPLE_RATE / 2), 2000)
    zero = ntf_zero(parameters)
    frequencies = np.sort(np.append(frequencies, zero * (1 + np.array([-1e-4, 0, 1e-4]))))
    ntf, stf = transfer(parameters, frequencies)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequencies, 20 * np.log10(np.maximum(np.abs(ntf), 1e-12)), label="NTF")
    axes.semilogx(frequencies, 20 * np.log10(np.abs(stf)), label="STF")
    axes.axvline(zero, color="0.4", linestyle=":")
    axes.annotate(f"zero {zero / 1e3:.1f} kHz", (zero, -100), xytext=(-5, 0), textcoords="offset points", ha="right")
    axes.axvline(BAND, color="0.6", linestyle="--", label="band edge")
    axes.set_ylim(-120, 20)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title(f"loop equations, {parameters.corner} coefficients")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right")
    save(figure, path, source)


def plot_ota1_loop(columns, margin_deg, unity_mhz, source, path):
    frequencies = record.column(columns, "frequency")
    gain = record.column(columns, "dm_db")
    phase = record.column(columns, "dm_ph")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.semilogx(frequencies, gain)
    upper.axhline(0, color="0.6", linestyle="--")
    upper.set_ylabel("gain (dB)")
    lower.semilogx(frequencies, phase)
    lower.axhline(-180, color="0.6", linestyle="--")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.axvline(unity_mhz * 1e6, color="0.4", linestyle=":")
        axes.grid(True, which="both", alpha=0.3)
    upper.set_title(f"OTA1 differential loop gain, phase margin {margin_deg:.1f} deg at {unity_mhz:.0f} MHz")
    save(figure, path, source)


def amplitude_spectrum_db(y):
    """Hann-windowed spectrum in dBFS, where a full-scale sine reads 0 dB."""
    window = spectrum.hann(len(y))
    magnitude = np.abs(np.fft.rfft(np.asarray(y) * window)) / (window.sum() / 2)
    return 20 * np.log10(np.maximum(magnitude, 1e-9))


def plot_spectrum(y_transistor, y_model, zero, source, path):
    length = len(y_transistor)
    frequencies = np.arange(length // 2 + 1) * SAMPLE_RATE / length
    band = spectrum.band_bin(length, SAMPLE_RATE, BAND)
    figure, axes = plt.subplots(figsize=SIZE)
    for y, label, width in ((y_transistor, "transistors", 1.2), (y_model, "model", 0.8)):
        sndr = spectrum.sndr_db(y, typ.TONE_BIN, band)
        axes.semilogx(frequencies[1:], amplitude_spectrum_db(y)[1:], linewidth=width,
                      label=f"{label}, SNDR {sndr:.1f} dB")
    axes.axvline(BAND, color="0.6", linestyle="--", label="band edge")
    axes.axvline(zero, color="0.4", linestyle=":", label="NTF zero")
    axes.set_ylim(-120, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("amplitude (dBFS)")
    axes.set_title(f"typical record, {length} samples, Hann window")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right")
    save(figure, path, source)


def model_symbols(x_fs, parameters):
    return np.asarray(simulate(np.asarray(x_fs) * typ.FULL_SCALE, parameters).y)


def make(paths):
    commit, checks = datasheet.load_check(paths)
    main = next((run for run in checks if run.config.name == "runreso"), None)
    if main is None:
        raise RunError("no check of signoff/runreso.toml")
    typical = main.config.typical
    model_folder = runs.run_folder(main, "model", typical)
    try:
        parameters = params.read(model_folder / "params.json")
    except params.ParameterError as error:
        raise RunError(str(error)) from None
    source = f"the check of {commit}"
    doc = paths.root / "doc"

    plot_transfer(parameters, source, doc / "transfer.png")

    folder = runs.run_folder(main, "ota1_loop", typical)
    printed = runs.figures(folder)
    if "pm_dm_deg" not in printed or "ugf_dm_mhz" not in printed:
        raise RunError(f"{folder}: no pm_dm_deg or ugf_dm_mhz")
    try:
        columns = record.read_wrdata(folder / "loop" / "ota1_loop.txt")
    except record.RecordError as error:
        raise RunError(str(error)) from None
    plot_ota1_loop(columns, printed["pm_dm_deg"], printed["ugf_dm_mhz"], source, doc / "ota1_loop.png")

    typ_run = main if datasheet.checked_typ(main) else datasheet.load_typ(paths, main.config)
    if typ_run is None:
        if not (doc / "spectrum.png").is_file():
            raise RunError(f"no make typ run in {paths.typ} and no committed doc/spectrum.png")
        print(f"plots: no make typ run in {paths.typ}, doc/spectrum.png is kept as committed")
        return
    typ_folder = runs.run_folder(typ_run, "typ", typ_run.config.typical)
    try:
        columns = record.read_wrdata(typ_folder / "typ.txt")
        x, y, _ = typ.symbols(columns, typ_run.config.supplies[typ_run.config.typical])
    except record.RecordError as error:
        raise RunError(f"{typ_folder}: {error}") from None
    y_model = model_symbols(x, parameters)[typ.WARM_UP:]
    zero = loop.zero_frequency(parameters.g, parameters.b2, SAMPLE_RATE)
    plot_spectrum(y, y_model, zero, f"{typ_run.label} (transistors) and the model with the parameters at "
                                    f"{typical} from {source}", doc / "spectrum.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", help="the build folder of the check (default build)")
    parser.add_argument("--typ", help="the make typ run folder (default build/signoff/runreso.sim.typ)")
    args = parser.parse_args()
    try:
        make(datasheet.Paths(runs.ROOT, args.build, args.typ))
    except RunError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
