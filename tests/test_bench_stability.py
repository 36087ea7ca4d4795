"""Core and TIA loop stability bench measurements.

The leaf stand-ins make two-pole loops whose loop gain is known exactly, so
the bench's double-injection loop gain, crossover and margin can be checked.
"""

import cmath
import math

import pytest

from conftest import assert_clean, assert_fails, close

TWO_PI = 2 * math.pi

LOOPS = dict(core_sign=1, core_gain=100, core_pole1=100e3, weak_point=0, weak_gain=0.5,
             tia_gm=0.101, tia_pole1=200e3)


def loops(core_pole2, tia_pole2, **changes):
    knobs = dict(LOOPS)
    knobs.update({f"core_pole2_p{k + 1}": f for k, f in enumerate(core_pole2)})
    knobs.update({f"tia_pole2_p{k + 1}": f for k, f in enumerate(tia_pole2)})
    knobs.update(changes)
    return knobs


def core_loop(f, knobs, pole2):
    return knobs["core_sign"] * knobs["core_gain"] / (
        (1 + 1j * f / knobs["core_pole1"]) * (1 + 1j * f / pole2))


def tia_loop(f, knobs, pole2):
    """OTA into 1 kOhm and its capacitance, 50 kOhm feedback into 50 kOhm at Z."""
    w = TWO_PI * f
    c_out = 1 / (TWO_PI * 1e3 * knobs["tia_pole1"])
    c_z = 1 / (TWO_PI * 25e3 * pole2)
    z_z = 1 / (1 / 50e3 + 1j * w * c_z)
    z_out = 1 / (1 / 1e3 + 1j * w * c_out + 1 / (50e3 + z_z))
    return knobs["tia_gm"] * z_out * z_z / (z_z + 50e3)


def crossover(loop):
    low, high = 100.0, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(loop(low)))


def check_points(run, knobs, name, loop, poles):
    margins = []
    for point, pole2 in enumerate(poles, start=1):
        frequency, margin = crossover(lambda f: loop(f, knobs, pole2))
        close(run.figure(f"{name}_loop_dc_db_p{point}"),
              20 * math.log10(abs(loop(100, knobs, pole2))), abs_=0.01)
        close(run.figure(f"{name}_fc_mhz_p{point}"), frequency / 1e6, rel=0.01)
        close(run.figure(f"{name}_pm_deg_p{point}"), margin, abs_=0.3)
        margins.append(margin)
    close(run.figure(f"{name}_pm_min_deg"), min(margins), abs_=0.3)


NORMAL_CORE = 20e6
NORMAL_TIA = 30e6


@pytest.mark.parametrize(
    "case, core_worst, tia_worst",
    [
        ("core worst first, TIA worst last", 1, 7),
        ("core worst last, TIA worst first", 7, 1),
    ],
)
def test_stability_margins_and_minimum(run_bench, case, core_worst, tia_worst):
    core_poles = [NORMAL_CORE] * 7
    tia_poles = [NORMAL_TIA] * 7
    core_poles[core_worst - 1] = 5e6
    tia_poles[tia_worst - 1] = 5e6
    # a middle point slightly worse than normal, never the minimum
    core_poles[3] = 12e6
    tia_poles[3] = 15e6
    knobs = loops(core_poles, tia_poles)
    run = run_bench("stability.sp", "loops.sp", **knobs)
    run.report(case)
    assert_clean(run)
    check_points(run, knobs, "core", core_loop, core_poles)
    check_points(run, knobs, "tia", tia_loop, tia_poles)


def test_stability_core_loop_below_unity(run_bench):
    knobs = loops([NORMAL_CORE] * 7, [NORMAL_TIA] * 7, weak_point=4)
    run = run_bench("stability.sp", "loops.sp", **knobs)
    run.report("core loop gain 0.5 at P4")
    close(run.figure("core_loop_dc_db_p4"), 20 * math.log10(0.5), abs_=0.01)
    assert "core_pm_deg_p4" not in run.figures
    assert_fails(run, "core_pm_min_deg")
    assert_fails(run, "tia_pm_min_deg")
    assert_fails(run, "core_loop_dc_min_db")


@pytest.mark.parametrize(
    "case, point, gain, least",
    [
        ("core DC gain 30 at P1, 100 elsewhere", 1, 30, 30),
        ("core DC gain 30 at P7, 100 elsewhere", 7, 30, 30),
        ("core DC gain 300 at P4, 100 elsewhere", 4, 300, 100),
    ],
)
def test_stability_least_core_dc_gain(run_bench, case, point, gain, least):
    knobs = loops([NORMAL_CORE] * 7, [NORMAL_TIA] * 7, weak_point=point, weak_gain=gain)
    run = run_bench("stability.sp", "loops.sp", **knobs)
    run.report(case)
    assert_clean(run)
    close(run.figure(f"core_loop_dc_db_p{point}"), 20 * math.log10(gain), abs_=0.01)
    close(run.figure("core_loop_dc_min_db"), 20 * math.log10(least), abs_=0.01)


@pytest.mark.parametrize("loop", ["core", "tia"])
def test_stability_inverted_loop_fails(run_bench, loop):
    changes = dict(core_sign=-1) if loop == "core" else dict(tia_gm=-0.101)
    knobs = loops([NORMAL_CORE] * 7, [NORMAL_TIA] * 7, **changes)
    run = run_bench("stability.sp", "loops.sp", **knobs)
    run.report(f"{loop} loop inverted")
    assert_fails(run, f"{loop}_pm_min_deg", plausible=(0, 1000))
