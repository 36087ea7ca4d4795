"""Model bench: block runs, the model's gain, and the transistors' gain at nine points.

signoff runs this once for each corner with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_TEMP set. It prints each point's figures and two
agreement figures, each the largest absolute difference between the model and
the whole channel on transistors, in dB:

    gain_error_max_db     at the five comparison points, where the conveyor run measures
    offgrid_error_max_db  at four points that no block run measures, where the model interpolates

and the servo's figure, the larger error of the model's high-pass corner against
the whole channel's with the servo on and 10 uA of ambient current, at P1 and P6:

    servo_corner_error_pct  100 |predicted / measured - 1|

The whole channel runs only here, after the parameters are saved, so no figure
that the model is compared with enters them. Any failed run exits non-zero.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, gain, loop, response, servo, spice


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SystemExit(f"model: {missing} is not set; the bench runs under signoff") from None


def read_gains(log, count):
    """The whole channel's gains channel_gain_1 to channel_gain_count from its run's log.

    A missing or garbled value, or one that is not a positive number, fails.
    """
    gains = spice.series(spice.values(log), "channel_gain", count)
    bad = [index for index, value in enumerate(gains, 1) if not (np.isfinite(value) and value > 0)]
    if bad:
        raise spice.SimulationError(f"the channel run printed no positive gain at point {', '.join(map(str, bad))}")
    return gains


def transistor_gains(folder, header, netlist, points):
    """The whole channel's gain at the points, as the gain bench measures it."""
    vc1s, vc2s = zip(*points)
    print("model: whole channel on transistors", flush=True)
    deck = spice.fill("channel_gain.sp", folder, header=header, cells=netlist,
                      vc1_list=spice.listed(vc1s), vc2_list=spice.listed(vc2s))
    return read_gains(spice.run(deck), len(points))


def worst_abs_db(errors):
    """The largest absolute error in dB."""
    return abs(gain.worst_error_db(errors))


def compare(parameters, points, measured, label):
    """Prints the model's and the transistors' figures at each point, and returns the errors in dB."""
    if len(points) != len(measured):
        raise ValueError("the transistor run gave another number of gains than points")
    errors = []
    for index, ((vc1, vc2), transistor) in enumerate(zip(points, measured), 1):
        point = blocks.point(parameters, vc1, vc2)
        predicted = gain.predict(point)
        error = gain.error_db(predicted["gain"], transistor)
        errors.append(error)
        f0, q = point["loop"]["f0"], point["loop"]["q"]
        figures = {f"{label}_{index}_vc1_mv": f"{vc1 * 1e3:g}",
                   f"{label}_{index}_vc2_mv": f"{vc2 * 1e3:g}",
                   f"model_gain_{index}": f"{predicted['gain']:.6g}",
                   f"transistor_gain_{index}": f"{transistor:.6g}",
                   f"error_db_{index}": f"{error:.4f}",
                   f"mirror_ratio_{index}": f"{predicted['mirror']:.6g}",
                   f"loop_share_{index}": f"{predicted['loop_share']:.6g}",
                   f"conveyor_gain_{index}": f"{predicted['conveyor']:.6g}",
                   f"s1_offset_mv_{index}": f"{point['s1_offset'] * 1e3:.4g}",
                   f"x_offset_mv_{index}": f"{point['x_offset'] * 1e3:.4g}",
                   f"loop_error_pct_{index}": f"{100 * loop.loop_error(point['loop']):.4g}",
                   f"loop_f0_mhz_{index}": f"{f0 / 1e6:.4g}",
                   f"loop_q_{index}": f"{q:.4g}",
                   f"loop_peaking_db_{index}": f"{response.peaking_db(q):.3g}",
                   f"model_f3db_mhz_{index}": f"{gain.bandwidth(point) / 1e6:.4g}"}
        for name, value in figures.items():
            # the comparison points keep their names of before, point_N_... and model_gain_N
            if label != "point" and not name.startswith(label):
                name = f"{label}_{name}"
            print(f"{name} = {value}")
    return errors


def compare_servo(parameters, measured):
    """Prints the servo's predicted and measured corners and noise terms at P1 and P6, and returns the errors in %."""
    if len(measured) != len(servo.POINTS):
        raise ValueError("the servo run gave another number of corners than points")
    errors = []
    for (label, (vc1, _)), transistor in zip(servo.POINTS.items(), measured):
        predicted = servo.predict(parameters, vc1)
        error = servo.error_pct(predicted["corner_hz"], transistor)
        errors.append(error)
        figures = {"ma_current_ua": f"{predicted['ma_current'] * 1e6:.5g}",
                   "integrator_per_s": f"{predicted['wi']:.5g}",
                   "gm_a_us": f"{predicted['gm_a'] * 1e6:.5g}",
                   "gm1_us": f"{predicted['gm1'] * 1e6:.5g}",
                   "core_share": f"{predicted['share']:.5g}",
                   "loop_k": f"{predicted['k']:.5g}",
                   "model_corner_hz": f"{predicted['corner_hz']:.5g}",
                   "transistor_corner_hz": f"{transistor:.5g}",
                   "corner_error_pct": f"{error:.3f}",
                   "gds_a_us": f"{predicted['gds_a'] * 1e6:.5g}",
                   "gds1_us": f"{predicted['gds1'] * 1e6:.5g}",
                   "ma_noise_pa_rthz": f"{predicted['ma_density'] * 1e12:.4g}",
                   "va_noise_nv_rthz": f"{predicted['va_noise'] * 1e9:.4g}",
                   "servo_noise_pa_rthz": f"{predicted['servo_density'] * 1e12:.4g}",
                   "noise_gain_rise": f"{predicted['noise_rise']:.4g}"}
        for name, value in figures.items():
            print(f"servo_{label}_{name} = {value}")
    return errors


def main():
    folder, header, netlist, temp_c = environment()
    parameters = blocks.measure(folder, header, netlist, temp_c)
    parameters["servo"] = servo.measure(folder, header, netlist)
    blocks.save(parameters, folder / "parameters.json")
    points = blocks.COMPARISON + blocks.OFFGRID
    measured = transistor_gains(folder, header, netlist, points)
    count = len(blocks.COMPARISON)
    on_grid = compare(parameters, blocks.COMPARISON, measured[:count], "point")
    off_grid = compare(parameters, blocks.OFFGRID, measured[count:], "offgrid")
    print(f"gain_error_max_db = {worst_abs_db(on_grid):.4f}")
    print(f"offgrid_error_max_db = {worst_abs_db(off_grid):.4f}")
    corners = servo.transistor_corners(folder, header, netlist, list(servo.POINTS.values()))
    print(f"servo_corner_error_pct = {servo.worst_pct(compare_servo(parameters, corners)):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, RuntimeError, FileNotFoundError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
