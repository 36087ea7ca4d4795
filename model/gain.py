"""Gain law of the channel.

The signal current into S1 reaches M1's gate drive in the share T/(1+T) of the
core loop. M2, on the same gate, turns it into gm2/gm1 times as much, with each
drain at its pin plus the offset that its conveyor leaves:

    VDS1 = VC1 + VOS1,   VDS2 = VC2 + VOS2

At X, M2's signal current divides between the conveyor's follower M27, of input
resistance RX, and M2's own output conductance gds2 with the replica's gO, and the
conveyor mirror passes M27's share to the TIA with the gain aZ:

    aX = aZ / (1 + RX (gds2 + gO))

so that the channel's current gain is

    A = (gm2 / gm1) |T / (1 + T)| aX

Its frequency response is that of three two-pole sections in a row: the core
loop's share, the conveyor from X to the TIA, and the TIA's transimpedance, each
with its own natural frequency and Q from the block runs.
"""
import numpy as np

from . import loop, response, triode

SIGNAL_HZ = 10e3


def predict(point):
    """The model's gain at one control point from its block-run parameters."""
    vds1 = point["vc1"] + point["s1_offset"]
    vds2 = point["vc2"] + point["x_offset"]
    mirror = triode.gain_ratio(point["m1"], point["m2"], vds1, vds2)
    loop_share = abs(loop.share(point["loop"], SIGNAL_HZ))
    conveyor = point["conveyor_share"] * point["mirror_gain"]
    return {"gain": float(mirror * loop_share * conveyor), "mirror": float(mirror), "loop_share": float(loop_share),
            "conveyor": float(conveyor), "vds1": vds1, "vds2": vds2}


def error_db(model_gain, transistor_gain):
    """20 log10 of the model's gain over the transistors'."""
    if model_gain <= 0 or transistor_gain <= 0:
        raise ValueError("gains must be positive")
    return float(20.0 * np.log10(model_gain / transistor_gain))


def worst_error_db(errors):
    """The error of largest magnitude, with its sign."""
    errors = list(errors)
    if not errors:
        raise ValueError("no errors to compare")
    return max(errors, key=abs)


def frequency_response(point, f):
    """The channel's response at the frequencies f, 1 at low frequency."""
    return (loop.share(point["loop"], f) / point["loop"]["s0"]
            * response.low_pass(f, point["conveyor_f0"], point["conveyor_q"])
            * response.low_pass(f, point["tia_f0"], point["tia_q"]))


def bandwidth(point):
    """The channel's -3 dB frequency in Hz."""
    f = np.logspace(3, 9, 1201)
    return response.minus_3db(f, frequency_response(point, f))
