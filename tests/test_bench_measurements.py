"""Gain, bandwidth, distortion, supply and noise bench measurements.

Each bench runs on ideal stand-ins whose figures are known in closed form.
"""

import cmath
import math

import pytest

from conftest import VDD, assert_clean, assert_fails, close

# control points of the gain bench, then the stretch row
POINTS = [
    (0.01, 0.1), (0.01, 0.03), (0.01, 0.01), (0.0333, 0.01),
    (0.1, 0.03), (0.1, 0.1), (0.03, 0.1), (0.1, 0.01),
]

# photodiode leakage through the fixture's 1 GOhm with IN held near VC1
def leakage(vin):
    return (VDD - vin) / 1e9


# gain benches

def amplifier_knobs(errors, failing_point=0, iz_dc=0.0):
    knobs = {f"gain_error_p{k + 1}": e for k, e in enumerate(errors)}
    knobs.update(s1_offset_gain=0.02, x_offset_gain=-0.03, iz_dc=iz_dc,
                 failing_point=failing_point, bias_replica_offset=0.4e-3,
                 cancel_replica_offset=-0.6e-3, cancel_replica_offset_low=0.8e-3,
                 vc1_pin_gain=0, vc2_pin_gain=0,
                 s1_spike_point=0, s1_spike=0, x_spike_point=0, x_spike=0,
                 pin_spike_point=0, pin_spike=0)
    return knobs


def check_gain_points(run, errors):
    for k, ((vc1, vc2), error) in enumerate(zip(POINTS, errors), start=1):
        close(run.figure(f"gain_p{k}"), vc2 / vc1 * (1 + error / 100), rel=2e-5)
        close(run.figure(f"error_pct_p{k}"), error, abs_=1e-6)
        close(run.figure(f"s1_offset_mv_p{k}"), 0.02 * vc2 * 1e3, abs_=1e-6)
        close(run.figure(f"x_offset_mv_p{k}"), -0.03 * vc1 * 1e3, abs_=1e-6)
        close(run.figure(f"bias_replica_offset_mv_p{k}"), 0.4, abs_=1e-6)
        cancel = 0.8 if vc2 < 0.02 else -0.6
        close(run.figure(f"cancel_replica_offset_mv_p{k}"), cancel, abs_=1e-6)


@pytest.mark.parametrize(
    "case, errors, worst",
    [
        # worst negative and last, stretch row larger still but kept apart
        ("worst last", [2, 0.5, -1, 1.5, -0.5, 1, -3, -10], 3),
        # worst positive and first
        ("worst first", [3, 0.5, -1, 1.5, -0.5, 1, -2, 0.25], 3),
    ],
)
def test_gain_worst_error_over_points(run_bench, case, errors, worst):
    run = run_bench("gain.sp", "amplifier_points.sp", **amplifier_knobs(errors))
    run.report(case)
    assert_clean(run)
    check_gain_points(run, errors)
    close(run.figure("error_max_pct"), worst, abs_=1e-6)
    close(run.figure("error_r0p1_pct"), abs(errors[7]), abs_=1e-6)


def test_gain_point_without_operating_point(run_bench):
    # the worst point fails, so a worst over the rest would read 2 %
    errors = [2, 0.5, -1, 1.5, -0.5, 1, -3, -10]
    run = run_bench("gain.sp", "amplifier_points.sp",
                    **amplifier_knobs(errors, failing_point=7))
    run.report("no operating point at P7")
    assert "error_pct_p7" not in run.figures
    assert_fails(run, "error_max_pct")


@pytest.mark.parametrize(
    "case, knob, value, held",
    [
        ("X 5.5 mV off VC2 at VC1 = 100 mV", "x_offset_gain", -0.055, False),
        ("X 4.5 mV off VC2 at VC1 = 100 mV", "x_offset_gain", -0.045, True),
        ("bias replica 5.5 mV above VC1", "bias_replica_offset", 5.5e-3, False),
        ("bias replica 5.5 mV below VC1", "bias_replica_offset", -5.5e-3, False),
        ("bias replica 4.5 mV above VC1", "bias_replica_offset", 4.5e-3, True),
        ("cancellation replica 5.5 mV off VC2 where it must hold", "cancel_replica_offset", 5.5e-3, False),
        ("cancellation replica 20 mV off VC2 where I2 is below Imin", "cancel_replica_offset_low", 20e-3, True),
    ],
)
def test_gain_needs_held_drains(run_bench, case, knob, value, held):
    errors = [2, 0.5, -1, 1.5, -0.5, 1, -3, -10]
    knobs = amplifier_knobs(errors)
    knobs[knob] = value
    run = run_bench("gain.sp", "amplifier_points.sp", **knobs)
    run.report(case)
    assert_clean(run)
    if held:
        close(run.figure("error_max_pct"), 3, abs_=1e-6)
    else:
        assert_fails(run, "error_max_pct")


def test_gain_pin_currents_and_offsets(run_bench):
    # 50 uA/V of VC2 out of the VC1 pin and 20 uA/V of VC1 out of the VC2 pin
    errors = [2, 0.5, -1, 1.5, -0.5, 1, -3, -10]
    knobs = amplifier_knobs(errors)
    knobs.update(vc1_pin_gain=50e-6, vc2_pin_gain=20e-6)
    run = run_bench("gain.sp", "amplifier_points.sp", **knobs)
    run.report("pin currents in proportion to the other pin")
    assert_clean(run)
    pins = {}
    for k, (vc1, vc2) in enumerate(POINTS, start=1):
        # each pin current lifts its pin over 100 Ohm and drives the other's
        a, b = 50e-6 * 100, 20e-6 * 100
        vc1_pin = (vc1 + a * vc2) / (1 - a * b)
        vc2_pin = vc2 + b * vc1_pin
        pins[k] = (vc1_pin, vc2_pin)
        close(run.figure(f"vc1_pin_ua_p{k}"), 50 * vc2_pin, rel=1e-5)
        close(run.figure(f"vc2_pin_ua_p{k}"), 20 * vc1_pin, rel=1e-5)
        close(run.figure(f"s1_offset_mv_p{k}"), 0.02 * vc2_pin * 1e3, abs_=1e-5)
        close(run.figure(f"x_offset_mv_p{k}"), -0.03 * vc1_pin * 1e3, abs_=1e-5)
    worst = [pins[k] for k in range(1, 8)]
    close(run.figure("vc1_pin_max_ua"), max(50 * v2 for _, v2 in worst), rel=1e-5)
    close(run.figure("s1_offset_max_mv"), max(20 * v2 for _, v2 in worst), abs_=1e-5)
    close(run.figure("x_offset_max_mv"), max(30 * v1 for v1, _ in worst), abs_=1e-5)


@pytest.mark.parametrize(
    "case, point, sign",
    [
        ("worst at the first point, above the pins", 1, 1),
        ("worst at the last point, below the pins", 7, -1),
    ],
)
def test_gain_worst_offsets_and_pin_current(run_bench, case, point, sign):
    # each spike is the unique worst of its figure
    errors = [2, 0.5, -1, 1.5, -0.5, 1, -3, -10]
    knobs = amplifier_knobs(errors)
    knobs.update(s1_offset_gain=0.001, x_offset_gain=0.002,
                 s1_spike_point=point, s1_spike=sign * 3e-3,
                 x_spike_point=point, x_spike=sign * 4e-3,
                 pin_spike_point=point, pin_spike=sign * 7e-6)
    run = run_bench("gain.sp", "amplifier_points.sp", **knobs)
    run.report(case)
    assert_clean(run)
    vc1, vc2 = POINTS[point - 1]
    close(run.figure("s1_offset_max_mv"), abs(sign * 3 + vc2), abs_=1e-5)
    close(run.figure("x_offset_max_mv"), abs(sign * 4 + 2 * (vc1 + sign * 7e-4)), abs_=1e-5)
    close(run.figure("vc1_pin_max_ua"), 7.0, rel=1e-4)


def test_gain_stretch_point_left_out_of_the_worst(run_bench):
    # spikes at (100, 10) mV, the stretch row's point, are not the P1 to P7 worst
    errors = [2, 0.5, -1, 1.5, -0.5, 1, -3, -10]
    knobs = amplifier_knobs(errors)
    knobs.update(s1_spike_point=8, s1_spike=4e-3, x_spike_point=8, x_spike=-4e-3,
                 pin_spike_point=8, pin_spike=9e-6)
    run = run_bench("gain.sp", "amplifier_points.sp", **knobs)
    run.report("spikes at the stretch point")
    assert_clean(run)
    close(run.figure("s1_offset_max_mv"), 2.0, abs_=1e-5)
    close(run.figure("x_offset_max_mv"), 3.0, abs_=1e-5)
    close(run.figure("vc1_pin_max_ua"), 0.0, abs_=1e-6)


def test_gain_offsets_without_operating_point(run_bench):
    errors = [2, 0.5, -1, 1.5, -0.5, 1, -3, -10]
    run = run_bench("gain.sp", "amplifier_points.sp",
                    **amplifier_knobs(errors, failing_point=3))
    run.report("no operating point at P3")
    for name in ("s1_offset_max_mv", "x_offset_max_mv", "vc1_pin_max_ua"):
        assert_fails(run, name)


def test_gain_dead_amplifier(run_bench):
    run = run_bench("gain.sp", "amplifier_points.sp", **amplifier_knobs([-100] * 8))
    run.report("no current gain")
    assert_fails(run, "error_max_pct", plausible=(0, 50))


def test_gain10_gain_and_currents(run_bench):
    errors = [1.5, 0, 0, 0, 0, 0, 0, 0]
    run = run_bench("gain10.sp", "amplifier_points.sp",
                    **amplifier_knobs(errors, iz_dc=3e-6))
    run.report("Iz 3 uA, gain error +1.5 %")
    # i27_ua reads the conveyor's kit transistors, which no ideal stand-in has
    assert all("xconv" in line or "i27_ua" in line for line in run.errors), run.errors
    assert "i27_ua" not in run.figures
    gain = 10 * 1.015
    # IN sits at S1 = VC1 + 0.02 VC2, and its leakage is amplified too
    iz = 3e-6 + gain * leakage(0.01 + 0.02 * 0.1)
    close(run.figure("gain"), gain, rel=2e-5)
    close(run.figure("iz_ua"), iz * 1e6, rel=2e-5)
    close(run.figure("s1_offset_mv"), 2.0, abs_=1e-6)
    close(run.figure("x_offset_mv"), -0.3, abs_=1e-6)


def test_gain10_without_operating_point(run_bench):
    run = run_bench("gain10.sp", "amplifier_points.sp",
                    **amplifier_knobs([0] * 8, failing_point=1, iz_dc=3e-6))
    run.report("no operating point")
    for name in ("gain", "iz_ua", "i27_ua", "s1_offset_mv", "x_offset_mv"):
        assert_fails(run, name)


# channel benches

LINEAR = dict(tia_rt=50e3, tia_k2=0, tia_k3=0, tia_pole=1e9, tia_f0=1e10, tia_q=0.5,
              noise_r=1e6, idd_rest=100e-6, idd_signal_gain=0, idd_start=0,
              idd_start_until=0, fail_time=1)


def channel(**changes):
    knobs = dict(LINEAR)
    knobs.update(changes)
    return knobs


def transfer(f, knobs):
    """TIA filter of the linear stand-in, one real pole and a second-order section."""
    x = f / knobs["tia_f0"]
    return 1 / (1 + 1j * f / knobs["tia_pole"]) / (1 - x * x + 1j * x / knobs["tia_q"])


def falling_crossing(ratio, level, start):
    """First frequency above start where ratio falls through level."""
    f = start
    while ratio(f * 1.001) >= level:
        f *= 1.001
        assert f < 1e9, "no crossing"
    low, high = f, f * 1.001
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if ratio(middle) >= level else (low, middle)
    return low


@pytest.mark.parametrize(
    "case, changes",
    [
        ("one pole at 2 MHz", dict(tia_pole=2e6)),
        ("Q of 2 at 5 MHz", dict(tia_f0=5e6, tia_q=2)),
        ("Q of 0.3 at 20 MHz and a pole at 8 MHz", dict(tia_pole=8e6, tia_f0=20e6, tia_q=0.3)),
    ],
)
def test_bandwidth_against_10khz(run_bench, case, changes):
    knobs = channel(**changes)
    run = run_bench("bandwidth.sp", "channel_linear.sp", **knobs)
    run.report(case)
    assert_clean(run)
    reference = abs(transfer(10e3, knobs))
    f3 = falling_crossing(lambda f: abs(transfer(f, knobs)) / reference, 0.70711, 10e3)
    # the bench takes its peak over the sweep's own points
    grid = [1e3 * 10 ** (i / 40) for i in range(201)]
    peak = max(abs(transfer(f, knobs)) for f in grid)
    close(run.figure("transimpedance_kohm"), 500 * reference, rel=1e-4)
    close(run.figure("f3db_mhz"), f3 / 1e6, rel=0.01)
    close(run.figure("peaking_db"), 20 * math.log10(peak / reference), abs_=0.02)


def test_bandwidth_beyond_sweep(run_bench):
    run = run_bench("bandwidth.sp", "channel_linear.sp", **channel())
    run.report("flat to 100 MHz")
    assert_fails(run, "f3db_mhz")
    assert_fails(run, "transimpedance_kohm")


def test_bandwidth_dead_output(run_bench):
    run = run_bench("bandwidth.sp", "channel_linear.sp", **channel(tia_rt=0))
    run.report("no transimpedance")
    for name in ("f3db_mhz", "transimpedance_kohm", "peaking_db"):
        assert_fails(run, name)


def harmonics(knobs, count=10, samples=720):
    """Output harmonic amplitudes of the distorting stand-in for the bench's sine."""
    rest = -knobs["tia_rt"] * 10 * leakage(0.01)
    swing = -knobs["tia_rt"] * 10 * 0.2e-6
    k2, k3 = knobs["tia_k2"], knobs["tia_k3"]
    values = []
    for i in range(samples):
        y = rest + swing * math.sin(2 * math.pi * i / samples)
        values.append(y + k2 * y * y + k3 * y * y * y)
    amplitudes = []
    for n in range(count):
        c = sum(v * cmath.exp(-2j * math.pi * n * i / samples) for i, v in enumerate(values))
        amplitudes.append(2 * abs(c) / samples * abs(transfer(n * 10e3, knobs)))
    return amplitudes


@pytest.mark.parametrize(
    "case, k2, k3",
    [
        ("second and third harmonics", 0.4, 4),
        ("second harmonic at 5 %", 1.0, 0),
        ("negative third harmonic", 0, -8),
    ],
)
def test_thd_of_known_polynomial(run_bench, case, k2, k3):
    # poles slow enough for the transient's 50 ns step
    knobs = channel(tia_k2=k2, tia_k3=k3, tia_pole=1e6, tia_f0=2e6, tia_q=0.5)
    run = run_bench("thd.sp", "channel_linear.sp", **knobs)
    run.report(case)
    assert_clean(run)
    h = harmonics(knobs)
    thd = math.sqrt(sum(x * x for x in h[2:])) / h[1] * 100
    close(run.figure("amplitude_mv"), h[1] * 1e3, rel=0.003)
    close(run.figure("thd_pct"), thd, rel=0.01)


def test_thd_dead_output(run_bench):
    run = run_bench("thd.sp", "channel_linear.sp",
                    **channel(tia_rt=0, tia_pole=1e6, tia_f0=2e6))
    run.report("no transimpedance")
    assert_fails(run, "amplitude_mv", plausible=(1, 1000))


def test_thd_stopped_transient(run_bench):
    run = run_bench("thd.sp", "channel_linear.sp",
                    **channel(tia_k2=0.4, tia_pole=1e6, tia_f0=2e6, fail_time=150e-6))
    run.report("transient stops at 150 us")
    assert_fails(run, "thd_pct")
    assert_fails(run, "amplitude_mv")


@pytest.mark.parametrize(
    "case, rest, signal_gain, start, until",
    [
        ("100 uA with a 40 uA signal swing", 100e-6, 200, 500e-6, 90e-6),
        ("37 uA with a start-up surge to 95 us", 37e-6, -50, 2e-3, 95e-6),
    ],
)
def test_supply_average_current(run_bench, case, rest, signal_gain, start, until):
    knobs = channel(idd_rest=rest, idd_signal_gain=signal_gain, idd_start=start,
                    idd_start_until=until)
    run = run_bench("supply.sp", "channel_linear.sp", **knobs)
    run.report(case)
    assert_clean(run)
    # the signal averages out over the one period, the leakage does not
    expected = rest + (signal_gain + 1) * leakage(0.01)
    close(run.figure("idd_ua"), expected * 1e6, rel=1e-3)


def test_supply_current_into_vdd(run_bench):
    run = run_bench("supply.sp", "channel_linear.sp", **channel(idd_rest=-50e-6))
    run.report("channel sources 50 uA into VDD")
    assert_fails(run, "idd_ua")


def test_supply_stopped_transient(run_bench):
    run = run_bench("supply.sp", "channel_linear.sp",
                    **channel(idd_signal_gain=200, fail_time=150e-6))
    run.report("transient stops at 150 us")
    assert_fails(run, "idd_ua")


BOLTZMANN = 1.380649e-23
KELVIN = 300.15


@pytest.mark.parametrize("resistance", [1e6, 4e6])
def test_noise_totals(run_bench, resistance):
    run = run_bench("noise.sp", "channel_linear.sp", **channel(noise_r=resistance))
    run.report(f"{resistance / 1e6:g} MOhm at the output")
    assert_clean(run)
    # white output noise over 1 kHz to 1 MHz, 500 kOhm transimpedance
    out_rms = math.sqrt(4 * BOLTZMANN * KELVIN * resistance * (1e6 - 1e3))
    close(run.figure("out_rms_uv"), out_rms * 1e6, rel=0.003)
    close(run.figure("in_rms_na"), out_rms / 500e3 * 1e9, rel=0.003)


def test_noise_dead_channel(run_bench):
    run = run_bench("noise.sp", "channel_linear.sp", **channel(tia_rt=0))
    run.report("no transimpedance")
    assert_fails(run, "in_rms_na", plausible=(0, 1e3))
