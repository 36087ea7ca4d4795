"""Second-order low-pass response: natural frequency, Q, -3 dB bandwidth and peaking.

    H(f) = K / (1 - (f/f0)^2 + j f / (f0 Q))
"""
import numpy as np
from scipy.optimize import least_squares


def low_pass(f, f0, q, gain=1.0):
    ratio = np.asarray(f, dtype=float) / f0
    return gain / (1.0 - ratio**2 + 1j * ratio / q)


def bandwidth(f0, q):
    """-3 dB frequency of the two-pole low-pass."""
    a = 1.0 - 1.0 / (2.0 * q**2)
    return f0 * np.sqrt(a + np.sqrt(a**2 + 1.0))


def peaking_db(q):
    """Peak of |H| over its DC value, 0 dB for Q at or below 1/sqrt(2)."""
    if q <= 1.0 / np.sqrt(2.0):
        return 0.0
    return float(20.0 * np.log10(q / np.sqrt(1.0 - 1.0 / (4.0 * q**2))))


def fit_low_pass(f, h, hold_gain=False):
    """Fits K, f0 and Q to a sampled complex response. Returns (gain, f0, q, rms error).

    With hold_gain, K is the response at the lowest frequency and only f0 and Q are fitted.
    """
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    if f.shape != h.shape or f.size < 5 or not np.all(np.isfinite(h)):
        raise ValueError("the response fit needs at least 5 finite points of equal-length f and H")
    gain0 = h[0].real
    if gain0 == 0:
        raise ValueError("the response has no DC value")
    crossing = np.nonzero(np.abs(h) < abs(gain0) / np.sqrt(2.0))[0]
    if crossing.size == 0:
        raise ValueError("the response never falls 3 dB, so f0 and Q are undefined")
    f_guess = f[crossing[0]]

    def residual(x):
        scale = 1.0 if hold_gain else np.exp(x[2])
        error = np.log(low_pass(f, np.exp(x[0]), np.exp(x[1]), gain0 * scale) / h)
        return np.concatenate([error.real, error.imag])

    start = [np.log(f_guess), np.log(0.7)] + ([] if hold_gain else [0.0])
    result = least_squares(residual, start)
    if not result.success:
        raise RuntimeError(f"the response fit did not converge: {result.message}")
    gain = gain0 if hold_gain else gain0 * np.exp(result.x[2])
    return (float(gain), float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(np.sqrt(np.mean(result.fun**2))))


def minus_3db(f, h):
    """The first frequency at which |H| falls 3 dB below its value at the lowest frequency."""
    f, magnitude = np.asarray(f, dtype=float), np.abs(np.asarray(h))
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("the frequencies must rise")
    level = magnitude[0] / np.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise ValueError("the response never falls 3 dB within the sweep")
    k = below[0]
    # interpolate in log frequency and dB
    x0, x1 = np.log(f[k - 1]), np.log(f[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)))


def fit_band(f, h, floor=0.25):
    """K from the lowest frequency, and f0 and Q fitted over the band where |H| stays above floor of K.

    Above that band the poles that a two-pole form leaves out take over.
    """
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    if f.shape != h.shape or f.size < 5 or not np.all(np.isfinite(h)):
        raise ValueError("the response fit needs at least 5 finite points of equal-length f and H")
    outside = np.nonzero(np.abs(h) < floor * abs(h[0]))[0]
    end = outside[0] if outside.size else f.size
    return fit_low_pass(f[:end], h[:end], hold_gain=True)
