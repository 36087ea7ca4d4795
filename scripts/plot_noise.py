"""Input noise density plot at +20 dB

Generates doc/rhimir_noise.png from the noise_density.txt files that the
noise_density bench writes at every corner of a run of runs/datasheet.toml (default build/datasheet/plots).
Do not edit the PNG.
"""

import sys

from plot_common import PROJECT, SIZE_INCHES, RunError, corner_curves, plot_options, save


def main(arguments):
    options = plot_options(arguments, __doc__.splitlines()[0], "doc/rhimir_noise.png")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import ScalarFormatter

    try:
        curves = {}
        # a run that printed no total is void, whatever it wrote
        for corner, (frequency, (input_density, _)) in corner_curves(options, "noise_density", "in_rms_na", 2,
                                                                     "plot_noise").items():
            if min(input_density) <= 0:
                raise RunError(f"noise_density at {corner}: a noise density that is not positive")
            curves[corner] = (frequency, [value * 1e12 for value in input_density])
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
