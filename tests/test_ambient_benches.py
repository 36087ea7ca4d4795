"""Measurements of the ambient light mode benches on an ideal channel"""

import math

import pytest

from conftest import assert_clean, close

KNOBS = dict(hp_hz=1e3, s1_slope_on=0, s1_slope_off=0, tia_rt=50e3, tia_pole=1e9)

# the rest bench's photocurrents in A
CURRENTS = [k * 0.1e-6 for k in range(21)] + [k * 1e-6 for k in range(3, 21)]


def knobs(**changes):
    values = dict(KNOBS)
    values.update(changes)
    return values


@pytest.mark.parametrize("case, slope_on, slope_off", [
    ("S1 walks with the mode off", 0, 450),
    ("S1 walks with the mode on", 450, 0),
])
def test_rest_levels_and_held_marks(run_bench, case, slope_on, slope_off):
    run = run_bench("ambient_rest.sp", "channel_ambient.sp",
                    **knobs(s1_slope_on=slope_on, s1_slope_off=slope_off))
    print(f"\n  ambient_rest [{case}] {len(run.figures)} figures")
    assert_clean(run)
    assert run.figure("point_count") == len(CURRENTS)
    for mode, slope in (("on", slope_on), ("off", slope_off)):
        held = [abs(slope * current * 1e3) < 5 for current in CURRENTS]
        for point, current in enumerate(CURRENTS, start=1):
            close(run.figure(f"idc_ua_{mode}{point}"), current * 1e6, abs_=1e-9)
            # the servo takes all the DC current with the mode on, none with it off,
            # where the photodiode's 1 GOhm adds its leakage to the photocurrent
            s1 = 0.01 + slope * current
            leakage = (1.2 - s1) / 1e9
            rest = 0.6 - (0 if mode == "on" else 50e3 * 10 * (current + leakage))
            close(run.figure(f"out_v_{mode}{point}"), rest, rel=1e-5, abs_=1e-6)
            close(run.figure(f"s1_offset_mv_{mode}{point}"), slope * (current + leakage) * 1e3, rel=1e-5, abs_=1e-6)
            assert run.figure(f"held_{mode}{point}") == held[point - 1], f"{mode} point {point}"
        assert run.figure(f"held_count_{mode}") == sum(held)
    print(f"    held with the mode on {run.figure('held_count_on'):g}, off {run.figure('held_count_off'):g}")


def highpass(f, corner):
    """Magnitude of a first-order high-pass."""
    return f / math.hypot(f, corner)


def lowpass(f, pole):
    return 1 / math.hypot(1, f / pole)


@pytest.mark.parametrize("corner", [300.0, 2000.0])
def test_response_corners_and_levels(run_bench, corner):
    pole = 2e6
    run = run_bench("ambient_curve.sp", "channel_ambient.sp", **knobs(hp_hz=corner, tia_pole=pole))
    run.report(f"high-pass at {corner:g} Hz")
    assert_clean(run)
    reference = highpass(1e5, corner) * lowpass(1e5, pole)
    for case, gain in (("on_p1", 10), ("on_p6", 1)):
        assert run.figure(f"held_{case}") == 1
        close(run.figure(f"zt_100k_kohm_{case}"), 50 * gain * reference, rel=1e-4)
        # where the response rises through 0.70711 of its 100 kHz level
        level = 0.70711 * reference
        low, high = 1.0, 1e5
        for _ in range(80):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if highpass(middle, corner) * lowpass(middle, pole) < level else (low, middle)
        close(run.figure(f"highpass_hz_{case}"), low, rel=0.01)
        close(run.figure(f"low_db_{case}"),
              20 * math.log10(highpass(10, corner) * lowpass(10, pole) / reference), abs_=0.01)
    # the mode off has no high-pass, and its -3 dB point is the TIA's pole
    assert "highpass_hz_off_p1" not in run.figures
    close(run.figure("zt_100k_kohm_off_p1"), 500 * lowpass(1e5, pole), rel=1e-4)
    close(run.figure("f3db_mhz_off_p1"), pole / 1e6 * math.sqrt(1 + 2 * (1e5 / pole) ** 2), rel=0.02)
    close(run.figure("low_db_off_p1"), 20 * math.log10(lowpass(10, pole) / lowpass(1e5, pole)), abs_=0.01)


def test_response_marks_a_loose_s1(run_bench):
    # 10 uA with the mode on puts S1 6 mV off its pin
    run = run_bench("ambient_curve.sp", "channel_ambient.sp", **knobs(s1_slope_on=600))
    run.report("S1 off with the mode on")
    assert run.figure("held_on_p1") == 0
    assert run.figure("held_on_p6") == 0
    assert run.figure("held_off_p1") == 1
