"""Frequency response plot at +20 dB

Generates doc/rhimir_response.png from the response.txt files that the response
bench writes at every corner of a run of runs/datasheet.toml (default build/datasheet/plots). Do not edit the PNG.
"""

import sys

from plot_common import PROJECT, SIZE_INCHES, RunError, corner_curves, plot_options, save


def main(arguments):
    options = plot_options(arguments, __doc__.splitlines()[0], "doc/rhimir_response.png")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        # a run that found no -3 dB point is void, whatever it wrote
        curves = {corner: (frequency, magnitude_db, phase_deg)
                  for corner, (frequency, (magnitude_db, phase_deg))
                  in corner_curves(options, "response", "f3db_mhz", 2, "plot_response").items()}
    except RunError as error:
        print(f"plot_response: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for corner, (frequency, magnitude_db, phase_deg) in curves.items():
        top.semilogx(frequency, magnitude_db, linewidth=1, label=corner)
        bottom.semilogx(frequency, phase_deg, linewidth=1)
    top.set_ylabel("OUT/IN (dB Ohm)")
    top.set_title("Transimpedance at VC1 = 10 mV, VC2 = 100 mV, extracted core")
    top.legend(fontsize=8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    try:
        save(figure, PROJECT / options.output, "plot_response.py",
             f"signoff sim {options.config} response --out {options.run}, every corner, extracted core")
    except RunError as error:
        print(f"plot_response: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
