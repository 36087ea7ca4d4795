"""OUT's rest against DC photocurrent with the ambient light mode

Generates doc/ambient_rest.png from the ambient_rest bench's figures at one
corner (default tt) of a run of runs/datasheet.toml (default build/datasheet/plots).
Do not edit the PNG.
"""

import math
import sys

from plot_common import PROJECT, SIZE_INCHES, RunError, corner_folder, figures, plot_options, save

MODES = ("on", "off")


def rest_curves(found):
    """DC photocurrent in uA, OUT in V and the held mark of every point, for each mode."""
    if "point_count" not in found:
        raise RunError("ambient_rest: no point_count")
    count = found["point_count"]
    if count != int(count) or count < 2:
        raise RunError(f"ambient_rest: point_count {count:g} is not a count of two or more")
    curves = {}
    for mode in MODES:
        currents, outs, held = [], [], []
        for point in range(1, int(count) + 1):
            names = [f"{kind}_{mode}{point}" for kind in ("idc_ua", "out_v", "held")]
            missing = [name for name in names if name not in found]
            if missing:
                raise RunError(f"ambient_rest: no {', '.join(missing)}")
            values = [found[name] for name in names]
            if not all(math.isfinite(value) for value in values):
                raise RunError(f"ambient_rest: a figure of point {point}, mode {mode}, is not finite")
            if values[2] not in (0, 1):
                raise RunError(f"ambient_rest: held_{mode}{point} is {values[2]:g}, not 0 or 1")
            currents.append(values[0])
            outs.append(values[1])
            held.append(values[2] == 1)
        if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
            raise RunError(f"ambient_rest: the photocurrents of the mode {mode} do not rise")
        # the deck's count of held points must agree with its marks
        name = f"held_count_{mode}"
        if found.get(name) != sum(held):
            raise RunError(f"ambient_rest: {name} is {found.get(name)}, the marks count {sum(held)}")
        curves[mode] = (currents, outs, held)
    return curves


def main(arguments):
    options = plot_options(arguments, __doc__.splitlines()[0], "doc/ambient_rest.png", corner=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        curves = rest_curves(figures(corner_folder(options, "ambient_rest")))
    except RunError as error:
        print(f"plot_ambient_rest: {error}", file=sys.stderr)
        return 1
    for mode, (currents, _, held) in curves.items():
        print(f"plot_ambient_rest: mode {mode}, {len(currents)} points, {sum(held)} held")

    # the low range, where the channel leaves its held state with the mode off, and the whole range
    figure, axes_pair = plt.subplots(1, 2, sharey=True, figsize=SIZE_INCHES)
    styles = {"on": ("C0", "o", "mode on, AMB at VDD"), "off": ("C3", "s", "mode off, AMB at VSS")}
    for axes, limit in zip(axes_pair, (2.0, 20.0)):
        for mode, (currents, outs, held) in curves.items():
            color, marker, label = styles[mode]
            axes.plot(currents, outs, color=color, linewidth=1, label=label)
            axes.plot([i for i, h in zip(currents, held) if h], [v for v, h in zip(outs, held) if h],
                      marker, color=color, markersize=3)
            loose = [(i, v) for i, v, h in zip(currents, outs, held) if not h]
            if loose:
                axes.plot(*zip(*loose), marker, color=color, markersize=5, fillstyle="none",
                          label=f"mode {mode}, S1 over 5 mV off VC1")
        axes.set_xlim(-0.02 * limit, limit * 1.02)
        axes.set_xlabel("DC photocurrent (uA)")
        axes.grid(True, linewidth=0.3)
    axes_pair[0].set_ylabel("OUT at rest (V)")
    axes_pair[0].legend(fontsize=7)
    figure.suptitle(f"OUT's rest, VC1 = 10 mV, VC2 = 100 mV, {options.corner}, extracted core", fontsize=10)
    figure.tight_layout()
    try:
        save(figure, PROJECT / options.output, "plot_ambient_rest.py",
             f"signoff sim {options.config} ambient_rest --out {options.run}, corner {options.corner}, extracted core")
    except RunError as error:
        print(f"plot_ambient_rest: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
