"""Frequency response with the ambient light mode

Generates doc/ambient_response.png from the ambient_curve bench's figures and
its files ambient_curve_CASE.txt at one corner (default tt) of a run of
runs/datasheet.toml (default build/datasheet/plots). Do not edit the PNG.
"""

import math
import sys

from plot_common import (PROJECT, RunError, SIZE_INCHES, corner_folder, figures, plot_options, save, wrdata_columns)

# the bench's cases, with the mode on the servo's high-pass must show
CASES = {
    "on_p1": ("mode on, 10 uA, VC1 = 10 mV, VC2 = 100 mV", True),
    "on_p6": ("mode on, 10 uA, VC1 = 100 mV, VC2 = 100 mV", True),
    "off_p1": ("mode off, dark, VC1 = 10 mV, VC2 = 100 mV", False),
}


def response_figures(found):
    """Mid-band transimpedance in kOhm and high-pass corner in Hz (None with the mode off) of each case."""
    result = {}
    for case, (_, servo) in CASES.items():
        held = found.get(f"held_{case}")
        if held is None:
            raise RunError(f"ambient_curve: no held_{case}")
        if held != 1:
            raise RunError(f"ambient_curve: {case} is not held, S1 is off the VC1 pin")
        names = [f"zt_100k_kohm_{case}"] + ([f"highpass_hz_{case}"] if servo else [])
        missing = [name for name in names if name not in found]
        if missing:
            raise RunError(f"ambient_curve: no {', '.join(missing)}")
        values = [found[name] for name in names]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise RunError(f"ambient_curve: {case} has a figure that is not a positive number")
        result[case] = (values[0], values[1] if servo else None)
    return result


def response_curves(folder):
    """Frequency and transimpedance in dB Ohm of each case, on one frequency grid."""
    curves = {}
    for case in CASES:
        frequency, (magnitude_db,) = wrdata_columns(folder / f"ambient_curve_{case}.txt", 1)
        curves[case] = (frequency, magnitude_db)
    grids = {tuple(frequency) for frequency, _ in curves.values()}
    if len(grids) != 1:
        raise RunError("ambient_curve: the cases were swept at different frequencies")
    return curves


def main(arguments):
    options = plot_options(arguments, __doc__.splitlines()[0], "doc/ambient_response.png", corner=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        folder = corner_folder(options, "ambient_curve")
        summary = response_figures(figures(folder))
        curves = response_curves(folder)
    except RunError as error:
        print(f"plot_ambient_response: {error}", file=sys.stderr)
        return 1
    for case, (zt_kohm, highpass_hz) in summary.items():
        corner_text = f", high-pass {highpass_hz:.0f} Hz" if highpass_hz else ""
        print(f"plot_ambient_response: {case}, {len(curves[case][0])} points, {zt_kohm:.1f} kOhm at 100 kHz{corner_text}")

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for index, (case, (label, _)) in enumerate(CASES.items()):
        frequency, magnitude_db = curves[case]
        color = f"C{index}"
        highpass_hz = summary[case][1]
        if highpass_hz:
            label += f", high-pass {highpass_hz / 1e3:.2f} kHz"
        axes.semilogx(frequency, magnitude_db, color=color, linewidth=1, label=label)
        if highpass_hz:
            # the corner sits 3 dB under the 100 kHz level
            level = 20 * math.log10(summary[case][0] * 1e3) - 3.01
            axes.semilogx([highpass_hz], [level], "o", color=color, markersize=4, fillstyle="none")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("OUT/IN (dB Ohm)")
    axes.set_title(f"Transimpedance with the ambient light mode, {options.corner}, extracted core", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    try:
        save(figure, PROJECT / options.output, "plot_ambient_response.py",
             f"signoff sim {options.config} ambient_curve --out {options.run}, corner {options.corner}, extracted core")
    except RunError as error:
        print(f"plot_ambient_response: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
