"""Input-referred noise and signal-to-noise ratio.

ngspice's .noise gives the input-referred density in(f) in A/sqrt(Hz). The
channel's input noise over the band f1 to f2 is

    In = sqrt( integral from f1 to f2 of in(f)^2 df )

For a photocurrent of amplitude Ip riding on a mean current of the same size,
as a modulated emitter gives, the signal is Ip / sqrt(2) rms and the photocurrent
adds its shot noise 2 q Ip over the band:

    SNR = 20 log10( (Ip / sqrt(2)) / sqrt(In^2 + 2 q Ip (f2 - f1)) )
"""
import numpy as np

ELEMENTARY_CHARGE = 1.602176634e-19
BAND_HZ = (1e3, 1e6)


def integrated(f, density, band=BAND_HZ):
    """rms noise over the band from a density sampled at the frequencies f.

    Between two samples the power density is taken as a power law a f^b, as
    ngspice does, so that white and 1/f noise integrate exactly.
    """
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.shape != density.shape or f.size < 2:
        raise ValueError("the noise integral needs at least 2 points of equal-length f and density")
    if np.any(np.diff(f) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the frequencies must rise and the density must be a finite non-negative number")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"the density covers {f[0]:.3g} Hz to {f[-1]:.3g} Hz, not the band {low:.3g} Hz to {high:.3g} Hz")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    f, power = f[inside], density[inside] ** 2
    total = 0.0
    for f0, f1, p0, p1 in zip(f[:-1], f[1:], power[:-1], power[1:]):
        if p0 == 0.0 or p1 == 0.0:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        exponent = np.log(p1 / p0) / np.log(f1 / f0)
        if abs(exponent + 1.0) < 1e-9:
            total += p0 * f0 * np.log(f1 / f0)
        else:
            total += p0 * f0 / (exponent + 1.0) * ((f1 / f0) ** (exponent + 1.0) - 1.0)
    return float(np.sqrt(total))


def snr_db(amplitude, input_noise_rms, band=BAND_HZ):
    """Signal-to-noise ratio in dB of a photocurrent of the given amplitude, with its own shot noise."""
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0) or input_noise_rms < 0:
        raise ValueError("the amplitude must be positive and the noise non-negative")
    shot = 2.0 * ELEMENTARY_CHARGE * amplitude * (band[1] - band[0])
    return 20.0 * np.log10((amplitude / np.sqrt(2.0)) / np.sqrt(input_noise_rms**2 + shot))
