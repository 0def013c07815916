import numpy as np

from meas import loop, spectrum

RATE = 48e6


def test_optimal_g_and_zero_frequency():
    g = loop.optimal_g(1e6, RATE)
    assert abs(g - 0.005709) < 2e-6
    assert abs(loop.zero_frequency(g, 1.0, RATE) - 1e6 / np.sqrt(3)) < 1.0
    # f0 goes as the square root of g, so doubling g moves it by sqrt(2)
    ratio = loop.zero_frequency(2 * g, 1.0, RATE) / loop.zero_frequency(g, 1.0, RATE)
    assert abs(ratio - np.sqrt(2)) < 1e-3


def test_ideal_loop_follows_a_dc_input_with_either_sign():
    for level in (0.3, -0.3):
        y = loop.ideal(np.full(4096, level))
        assert abs(y[100:].mean() - level) < 0.01


def test_resonator_gains_over_zeros_at_dc():
    length = 16384
    signal_bin = 81
    x = 0.5 * np.sin(2 * np.pi * signal_bin * np.arange(length) / length)
    band = spectrum.band_bin(length, RATE, 1e6)
    with_zeros = spectrum.sndr_db(loop.ideal(x), signal_bin, band)
    at_dc = spectrum.sndr_db(loop.ideal(x, g=0.0), signal_bin, band)
    assert with_zeros > at_dc + 2
    assert 58 < with_zeros < 66
