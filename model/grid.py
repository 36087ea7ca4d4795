"""Fine control grid: the model's gain error and bandwidth at every 1 mV step of VC1 and VC2.

    python -m model.grid PARAMETERS.json OUTPUT.csv

The parameters are those that the model bench saved at one corner. Each point's
parameters are the model's own (model.blocks): the core loop's terms follow VC1
and the conveyor's follow VC1 and VC2, interpolated in log VC between the block
runs' points. The core loop's terms are found once for each VC1.
"""
import csv
import sys
from pathlib import Path

import numpy as np

from . import blocks, gain

STEP_MV = 1
GAIN_ERROR_LIMIT_PCT = 20.0
BANDWIDTH_LIMIT_MHZ = 1.0


def run(parameters):
    """Rows of (VC1 mV, VC2 mV, gain, error %, bandwidth MHz) over the grid."""
    controls = np.arange(10, 100 + STEP_MV, STEP_MV)
    conveyor_grid = blocks.conveyor_grid(parameters)
    rows = []
    for vc1 in controls:
        print(f"grid: VC1 = {vc1} mV", flush=True)
        core = blocks.core_terms(parameters, vc1 / 1e3)
        for vc2 in controls:
            conveyor = blocks.conveyor_terms(parameters, vc1 / 1e3, vc2 / 1e3, conveyor_grid)
            point = dict(core, **conveyor, vc1=vc1 / 1e3, vc2=vc2 / 1e3)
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
