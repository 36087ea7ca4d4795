"""Input noise density plot at +20 dB

Generates doc/rhimir_noise.png from the noise_density.txt files that the
noise_density bench writes at every corner of a run of runs/datasheet.toml (default build/datasheet/plots).
Do not edit the PNG.
"""

import argparse
import sys

from plot_common import (PROJECT, SIZE_INCHES, RunError, corners, figures, run_folder, save,
                         wrdata_columns)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="runs/datasheet.toml")
    parser.add_argument("--run", default="build/datasheet/plots", help="out folder of the signoff sim")
    parser.add_argument("--output", default="doc/rhimir_noise.png")
    options = parser.parse_args(arguments)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import ScalarFormatter

    try:
        curves = {}
        for corner in corners(options.config):
            folder = run_folder(options.run, "noise_density", corner)
            if "in_rms_na" not in figures(folder):
                raise RunError(f"noise_density at {corner}: no in_rms_na, so the run is void")
            path = folder / "noise_density.txt"
            frequency, (input_density, _) = wrdata_columns(path, 2)
            if min(input_density) <= 0:
                raise RunError(f"{path}: a noise density that is not positive")
            curves[corner] = (frequency, [value * 1e12 for value in input_density])
            print(f"plot_noise: {corner}, {len(frequency)} points")
    except RunError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner, (frequency, density) in curves.items():
        axes.loglog(frequency, density, linewidth=1, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/\u221aHz)")
    axes.set_title("Input noise (.noise), VC1 = 10 mV, VC2 = 100 mV, extracted core")
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    try:
        save(figure, PROJECT / options.output, "plot_noise.py",
             f"signoff sim {options.config} noise_density --out {options.run}, every corner, extracted core")
    except RunError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
