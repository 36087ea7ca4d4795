"""Fine control grid: the model's gain error and bandwidth at every 1 mV step of VC1 and VC2.

    python -m model.grid PARAMETERS.json OUTPUT.csv

The parameters are those that the model bench saved at one corner. The core
loop's terms follow VC1 and the conveyor's follow VC2, each interpolated in log
VC between the block runs' points. The conveyor runs of the grid are made at
VC1 = 10 mV; between 10 mV and 100 mV of VC1 their share moves by about 0.3 %
(conveyor runs at tt).
"""
import csv
import sys
from pathlib import Path

import numpy as np

from . import blocks, gain, triode

STEP_MV = 1
GAIN_ERROR_LIMIT_PCT = 20.0
BANDWIDTH_LIMIT_MHZ = 1.0


def _interpolate(x, points, values):
    return float(np.interp(np.log(x), np.log(points), values))


def core_terms(parameters, vc1, table):
    """The core loop's terms at VC1, with M1's and M2's gm fitted at the interpolated gate voltage."""
    entries = parameters["loop"]
    points = [entry["vc1"] for entry in entries]
    gate = _interpolate(vc1, points, [entry["gate"] for entry in entries])
    # the loop error falls as 1/gm1, so it is interpolated in log
    error = np.exp(_interpolate(vc1, points, [np.log(max(1.0 - entry["loop"]["s0"], 1e-6)) for entry in entries]))
    loop = {"s0": 1.0 - error,
            "f0": np.exp(_interpolate(vc1, points, [np.log(entry["loop"]["f0"]) for entry in entries])),
            "q": np.exp(_interpolate(vc1, points, [np.log(entry["loop"]["q"]) for entry in entries]))}
    gates, drains, m1_currents, m2_currents = table
    gm1, _ = triode.at_gate(gates, drains, m1_currents, gate)
    gm2, _ = triode.at_gate(gates, drains, m2_currents, gate)
    return {"s1_offset": _interpolate(vc1, points, [entry["s1_offset"] for entry in entries]), "loop": loop,
            "m1": triode.fit_transconductance(drains, gm1), "m2": triode.fit_transconductance(drains, gm2)}


def conveyor_terms(parameters, vc2):
    """The conveyor's terms at VC2, from its runs at VC1 = 10 mV."""
    entries = sorted((entry for entry in parameters["conveyor"] if np.isclose(entry["vc1"], 0.01)), key=lambda entry: entry["vc2"])
    if len(entries) < 3:
        raise ValueError("the parameters hold fewer than 3 conveyor runs at VC1 = 10 mV")
    points = [entry["vc2"] for entry in entries]
    terms = {key: _interpolate(vc2, points, [entry[key] for entry in entries])
             for key in ("x_offset", "conveyor_share", "mirror_gain")}
    for key in ("conveyor_f0", "conveyor_q", "tia_f0", "tia_q"):
        terms[key] = float(np.exp(_interpolate(vc2, points, [np.log(entry[key]) for entry in entries])))
    return terms


def run(parameters):
    """Rows of (VC1 mV, VC2 mV, gain, error %, bandwidth MHz) over the grid."""
    record = parameters["triode"]
    table = (np.array(record["gates"]), np.array(record["drains"]), np.array(record["m1"]), np.array(record["m2"]))
    controls = np.arange(10, 100 + STEP_MV, STEP_MV)
    conveyors = {vc2: conveyor_terms(parameters, vc2 / 1e3) for vc2 in controls}
    rows = []
    for vc1 in controls:
        print(f"grid: VC1 = {vc1} mV", flush=True)
        core = core_terms(parameters, vc1 / 1e3, table)
        for vc2 in controls:
            point = dict(core, **conveyors[vc2], vc1=vc1 / 1e3, vc2=vc2 / 1e3)
            value = gain.predict(point)["gain"]
            rows.append((int(vc1), int(vc2), value, 100.0 * (value / (vc2 / vc1) - 1.0), gain.bandwidth(point) / 1e6))
    return rows


def summary(rows):
    """Worst gain error and least bandwidth with their points, and the counts beyond the limits."""
    worst = max(rows, key=lambda row: abs(row[3]))
    narrowest = min(rows, key=lambda row: row[4])
    return {"points": len(rows),
            "gain_error_max_pct": worst[3], "gain_error_max_at_mv": (worst[0], worst[1]),
            "bandwidth_min_mhz": narrowest[4], "bandwidth_min_at_mv": (narrowest[0], narrowest[1]),
            "over_gain_error_limit": sum(abs(row[3]) > GAIN_ERROR_LIMIT_PCT for row in rows),
            "under_bandwidth_limit_at_20db": sum(row[4] < BANDWIDTH_LIMIT_MHZ for row in rows if row[1] == 10 * row[0])}


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python -m model.grid PARAMETERS.json OUTPUT.csv")
    parameters = blocks.load(argv[1])
    rows = run(parameters)
    output = Path(argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vc1_mv", "vc2_mv", "gain", "gain_error_pct", "bandwidth_mhz"])
        writer.writerows(rows)
    for key, value in summary(rows).items():
        print(f"grid_{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
