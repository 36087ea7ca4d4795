"""Block runs that give the model its parameters at one corner.

Three short decks under benches/model run on the corner's models and cells:
the triode pair alone (gm and current against VG and VDS), the core loop
with a test current into S1 (operating point and the gate's response against VC1), and the conveyor with a test
current into X (X impedance, the follower's share, the mirror gain and the TIA's
transimpedance). None of them drives the photodiode input, so no figure that the
model is compared with enters its parameters.
"""
import json
from pathlib import Path

import numpy as np

from . import gain, loop, response, spice, triode

# control points, (VC1, VC2) in V
COMPARISON = [(0.01, 0.1), (0.01, 0.03), (0.01, 0.01), (0.0333, 0.01), (0.1, 0.01)]
LOOP_VC1 = [0.01, 0.015, 0.02, 0.0333, 0.05, 0.07, 0.1]
GRID_VC2 = [0.015, 0.02, 0.05, 0.07]
CONVEYOR = COMPARISON + [(0.01, vc2) for vc2 in GRID_VC2]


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


def point(parameters, vc1, vc2):
    """The parameters of one comparison point, which the block runs hold exactly."""
    loops = [entry for entry in parameters["loop"] if np.isclose(entry["vc1"], vc1)]
    conveyors = [entry for entry in parameters["conveyor"] if np.isclose(entry["vc1"], vc1) and np.isclose(entry["vc2"], vc2)]
    if len(loops) != 1 or len(conveyors) != 1:
        raise KeyError(f"the block runs hold no single point at ({vc1 * 1e3:g}, {vc2 * 1e3:g}) mV")
    core, conveyor = loops[0], conveyors[0]
    return {"vc1": vc1, "vc2": vc2, "s1_offset": core["s1_offset"], "x_offset": conveyor["x_offset"],
            "m1": core["m1"], "m2": core["m2"], "loop": core["loop"],
            "conveyor_share": conveyor["conveyor_share"], "mirror_gain": conveyor["mirror_gain"],
            "conveyor_f0": conveyor["conveyor_f0"], "conveyor_q": conveyor["conveyor_q"],
            "tia_f0": conveyor["tia_f0"], "tia_q": conveyor["tia_q"]}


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
