"""Block runs that give the model its parameters at one corner.

Three short decks under benches/model run on the corner's models and cells:
the triode pair alone (gm and current against VG and VDS), the core loop
with a test current into S1 (operating point and the gate's response against VC1), and the conveyor with a test
current into X (X impedance, the follower's share, the mirror gain and the TIA's
transimpedance) over a grid of VC1 and VC2. None of them drives the photodiode
input, so no figure that the model is compared with enters its parameters.

Between the block runs' points the model interpolates with monotone cubics
(PCHIP) in log VC, which hold the curvature of the conveyor's share near
VC2 = 10 mV and do not overshoot where M2's current crosses Imin: the
core loop's terms in VC1, since its share and S1's offset move by less than
0.02 % of gain across VC2 at every corner, and the conveyor's terms in VC1 and
VC2 together, since X's offset and M27's share both follow M2's gate, which the
bias replica moves with VC1, and at ff, 1.14 V, 85 C they move by up to 1.7 %
of gain between VC1 = 10 mV and 100 mV, in opposite senses at VC2 = 10 mV and
100 mV. A point outside the runs' range has no parameters.
"""
import json
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import gain, loop, response, spice, triode

# control points, (VC1, VC2) in V: the comparison points, at which the conveyor run measures
COMPARISON = [(0.01, 0.1), (0.01, 0.03), (0.01, 0.01), (0.0333, 0.01), (0.1, 0.01)]
# points that no block run measures, at which the model bench compares its interpolation
OFFGRID = [(0.025, 0.085), (0.06, 0.012), (0.012, 0.045), (0.085, 0.03)]
LOOP_VC1 = [0.01, 0.015, 0.02, 0.0333, 0.05, 0.07, 0.1]
# the conveyor run's grid, which holds the comparison points: every VC1 below with every
# VC2 below. Its terms bend most at low VC2, where M2's current crosses Imin (between
# 15 mV and 30 mV over the corners), so VC2 is sampled densest there; across VC1 they
# follow G smoothly, and dropping a VC1 point moves the gain by at most 0.002 dB
CONVEYOR_VC1 = [0.01, 0.015, 0.02, 0.0333, 0.05, 0.1]
CONVEYOR_VC2 = [0.01, 0.0125, 0.015, 0.0175, 0.02, 0.025, 0.03, 0.04, 0.05, 0.07, 0.1]
CONVEYOR = [(vc1, vc2) for vc1 in CONVEYOR_VC1 for vc2 in CONVEYOR_VC2]
# relative slack at the ends of a range, for control values written with fewer digits
_EDGE = 1e-6


def _at(f, h, frequency):
    return complex(np.interp(frequency, f, h.real) + 1j * np.interp(frequency, f, h.imag))


def measure(folder, header, netlist, temp_c):
    """Runs the block decks in folder and returns the parameter set as plain data."""
    folder = Path(folder)
    common = {"header": header, "cells": netlist}

    print("model: triode pair", flush=True)
    spice.run(spice.fill("triode.sp", folder, **common))
    table = spice.read_blocks(folder / "triode.dat", 4)
    gates, drains, m1_currents = triode.sweep_table(table, "m1")
    _, _, m2_currents = triode.sweep_table(table, "m2")

    print("model: core loop", flush=True)
    found = spice.values(spice.run(spice.fill("core_loop.sp", folder, vc1_list=spice.listed(LOOP_VC1), **common)))
    count = len(LOOP_VC1)
    loop_vc1 = spice.series(found, "loop_vc1", count)
    if not np.allclose(loop_vc1, LOOP_VC1):
        raise spice.SimulationError("the core loop run swept other VC1 values than asked")
    gate = spice.series(found, "loop_gate", count)
    s1_offset = spice.series(found, "loop_s1_offset", count)
    loop_blocks = spice.sweeps(folder / "core_loop.dat", 5, count)
    loops = []
    for index, block in enumerate(loop_blocks):
        f, gate_per_amp = block[:, 0], block[:, 1] + 1j * block[:, 2]
        vg = float(gate[index])
        gm1, i1 = triode.at_gate(gates, drains, m1_currents, vg)
        gm2, _ = triode.at_gate(gates, drains, m2_currents, vg)
        m1 = triode.fit_transconductance(drains, gm1)
        m2 = triode.fit_transconductance(drains, gm2)
        m1.update(triode.fit_dc_current(drains[drains <= 0.07], i1[drains <= 0.07], m1["beta"]))
        vds1 = LOOP_VC1[index] + float(s1_offset[index])
        gm1_now = float(triode.transconductance(m1, vds1))
        fitted = loop.fit_share(f, gm1_now * gate_per_amp)
        loops.append({"vc1": LOOP_VC1[index], "gate": vg, "s1_offset": float(s1_offset[index]), "gm1": gm1_now,
                      "loop": fitted, "m1": m1, "m2": m2, "measured_share_10k": abs(gm1_now * _at(f, gate_per_amp, gain.SIGNAL_HZ))})

    print("model: conveyor and TIA", flush=True)
    vc1s, vc2s = zip(*CONVEYOR)
    found = spice.values(spice.run(spice.fill("conveyor.sp", folder, vc1_list=spice.listed(vc1s), vc2_list=spice.listed(vc2s), **common)))
    count = len(CONVEYOR)
    x_offset = spice.series(found, "conveyor_x_offset", count)
    i27 = spice.series(found, "conveyor_i27", count)
    conveyor_blocks = spice.sweeps(folder / "conveyor.dat", 9, count)
    conveyors = []
    for index, block in enumerate(conveyor_blocks):
        f = block[:, 0]
        zx = block[:, 1] + 1j * block[:, 2]
        follower = -(block[:, 3] + 1j * block[:, 4])
        to_tia = block[:, 5] + 1j * block[:, 6]
        tia = block[:, 7] + 1j * block[:, 8]
        share_10k, z_10k = _at(f, follower, gain.SIGNAL_HZ), _at(f, to_tia, gain.SIGNAL_HZ)
        tia_gain, tia_f0, tia_q, _ = response.fit_band(f, tia)
        _, conveyor_f0, conveyor_q, _ = response.fit_band(f, to_tia)
        conveyors.append({"vc1": vc1s[index], "vc2": vc2s[index], "x_offset": float(x_offset[index]), "i27": float(i27[index]),
                          "zx_ohm": abs(_at(f, zx, gain.SIGNAL_HZ)), "rx_ohm": float((_at(f, zx, gain.SIGNAL_HZ) / share_10k).real),
                          "conveyor_share": abs(share_10k), "mirror_gain": abs(z_10k / share_10k),
                          "conveyor_f0": conveyor_f0, "conveyor_q": conveyor_q,
                          "tia_ohm": abs(tia_gain), "tia_f0": tia_f0, "tia_q": tia_q})

    return {"temp_c": temp_c, "triode": {"gates": gates.tolist(), "drains": drains.tolist(),
                                         "m1": m1_currents.tolist(), "m2": m2_currents.tolist()},
            "loop": loops, "conveyor": conveyors}


def _log_nodes(nodes, x, name):
    """log of the rising nodes and of x, which must lie within their range."""
    nodes = np.asarray(nodes, dtype=float)
    if nodes.ndim != 1 or nodes.size < 2 or np.any(nodes <= 0) or np.any(np.diff(nodes) <= 0):
        raise ValueError(f"the {name} points must be at least two rising positive values")
    if not nodes[0] * (1 - _EDGE) <= x <= nodes[-1] * (1 + _EDGE):
        raise KeyError(f"{name} = {x * 1e3:g} mV is outside the block runs' {nodes[0] * 1e3:g} mV to {nodes[-1] * 1e3:g} mV")
    return np.log(nodes), float(np.log(min(max(x, nodes[0]), nodes[-1])))


def _monotone(log_nodes, values, log_x):
    """The monotone cubic (PCHIP) through values along their first axis, at log_x."""
    return PchipInterpolator(log_nodes, values, axis=0, extrapolate=False)(log_x)


def interpolate(nodes, values, x, name="VC"):
    """values, given at the rising nodes, at x: a monotone cubic in log x.

    It is exact at a node and for values linear in log x, and between two nodes it
    stays within their two values, so a kink (such as where M2's current crosses
    Imin) does not overshoot. A point outside the nodes' range raises KeyError.
    """
    values = np.asarray(values, dtype=float)
    if values.shape != np.shape(nodes):
        raise ValueError(f"the {name} points and their values differ in number")
    log_nodes, log_x = _log_nodes(nodes, x, name)
    return float(_monotone(log_nodes, values, log_x))


def interpolate_2d(nodes1, nodes2, table, x1, x2):
    """table[i, j, ...], given at (nodes1[i], nodes2[j]), at (x1, x2): the monotone cubic in log x2
    along each row, then in log x1 across the rows.

    Trailing axes of the table are interpolated together. A point outside either
    range raises KeyError.
    """
    table = np.asarray(table, dtype=float)
    if table.shape[:2] != (len(nodes1), len(nodes2)):
        raise ValueError("the table does not match its VC1 and VC2 points")
    log1, at1 = _log_nodes(nodes1, x1, "VC1")
    log2, at2 = _log_nodes(nodes2, x2, "VC2")
    rows = _monotone(log2, np.moveaxis(table, 1, 0), at2)
    value = _monotone(log1, rows, at1)
    return float(value) if np.ndim(value) == 0 else np.asarray(value)


def _triode_table(parameters):
    record = parameters["triode"]
    return (np.array(record["gates"]), np.array(record["drains"]), np.array(record["m1"]), np.array(record["m2"]))


def core_terms(parameters, vc1):
    """The core loop's terms at VC1: S1's offset, the loop's share and M1's and M2's gm laws.

    At a run's VC1 they are the run's. Between runs the gate voltage, S1's offset, the
    loop error (in log, since it falls as 1/gm1), f0 and Q (in log) are interpolated
    in log VC1, and M1's and M2's gm are fitted at the interpolated gate voltage.
    """
    entries = sorted(parameters["loop"], key=lambda entry: entry["vc1"])
    points = [entry["vc1"] for entry in entries]
    same = [entry for entry in entries if np.isclose(entry["vc1"], vc1, rtol=_EDGE, atol=0)]
    if same:
        core = same[0]
        return {"s1_offset": core["s1_offset"], "m1": core["m1"], "m2": core["m2"], "loop": core["loop"]}

    def across(values):
        return interpolate(points, values, vc1, "VC1")

    gate = across([entry["gate"] for entry in entries])
    error = np.exp(across([np.log(max(1.0 - entry["loop"]["s0"], 1e-9)) for entry in entries]))
    core_loop = {"s0": float(1.0 - error),
                 "f0": float(np.exp(across([np.log(entry["loop"]["f0"]) for entry in entries]))),
                 "q": float(np.exp(across([np.log(entry["loop"]["q"]) for entry in entries])))}
    gates, drains, m1_currents, m2_currents = _triode_table(parameters)
    gm1, _ = triode.at_gate(gates, drains, m1_currents, gate)
    gm2, _ = triode.at_gate(gates, drains, m2_currents, gate)
    return {"s1_offset": across([entry["s1_offset"] for entry in entries]), "loop": core_loop,
            "m1": triode.fit_transconductance(drains, gm1), "m2": triode.fit_transconductance(drains, gm2)}


# the conveyor's terms, and whether each is interpolated in log
CONVEYOR_TERMS = {"x_offset": False, "conveyor_share": False, "mirror_gain": False,
                  "conveyor_f0": True, "conveyor_q": True, "tia_f0": True, "tia_q": True}


def conveyor_grid(parameters):
    """The conveyor runs as a grid: its VC1 points, its VC2 points and a table of shape
    (VC1, VC2, term) of the terms of CONVEYOR_TERMS, the logs of those held in log.

    Every pair of the VC1 and VC2 points must hold exactly one run.
    """
    entries = parameters["conveyor"]
    vc1s = sorted({entry["vc1"] for entry in entries})
    vc2s = sorted({entry["vc2"] for entry in entries})
    table = np.full((len(vc1s), len(vc2s), len(CONVEYOR_TERMS)), np.nan)
    for entry in entries:
        i, j = vc1s.index(entry["vc1"]), vc2s.index(entry["vc2"])
        if not np.isnan(table[i, j, 0]):
            raise ValueError(f"the conveyor runs hold ({entry['vc1'] * 1e3:g}, {entry['vc2'] * 1e3:g}) mV twice")
        table[i, j] = [np.log(entry[key]) if in_log else entry[key] for key, in_log in CONVEYOR_TERMS.items()]
    if len(vc1s) < 2 or len(vc2s) < 2 or np.isnan(table).any():
        raise ValueError("the conveyor runs do not fill a grid of at least two VC1 and two VC2 values")
    return vc1s, vc2s, table


def conveyor_terms(parameters, vc1, vc2, grid=None):
    """The conveyor's and the TIA's terms at (VC1, VC2), monotone cubics in log VC2 and log VC1."""
    vc1s, vc2s, table = grid or conveyor_grid(parameters)
    values = interpolate_2d(vc1s, vc2s, table, vc1, vc2)
    return {key: float(np.exp(value)) if in_log else float(value)
            for (key, in_log), value in zip(CONVEYOR_TERMS.items(), values)}


def point(parameters, vc1, vc2):
    """The parameters at one control point: the runs' own at their points, interpolated between them.

    A point outside the range of VC1 or VC2 that the block runs measured raises KeyError.
    """
    conveyor = conveyor_terms(parameters, vc1, vc2)
    return dict(core_terms(parameters, vc1), **conveyor, vc1=vc1, vc2=vc2)


def save(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=1))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run the model bench at this corner first")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not a parameter file: {error}") from None
    for key in ("triode", "loop", "conveyor"):
        if key not in parameters:
            raise ValueError(f"{path} has no {key} section")
    return parameters
