"""Gain against VC2/VC1 plot

Generates doc/rhimir_gain.png from the gain bench's figures gain_p1 to gain_p8
at every corner of a run of runs/datasheet.toml (default build/datasheet/plots). Do not edit the PNG.
"""

import re
import sys
from pathlib import Path

from plot_common import PROJECT, SIZE_INCHES, RunError, corners, figures, plot_options, run_folder, save


def control_points():
    """VC1 and VC2 of the gain bench's points, read from the deck itself."""
    text = (PROJECT / "benches" / "gain.sp").read_text()
    lists = {}
    for name in ("vc1_list", "vc2_list"):
        match = re.search(rf"^compose {name} values (.+)$", text, re.MULTILINE)
        if not match:
            raise RunError(f"benches/gain.sp: no {name}")
        lists[name] = [float(word) for word in match.group(1).split()]
    if len(lists["vc1_list"]) != len(lists["vc2_list"]):
        raise RunError("benches/gain.sp: control lists of different length")
    return list(zip(lists["vc1_list"], lists["vc2_list"]))


def main(arguments):
    options = plot_options(arguments, __doc__.splitlines()[0], "doc/rhimir_gain.png")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        points = control_points()
        ratios = [vc2 / vc1 for vc1, vc2 in points]
        curves = {}
        for corner in corners(options.config):
            found = figures(run_folder(options.run, "gain", corner))
            # the bench prints error_max_pct only where every point held its drains
            names = [f"gain_p{k}" for k in range(1, len(points) + 1)] + ["error_max_pct"]
            missing = [name for name in names if name not in found]
            if missing:
                raise RunError(f"gain at {corner}: no {', '.join(missing)}")
            curves[corner] = [found[name] for name in names[:-1]]
            print(f"plot_gain: {corner}, {len(points)} points")
    except RunError as error:
        print(f"plot_gain: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    line = [min(ratios) * 0.8, max(ratios) * 1.25]
    axes.loglog(line, line, color="0.6", linewidth=1, label="ideal, VC2/VC1")
    markers = "os^vD"
    for index, (corner, gains) in enumerate(curves.items()):
        axes.loglog(ratios, gains, markers[index % len(markers)], markersize=5,
                    fillstyle="none", label=corner)
    axes.set_xlabel("VC2/VC1")
    axes.set_ylabel("current gain at 10 kHz")
    axes.set_title("Gain law, extracted core, gain bench")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    try:
        save(figure, PROJECT / options.output, "plot_gain.py",
             f"signoff sim {options.config} gain --out {options.run}, every corner, extracted core")
    except RunError as error:
        print(f"plot_gain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
