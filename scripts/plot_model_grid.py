"""Model grid plot: gain error over the control plane at each corner.

    python scripts/plot_model_grid.py OUTPUT.png build/model/grid_tt.csv [more grid files]

Reads the CSV files that `make model-grid` writes (model.grid, one per corner)
and draws the gain error against VC2/VC1 as a map over VC1 and VC2. The PNG is
a generated file: this script and the model-grid run make it.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_grid(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot: {path} is missing; run make model-grid first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "gain_error_pct" not in rows[0]:
        raise SystemExit(f"plot: {path} is not a model grid file")
    vc1 = np.array([float(row["vc1_mv"]) for row in rows])
    vc2 = np.array([float(row["vc2_mv"]) for row in rows])
    error = np.array([float(row["gain_error_pct"]) for row in rows])
    axis1, axis2 = np.unique(vc1), np.unique(vc2)
    if axis1.size * axis2.size != error.size:
        raise SystemExit(f"plot: {path} does not hold a full grid")
    order = np.lexsort((vc2, vc1))
    return axis1, axis2, error[order].reshape(axis1.size, axis2.size)


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python scripts/plot_model_grid.py OUTPUT.png GRID.csv [GRID.csv ...]")
    grids = [(Path(name).stem.replace("grid_", ""), read_grid(name)) for name in argv[2:]]
    figure, axes = plt.subplots(1, len(grids), figsize=(2.0 * len(grids) + 1.0, 2.6), sharey=True, squeeze=False)
    limit = 20.0
    for axis, (corner, (axis1, axis2, error)) in zip(axes[0], grids):
        image = axis.pcolormesh(axis1, axis2, error.T, cmap="RdBu_r", vmin=-limit, vmax=limit, shading="nearest")
        axis.set_title(f"{corner}, worst {np.max(np.abs(error)):.1f} %", fontsize=8)
        axis.set_xlabel("VC1 (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
        print(f"plot: {corner} worst gain error {np.max(np.abs(error)):.2f} %")
    axes[0][0].set_ylabel("VC2 (mV)", fontsize=8)
    bar = figure.colorbar(image, ax=axes[0].tolist(), shrink=0.9)
    bar.set_label("gain error against VC2/VC1 (%)", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    figure.savefig(argv[1], dpi=100, bbox_inches="tight")
    print(f"plot: wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
