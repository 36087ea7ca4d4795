"""Signal-to-noise ratio over the photocurrent range at each gain.

    python -m model.snr RUN_FOLDER OUTPUT.csv

RUN_FOLDER is a model bench run folder, which holds the corner's header.spice
and cells.spice. The channel's .noise runs at each gain point, the model
integrates the input-referred density over 1 kHz to 1 MHz, and the SNR follows
for photocurrent amplitudes from 1 nA to the largest that the point takes,
taken as the amplitude that gives a 2 uA peak at Z (M27's signal margin).
"""
import csv
import sys
from pathlib import Path

import numpy as np

from . import blocks, noise, spice

# the model bench's comparison points, which hold the five gains of the table
POINTS = blocks.COMPARISON
OUTPUT_PEAK_A = 2e-6
AMPLITUDES = [1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7, 1e-6, 3e-6, 1e-5]


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python -m model.snr RUN_FOLDER OUTPUT.csv")
    folder = Path(argv[1]).resolve()
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise SystemExit(f"model: {folder / name} is missing; run the model bench at this corner first")
    (folder / "noise_density.dat").unlink(missing_ok=True)
    vc1s, vc2s = zip(*POINTS)
    deck = spice.fill("noise_density.sp", folder, header=folder / "header.spice", cells=folder / "cells.spice",
                      vc1_list=spice.listed(vc1s), vc2_list=spice.listed(vc2s))
    found = spice.values(spice.run(deck))
    totals = spice.series(found, "noise_total_na", len(POINTS))
    densities = spice.sweeps(folder / "noise_density.dat", 3, len(POINTS))
    rows = []
    for (vc1, vc2), total, block in zip(POINTS, totals, densities):
        ratio = vc2 / vc1
        rms = noise.integrated(block[:, 0], block[:, 1])
        largest = OUTPUT_PEAK_A / ratio
        print(f"snr: VC2/VC1 = {ratio:.3g}, input noise {rms * 1e9:.3g} nA (ngspice's own total {total:.3g} nA)")
        for amplitude in [value for value in AMPLITUDES if value < largest] + [largest]:
            rows.append((vc1 * 1e3, vc2 * 1e3, ratio, rms * 1e9, amplitude * 1e9, float(noise.snr_db(amplitude, rms))))
            print(f"snr:   {amplitude * 1e9:9.3g} nA  {rows[-1][-1]:6.1f} dB")
    output = Path(argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vc1_mv", "vc2_mv", "ratio", "input_noise_na", "amplitude_na", "snr_db"])
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
