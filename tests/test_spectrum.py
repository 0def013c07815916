import numpy as np
import pytest

from meas import spectrum

LENGTH = 1024
RATE = 48e6
BAND = spectrum.band_bin(LENGTH, RATE, 1e6)


def tone(amplitude, signal_bin=5):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / LENGTH)


def test_known_noise_gives_known_sndr():
    generator = np.random.default_rng(7)
    sigma = 1e-3
    # white noise spreads over LENGTH/2 bins, the band keeps the bins from 3 to BAND less five signal bins
    in_band = (BAND - 3 + 1 - 5) / (LENGTH / 2)
    expected = 10 * np.log10(0.5 / (sigma**2 * in_band))
    # sixteen bins scatter by about 1 dB, so the ratio is averaged over draws
    ratios = [10 ** (spectrum.sndr_db(tone(1.0) + generator.normal(0, sigma, LENGTH), 5, BAND) / -10)
              for _ in range(200)]
    measured = -10 * np.log10(np.mean(ratios))
    assert abs(measured - expected) < 0.5


def test_halving_the_signal_costs_six_db():
    generator = np.random.default_rng(3)
    noise = generator.normal(0, 1e-3, LENGTH)
    full = spectrum.sndr_db(tone(1.0) + noise, 5, BAND)
    half = spectrum.sndr_db(tone(0.5) + noise, 5, BAND)
    assert abs(full - half - 6.02) < 0.2


def test_distortion_out_of_band_is_ignored_and_in_band_counts():
    clean = tone(1.0) + 1e-6 * np.random.default_rng(1).normal(size=LENGTH)
    in_band = clean + 0.01 * np.sin(2 * np.pi * 15 * np.arange(LENGTH) / LENGTH)
    out_of_band = clean + 0.01 * np.sin(2 * np.pi * 100 * np.arange(LENGTH) / LENGTH)
    assert abs(spectrum.sndr_db(in_band, 5, BAND) - 40.0) < 0.5
    assert spectrum.sndr_db(out_of_band, 5, BAND) > 80


def test_garbled_input_fails():
    samples = tone(1.0)
    samples[10] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(samples, 5, BAND)
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(1.0)[:8], 5, BAND)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.zeros(LENGTH), 5, BAND)
