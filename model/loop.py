"""Core loop: the loop that holds M1's drain S1 at VC1 through M3 and the gate node G.

Its loop gain has one pole at S1 and one at G:

    T(s) = T0 / ((1 + s/pS) (1 + s/pG))
    T0 = gm1 gm3 RG / gS,   pS = gS / CS1,   pG = 1 / (RG CG)

where gS is the conductance at S1 and CS1 holds the photodiode. M1's gate drive
takes the share T / (1 + T) of a current into S1, and the rest, 1 / (1 + T0) at
low frequency, is the loop error. The share is a two-pole low-pass

    S(f) = S0 / (1 - (f/f0)^2 + j f / (f0 Q)),   S0 = T0 / (1 + T0)
    2 pi f0 = sqrt(pS pG (1 + T0)),   which is about sqrt(gm1 gm3 / (CS1 CG))
    Q = 2 pi f0 / (pS + pG),          which is about sqrt(gm1 gm3 CS1 / CG) / gS

The core loop block run gives S(f) as gm1 times the gate voltage per ampere into
S1, with gm1 from the triode law, and the fit below returns S0, f0 and Q, and
from them T0, pS and pG.
"""
import numpy as np

from . import response


def share(params, f):
    """The part of a current into S1 that M1's gate drive takes, at the frequencies f."""
    return response.low_pass(f, params["f0"], params["q"], params["s0"])


def loop_error(params):
    return 1.0 - params["s0"]


def fit_share(f, measured, band_floor=0.25):
    """S0 from the lowest frequency, and f0 and Q fitted over the band where the share stays above band_floor of S0.

    Above that band the cascode and mirror poles that the two-pole form leaves out
    take over.
    """
    f, measured = np.asarray(f, dtype=float), np.asarray(measured, dtype=complex)
    if f.shape != measured.shape or f.size < 5 or not np.all(np.isfinite(measured)):
        raise ValueError("the loop fit needs at least 5 finite points of equal-length f and S")
    if not 0.0 < measured[0].real < 1.0:
        raise ValueError(f"the low-frequency share {measured[0].real:.4g} is not between 0 and 1")
    # the lowest frequency must lie on the flat part, well below f0
    measured = measured.copy()
    measured[0] = abs(measured[0])
    s0, f0, q, rms = response.fit_band(f, measured, band_floor)
    t0 = s0 / (1.0 - s0)
    # open-loop poles: pS + pG = w0 / Q and pS pG = w0^2 / (1 + T0)
    w0 = 2.0 * np.pi * f0
    total, product = w0 / q, w0**2 / (1.0 + t0)
    root = np.sqrt(max(total**2 - 4.0 * product, 0.0))
    return {"s0": s0, "f0": f0, "q": q, "fit_rms": rms, "t0": t0,
            "ps": float((total + root) / 2.0), "pg": float((total - root) / 2.0)}
