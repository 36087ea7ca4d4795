"""Model bench: block runs, the model's gain, and the transistors' gain at five ratios.

signoff runs this once for each corner with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_TEMP set. It prints each point's figures and
gain_error_max_db, the largest difference between the model and the whole
channel on transistors, in dB. Any failed run exits non-zero.
"""
import os
import sys
from pathlib import Path

from . import blocks, gain, loop, response, spice


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SystemExit(f"model: {missing} is not set; the bench runs under signoff") from None


def transistor_gains(folder, header, netlist):
    """The whole channel's gain at the comparison points, as the gain bench measures it."""
    vc1s, vc2s = zip(*blocks.COMPARISON)
    print("model: whole channel on transistors", flush=True)
    deck = spice.fill("channel_gain.sp", folder, header=header, cells=netlist,
                      vc1_list=spice.listed(vc1s), vc2_list=spice.listed(vc2s))
    found = spice.values(spice.run(deck))
    return spice.series(found, "channel_gain", len(blocks.COMPARISON))


def main():
    folder, header, netlist, temp_c = environment()
    parameters = blocks.measure(folder, header, netlist, temp_c)
    blocks.save(parameters, folder / "parameters.json")
    measured = transistor_gains(folder, header, netlist)
    errors = []
    for index, (vc1, vc2) in enumerate(blocks.COMPARISON, 1):
        point = blocks.point(parameters, vc1, vc2)
        predicted = gain.predict(point)
        error = gain.error_db(predicted["gain"], measured[index - 1])
        errors.append(error)
        f0, q = point["loop"]["f0"], point["loop"]["q"]
        print(f"point_{index}_vc1_mv = {vc1 * 1e3:g}")
        print(f"point_{index}_vc2_mv = {vc2 * 1e3:g}")
        print(f"model_gain_{index} = {predicted['gain']:.6g}")
        print(f"transistor_gain_{index} = {measured[index - 1]:.6g}")
        print(f"error_db_{index} = {error:.4f}")
        print(f"mirror_ratio_{index} = {predicted['mirror']:.6g}")
        print(f"loop_share_{index} = {predicted['loop_share']:.6g}")
        print(f"conveyor_gain_{index} = {predicted['conveyor']:.6g}")
        print(f"loop_error_pct_{index} = {100 * loop.loop_error(point['loop']):.4g}")
        print(f"loop_f0_mhz_{index} = {f0 / 1e6:.4g}")
        print(f"loop_q_{index} = {q:.4g}")
        print(f"loop_peaking_db_{index} = {response.peaking_db(q):.3g}")
        print(f"model_f3db_mhz_{index} = {gain.bandwidth(point) / 1e6:.4g}")
    print(f"gain_error_max_db = {abs(gain.worst_error_db(errors)):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, RuntimeError, FileNotFoundError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
