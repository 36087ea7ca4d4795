"""Triode gain law of the core pair M1 and M2.

In triode a device carries I = beta (VOV - n VDS/2) VDS, so its transconductance
is gm = dI/dVG = beta VDS, and M1 and M2 on one gate mirror a signal in the ratio
of their drain voltages:

    gm2 / gm1 = (beta2 / beta1) (VDS2 / VDS1) c(VDS2) / c(VDS1)

The n VDS/2 term compresses the DC current as the drain end nears pinch-off, and
the same approach to pinch-off makes gm fall below beta VDS at the larger drain
voltage. The compression factor is written

    c(VDS) = 1 - (VDS / VK)^m

with beta, VK and m fitted to the core's gm against VDS at the operating gate
voltage, from the triode block run.
"""
import numpy as np
from scipy.optimize import least_squares


def compression(vds, vk, m):
    return 1.0 - (np.asarray(vds) / vk) ** m


def transconductance(params, vds):
    """gm = beta VDS c(VDS), in S."""
    return params["beta"] * np.asarray(vds) * compression(vds, params["vk"], params["m"])


def dc_current(params, vds):
    """I = beta (VOV - n VDS/2) VDS, the DC current with its VDS/2 compression, in A."""
    return params["beta_dc"] * (params["overdrive"] - params["n"] * np.asarray(vds) / 2.0) * np.asarray(vds)


def gain_ratio(first, second, vds1, vds2):
    """gm2/gm1 for M1 at vds1 and M2 at vds2."""
    return transconductance(second, vds2) / transconductance(first, vds1)


def sweep_table(blocks, device):
    """Gate voltage, drain voltage and current from the triode run's blocks (columns VG, VD, I1, I2)."""
    column = {"m1": 2, "m2": 3}[device]
    gates = np.array([block[:, 0] for block in blocks])
    drains = np.array([block[0, 1] for block in blocks])
    currents = np.array([block[:, column] for block in blocks])
    if gates.ndim != 2 or not np.allclose(gates, gates[0]):
        raise ValueError("the triode sweeps do not share one gate axis")
    if np.any(np.diff(drains) <= 0):
        raise ValueError("the triode sweeps are not in rising drain voltage")
    return gates[0], drains, currents


def at_gate(gates, drains, currents, vg):
    """gm and I against VDS at the gate voltage vg, from the swept currents."""
    if not gates[1] < vg < gates[-2]:
        raise ValueError(f"gate voltage {vg:.3f} V is outside the triode sweep")
    slope = np.gradient(currents, gates, axis=1)
    gm = np.array([np.interp(vg, gates, row) for row in slope])
    current = np.array([np.interp(vg, gates, row) for row in currents])
    return gm, current


def drain_conductance(gates, drains, currents, vg, vds):
    """gds = dI/dVDS at the gate voltage vg and the drain voltage vds, from the swept currents."""
    _, current = at_gate(gates, drains, currents, vg)
    if not drains[0] <= vds <= drains[-1]:
        raise ValueError(f"drain voltage {vds * 1e3:.3g} mV is outside the triode sweep")
    return float(np.interp(vds, drains, np.gradient(current, drains)))


def fit_transconductance(vds, gm):
    """Fits beta, VK and m of gm = beta VDS (1 - (VDS/VK)^m) to measured points."""
    vds, gm = np.asarray(vds, dtype=float), np.asarray(gm, dtype=float)
    if vds.shape != gm.shape or vds.size < 4:
        raise ValueError("the gm fit needs at least 4 points of equal-length VDS and gm")
    if not (np.all(np.isfinite(gm)) and np.all(gm > 0) and np.all(vds > 0)):
        raise ValueError("the gm data must be positive numbers")
    beta0 = gm[0] / vds[0]

    def residual(x):
        params = {"beta": beta0 * np.exp(x[0]), "vk": np.exp(x[1]), "m": x[2]}
        return transconductance(params, vds) / gm - 1.0

    result = least_squares(residual, [0.0, np.log(0.5), 1.5], bounds=([-1.0, np.log(0.13), 0.5], [1.0, np.log(50.0), 4.0]))
    if not result.success:
        raise RuntimeError(f"the gm fit did not converge: {result.message}")
    return {"beta": float(beta0 * np.exp(result.x[0])), "vk": float(np.exp(result.x[1])), "m": float(result.x[2]),
            "gm_fit_rms_pct": float(100 * np.sqrt(np.mean(result.fun**2)))}


def fit_dc_current(vds, current, beta):
    """Fits VOV and n of I = beta (VOV - n VDS/2) VDS to measured points, with beta from the gm fit.

    I/VDS = beta VOV - (beta n / 2) VDS is a straight line in VDS.
    """
    vds, current = np.asarray(vds, dtype=float), np.asarray(current, dtype=float)
    if vds.shape != current.shape or vds.size < 3:
        raise ValueError("the current fit needs at least 3 points")
    slope, intercept = np.polyfit(vds, current / vds, 1)
    if intercept <= 0 or slope >= 0:
        raise ValueError("the current does not compress with VDS as a triode device does")
    return {"beta_dc": float(beta), "overdrive": float(intercept / beta), "n": float(-2.0 * slope / beta)}
