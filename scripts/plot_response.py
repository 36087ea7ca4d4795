"""Frequency response plot at +20 dB

Generates doc/rhimir_response.png from the response.txt files that the response
bench writes at every corner of a run of runs/datasheet.toml (default build/datasheet/plots). Do not edit the PNG.
"""

import argparse
import sys

from plot_common import (PROJECT, SIZE_INCHES, RunError, corners, figures, run_folder, save,
                         wrdata_columns)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="runs/datasheet.toml")
    parser.add_argument("--run", default="build/datasheet/plots", help="out folder of the signoff sim")
    parser.add_argument("--output", default="doc/rhimir_response.png")
    options = parser.parse_args(arguments)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        curves = {}
        for corner in corners(options.config):
            folder = run_folder(options.run, "response", corner)
            # a run that found no -3 dB point is void, whatever it wrote
            if "f3db_mhz" not in figures(folder):
                raise RunError(f"response at {corner}: no f3db_mhz, so the run is void")
            path = folder / "response.txt"
            frequency, (magnitude_db, phase_deg) = wrdata_columns(path, 2)
            curves[corner] = (frequency, magnitude_db, phase_deg)
            print(f"plot_response: {corner}, {len(frequency)} points")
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
