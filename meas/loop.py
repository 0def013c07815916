import numpy as np

B1 = 0.5
B2 = 1.0
G = 0.005709
C1 = 2.0
C2 = 1.989
THRESHOLD = 0.75


def zero_frequency(g, b2, sample_rate):
    """Frequency of the noise-transfer-function zeros, 1 - (2 - g b2) z^-1 + z^-2.

    Where g b2 is negative the zeros are real and off the unit circle, and the noise is least at DC,
    so the frequency reads 0.
    """
    return np.arccos(np.clip(1 - g * b2 / 2, -1, 1)) * sample_rate / (2 * np.pi)


def optimal_g(band, sample_rate, b2=B2):
    """g that puts the zeros at band / sqrt(3)."""
    return (2 - 2 * np.cos(2 * np.pi * band / np.sqrt(3) / sample_rate)) / b2


def ideal(x, b1=B1, b2=B2, g=G, c1=C1, c2=C2, threshold=THRESHOLD):
    """Tri-level symbols of the ideal loop for inputs x in full-scale units."""
    x = np.asarray(x, dtype=float)
    v1 = 0.0
    v2 = 0.0
    y = np.zeros(len(x))
    for n, xn in enumerate(x):
        u = xn + c1 * v1 + c2 * v2
        yn = 1.0 if u > threshold else -1.0 if u < -threshold else 0.0
        y[n] = yn
        v1 = v1 + b1 * (xn - yn) - g * v2
        v2 = v2 + b2 * v1
    return y
