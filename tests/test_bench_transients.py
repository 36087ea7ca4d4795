"""Control step and start-up bench measurements.

Each bench runs on ideal stand-ins whose figures are known in closed form.
"""

import math

import pytest

from conftest import assert_clean, assert_fails, close

# control step tracking

STEP = dict(tia_rt=50e3, gain_error_low=0, gain_error_high=0, s1_tau=10e-6,
            bump_mv=0, bump_start=420e-6, bump_end=425e-6)


def step(**changes):
    knobs = dict(STEP)
    knobs.update(changes)
    return knobs


def lag_recovery(tau, band=1e-3, rise=1e-6, swing=0.09):
    """Time from the step's start until a first-order lag of a ramp is back in the band."""
    lag = swing / rise * tau * (1 - math.exp(-rise / tau))
    return rise + tau * math.log(lag / band)


@pytest.mark.parametrize(
    "case, low, high",
    [
        ("gain 20 % high before the step", 20, 0),
        ("gain 20 % high after the step", 0, 20),
    ],
)
def test_function_tracking_and_recovery(run_bench, case, low, high):
    run = run_bench("function.sp", "channel_step.sp",
                    **step(gain_error_low=low, gain_error_high=high))
    run.report(case)
    assert_clean(run)
    # 0.2 uA peak through gain 10 then 1, into 50 kOhm
    before = 100 * (1 + low / 100)
    after = 10 * (1 + high / 100)
    close(run.figure("amplitude_before_mv"), before, rel=1e-4)
    close(run.figure("amplitude_after_mv"), after, rel=1e-4)
    close(run.figure("tracking_error_pct"), 100 * abs(before / after / 10 - 1), abs_=0.01)
    close(run.figure("recovery_us"), lag_recovery(10e-6) * 1e6, abs_=0.2)


def test_function_recovery_takes_the_last_excursion(run_bench):
    # S1 settles at 351 us, then a 5 mV bump leaves the band until 425.8 us
    run = run_bench("function.sp", "channel_step.sp", **step(bump_mv=5))
    run.report("bump from 420 us to 425 us")
    assert_clean(run)
    close(run.figure("recovery_us"), 425.8 - 305, abs_=0.2)


def test_function_slow_recovery_is_proportional(run_bench):
    run = run_bench("function.sp", "channel_step.sp", **step(s1_tau=30e-6))
    run.report("S1 lag of 30 us")
    assert_clean(run)
    close(run.figure("recovery_us"), lag_recovery(30e-6) * 1e6, abs_=0.3)


def test_function_s1_never_recovers(run_bench):
    run = run_bench("function.sp", "channel_step.sp", **step(s1_tau=1e-3))
    run.report("S1 lag of 1 ms")
    assert_fails(run, "recovery_us")


def test_function_instant_recovery_reads_zero(run_bench):
    run = run_bench("function.sp", "channel_step.sp", **step(s1_tau=1e-9))
    run.report("S1 lag of 1 ns")
    assert 0 <= run.figure("recovery_us") <= 1.0


def test_function_dead_output(run_bench):
    run = run_bench("function.sp", "channel_step.sp", **step(tia_rt=0))
    run.report("no transimpedance")
    for name in ("tracking_error_pct", "amplitude_before_mv", "amplitude_after_mv"):
        assert_fails(run, name)


# start-up from the supply ramp

ALIVE = dict(tia_rt=50e3, iz_p1=5e-6, iz_p2=5e-6, tau_p1=5e-6, tau_p2=15e-6,
             offset_x_p1=0.4e-3, offset_x_p2=-0.2e-3,
             offset_bias_replica_p1=0.3e-3, offset_bias_replica_p2=-0.5e-3,
             offset_cancel_replica_p1=1.0e-3, offset_cancel_replica_p2=0.6e-3)


def startup(**changes):
    knobs = dict(ALIVE)
    knobs.update(changes)
    return knobs


def settling(final, tau, ramp=10e-6, stop=150e-6, band=5e-3):
    """Time after the ramp's end until a lagged ramp to final stays in the band."""
    lag = final / ramp * tau * (1 - math.exp(-ramp / tau))
    # the bench's final value is the last sample, still short of final
    residual = lag * math.exp(-(stop - ramp) / tau)
    return tau * math.log(lag / (band + residual))


@pytest.mark.parametrize(
    "case, tau1, tau2, iz1, iz2",
    [
        ("slow run last", 5e-6, 15e-6, 5e-6, 3e-6),
        ("slow run first", 15e-6, 5e-6, 3e-6, 5e-6),
    ],
)
def test_startup_settling_worst_of_runs(run_bench, case, tau1, tau2, iz1, iz2):
    run = run_bench("startup.sp", "channel_startup.sp",
                    **startup(tau_p1=tau1, tau_p2=tau2, iz_p1=iz1, iz_p2=iz2,
                              offset_cancel_replica_p2=40e-3))
    run.report(case)
    assert_clean(run)
    times = []
    for run_number, tau, iz in ((1, tau1, iz1), (2, tau2, iz2)):
        final = 0.6 - 50e3 * iz
        close(run.figure(f"out_final_v_{run_number}"), final, abs_=1e-4)
        close(run.figure(f"iz_estimate_ua_{run_number}"), iz * 1e6, rel=2e-3)
        close(run.figure(f"x_offset_mv_{run_number}"), ALIVE[f"offset_x_p{run_number}"] * 1e3, abs_=1e-3)
        close(run.figure(f"bias_replica_offset_mv_{run_number}"),
              ALIVE[f"offset_bias_replica_p{run_number}"] * 1e3, abs_=1e-3)
        times.append(settling(final, tau) * 1e6)
        close(run.figure(f"settle_us_{run_number}"), times[-1], abs_=0.1)
        assert f"startup_conveyor_dead_{run_number}" not in run.figures
    close(run.figure("cancel_replica_offset_mv_2"), 40.0, abs_=1e-3)
    close(run.figure("settle_us"), max(times), abs_=0.1)


@pytest.mark.parametrize(
    "case, changes, dead_run",
    [
        ("Iz 0.9 uA in run 1", dict(iz_p1=0.9e-6), 1),
        ("Iz 0.9 uA in run 2", dict(iz_p2=0.9e-6), 2),
        ("X 3.2 mV above VC2 in run 2", dict(offset_x_p2=3.2e-3), 2),
        ("X 3.2 mV below VC2 in run 1", dict(offset_x_p1=-3.2e-3), 1),
        ("bias replica drain 3.2 mV low in run 1", dict(offset_bias_replica_p1=-3.2e-3), 1),
        ("bias replica drain 3.2 mV high in run 2", dict(offset_bias_replica_p2=3.2e-3), 2),
        ("cancellation replica drain 3.2 mV high in run 1", dict(offset_cancel_replica_p1=3.2e-3), 1),
    ],
)
def test_startup_dead_branch(run_bench, case, changes, dead_run):
    run = run_bench("startup.sp", "channel_startup.sp", **startup(**changes))
    run.report(case)
    assert_clean(run)
    assert run.figure(f"startup_conveyor_dead_{dead_run}") == 1
    assert_fails(run, f"settle_us_{dead_run}")
    assert_fails(run, "settle_us")
    live_run = 3 - dead_run
    assert f"startup_conveyor_dead_{live_run}" not in run.figures
    run.figure(f"settle_us_{live_run}")


@pytest.mark.parametrize(
    "case, changes",
    [
        ("thresholds just passed", dict(iz_p1=1.1e-6, iz_p2=1.1e-6, offset_x_p1=-2.8e-3,
                                        offset_bias_replica_p2=2.8e-3,
                                        offset_cancel_replica_p1=-2.8e-3)),
        # the cancellation replica is cut off by design in the slow run
        ("cancellation replica off in run 2", dict(offset_cancel_replica_p2=0.2)),
    ],
)
def test_startup_live_branches(run_bench, case, changes):
    run = run_bench("startup.sp", "channel_startup.sp", **startup(**changes))
    run.report(case)
    assert_clean(run)
    assert not any(name.startswith("startup_conveyor_dead") for name in run.figures)
    run.figure("settle_us")
