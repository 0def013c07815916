import numpy as np


def hann(length):
    n = np.arange(length)
    return 0.5 - 0.5 * np.cos(2 * np.pi * n / length)


def sndr_db(samples, signal_bin, band_bins, guard=2, dc_bins=3):
    """In-band SNDR of a coherent tone, Hann window: signal over everything else in band."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 16:
        raise ValueError("record too short")
    if not 0 < signal_bin - guard and signal_bin + guard <= band_bins < length // 2:
        raise ValueError("signal bin and band do not fit the record")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples that are not finite")
    spectrum = np.abs(np.fft.rfft(samples * hann(length))) ** 2
    bins = np.arange(len(spectrum))
    signal = (bins >= signal_bin - guard) & (bins <= signal_bin + guard)
    noise = (bins >= dc_bins) & (bins <= band_bins) & ~signal
    signal_power = spectrum[signal].sum()
    noise_power = spectrum[noise].sum()
    if signal_power <= 0:
        raise ValueError("no signal in the signal bins")
    if noise_power <= 0:
        return float("inf")
    return 10 * np.log10(signal_power / noise_power)


def band_bin(length, sample_rate, band):
    return int(np.floor(band * length / sample_rate))
