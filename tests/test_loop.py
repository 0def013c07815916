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
    # a resonator of the wrong sign has real zeros, whose notch sits at DC
    assert loop.zero_frequency(-g, 1.0, RATE) == 0


def test_ideal_loop_follows_a_dc_input_with_either_sign():
    for level in (0.3, -0.3):
        y = loop.ideal(np.full(4096, level))
        assert abs(y[100:].mean() - level) < 0.01


def test_resonator_gains_over_zeros_at_dc():
    length = 16384
    signal_bin = 81
    x = 0.7 * np.sin(2 * np.pi * signal_bin * np.arange(length) / length)
    band = spectrum.band_bin(length, RATE, 1e6)
    with_zeros = spectrum.sndr_db(loop.ideal(x), signal_bin, band)
    at_dc = spectrum.sndr_db(loop.ideal(x, g=0.0), signal_bin, band)
    assert with_zeros > at_dc + 2
    assert 58 < with_zeros < 66


def test_test_mode_sums_land_on_their_fractions():
    for fraction, expected in ((0.0, 0), (0.5, 64), (-0.5, -64)):
        y = loop.ideal(np.full(16 + 128, fraction))
        assert abs(y[16:].sum() - expected) <= 2


def test_dead_zone_follows_the_threshold():
    # a constant input inside the dead zone gives no symbol at first, and one at once when outside
    assert loop.ideal([0.7])[0] == 0
    assert loop.ideal([0.8])[0] == 1
    assert loop.ideal([-0.8])[0] == -1
    assert loop.ideal([0.7], threshold=0.55)[0] == 1
