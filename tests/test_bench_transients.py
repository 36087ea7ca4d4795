"""Control step, start-up and control pin settling bench measurements.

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


# settling after a step of either control pin

# edges in the order of time, with the node that each moves and the pins' values
EDGES = {
    "vc1_up": ("s1", 0.01, 0.1),
    "vc1_down": ("s1", 0.1, 0.01),
    "vc2_down": ("x", 0.1, 0.01),
    "vc2_up": ("x", 0.01, 0.1),
}

CONTROL = dict(s1_tau=1e-9, x_tau=1e-9, s1_offset=0, x_offset=0,
               dev_vc1_up=0, dev_vc1_down=0, dev_vc2_down=0, dev_vc2_up=0,
               dev_hold=8e-6)


def control(**changes):
    knobs = dict(CONTROL)
    knobs.update(changes)
    return knobs


def lag_after_edge(tau, old, new, after, rise=1e-6):
    """Distance of a first-order lag of a ramp from its end value, after the ramp's end."""
    lag = abs(new - old) / rise * tau * (1 - math.exp(-rise / tau))
    return lag * math.exp(-after / tau)


def lag_settle(tau, old, new, rise=1e-6):
    """Time after the ramp's end until the lag is within 1 % of the new value."""
    lag = lag_after_edge(tau, old, new, 0, rise)
    band = 0.01 * new
    return tau * math.log(lag / band) if lag > band else 0.0


def deviation_pct(dev_mv, old, new):
    """A deviation added to the node, as the bench reads it: short of the new value is positive."""
    direction = 1 if new > old else -1
    return -100 * direction * dev_mv * 1e-3 / new


def deviation_settle(dev_mv, new, hold=8e-6):
    """Time after the edge's end until a held deviation, ramped out in 1 us, is inside 1 %."""
    band = 0.01 * new
    dev = abs(dev_mv) * 1e-3
    return hold + 1e-6 * (1 - band / dev) if dev > band else 0.0


def test_control_step_known_lags(run_bench):
    # S1 lags by 2 us and X by 3 us, so an edge read on the wrong node is caught
    taus = dict(s1=2e-6, x=3e-6)
    run = run_bench("control_step.sp", "channel_control_step.sp",
                    **control(s1_tau=taus["s1"], x_tau=taus["x"]))
    run.report("S1 lag 2 us, X lag 3 us")
    assert_clean(run)
    pcts = []
    for edge, (node, old, new) in EDGES.items():
        pct = 100 * lag_after_edge(taus[node], old, new, 5e-6) / new
        pcts.append(pct)
        # 5.8 % up and 58 % down for S1, 14.5 % and 145 % for X
        close(run.figure(f"step_{edge}_pct"), pct, rel=2e-3)
        close(run.figure(f"settle_{edge}_us"), lag_settle(taus[node], old, new) * 1e6, abs_=0.05)
    close(run.figure("control_step_max_pct"), max(pcts), rel=2e-3)


@pytest.mark.parametrize("pin", ["vc1", "vc2"])
@pytest.mark.parametrize("worse", ["up", "down"])
def test_control_step_worst_edge(run_bench, pin, worse):
    # both short of the new value; a down edge's 10 mV makes 0.2 mV read 2 %
    devs = {"up": -3.0, "down": 0.2} if worse == "up" else {"up": -2.0, "down": 0.4}
    knobs = {f"dev_{pin}_{direction}": dev for direction, dev in devs.items()}
    run = run_bench("control_step.sp", "channel_control_step.sp", **control(**knobs))
    run.report(f"{pin}, {worse} edge worse")
    assert_clean(run)
    pcts = {}
    for direction, dev in devs.items():
        edge = f"{pin}_{direction}"
        _, old, new = EDGES[edge]
        pcts[direction] = deviation_pct(dev, old, new)
        close(run.figure(f"step_{edge}_pct"), pcts[direction], abs_=0.01)
        close(run.figure(f"settle_{edge}_us"), deviation_settle(dev, new) * 1e6, abs_=0.05)
    assert abs(pcts[worse]) > abs(pcts["down" if worse == "up" else "up"])
    close(run.figure("control_step_max_pct"), abs(pcts[worse]), abs_=0.01)
    # the other pin's node follows at once
    other = "vc2" if pin == "vc1" else "vc1"
    for direction in ("up", "down"):
        assert abs(run.figure(f"step_{other}_{direction}_pct")) < 0.01
        assert run.figure(f"settle_{other}_{direction}_us") == 0


def test_control_step_instant_follower_reads_zero(run_bench):
    run = run_bench("control_step.sp", "channel_control_step.sp", **control())
    run.report("S1 and X lag by 1 ns")
    assert_clean(run)
    for edge in EDGES:
        assert abs(run.figure(f"step_{edge}_pct")) < 0.01
        assert run.figure(f"settle_{edge}_us") == 0
    assert 0 <= run.figure("control_step_max_pct") < 0.01


@pytest.mark.parametrize("knob, pin", [("s1_tau", "vc1"), ("x_tau", "vc2")])
@pytest.mark.parametrize("tau", [30e-6, 1e-3])
def test_control_step_never_settles(run_bench, knob, pin, tau):
    # A 30 us lag is within 0.2 mV of its pin at each phase's end but still
    # moving by more than 0.1 % of the pin over the phase's last 40 us; a 1 ms
    # lag has not reached its pin at all.
    run = run_bench("control_step.sp", "channel_control_step.sp", **control(**{knob: tau}))
    run.report(f"{knob} of {tau * 1e6:g} us")
    for direction in ("up", "down"):
        if tau < 100e-6:
            assert run.figure(f"unsettled_{pin}_{direction}") == 1
            assert f"off_pin_{pin}_{direction}" not in run.figures
        assert_fails(run, f"step_{pin}_{direction}_pct")
        assert_fails(run, f"settle_{pin}_{direction}_us")
    assert_fails(run, "control_step_max_pct")


@pytest.mark.parametrize(
    "edge, dev",
    [
        # S1 1.5 mV beyond 100 mV, X 0.3 mV below 10 mV
        ("vc1_up", 1.5),
        ("vc2_down", -0.3),
    ],
)
def test_control_step_overshoot_counts(run_bench, edge, dev):
    # a small lag elsewhere, so that the overshoot must beat a positive figure
    run = run_bench("control_step.sp", "channel_control_step.sp",
                    **control(**{f"dev_{edge}": dev, "dev_vc1_down": 0.1}))
    run.report(f"{edge} beyond its new value by {abs(dev)} mV")
    assert_clean(run)
    _, old, new = EDGES[edge]
    pct = deviation_pct(dev, old, new)
    assert pct < 0
    close(run.figure(f"step_{edge}_pct"), pct, abs_=0.01)
    close(run.figure(f"settle_{edge}_us"), deviation_settle(dev, new) * 1e6, abs_=0.05)
    close(run.figure("step_vc1_down_pct"), 1.0, abs_=0.01)
    close(run.figure("control_step_max_pct"), abs(pct), abs_=0.01)


def test_control_step_last_excursion(run_bench):
    # X 0.5 mV short of 10 mV for 60 us after the edge: the settling time is the last exit
    run = run_bench("control_step.sp", "channel_control_step.sp",
                    **control(dev_vc2_down=0.5, dev_hold=60e-6))
    run.report("X off by 0.5 mV for 60 us")
    assert_clean(run)
    close(run.figure("settle_vc2_down_us"), deviation_settle(0.5, 0.01, hold=60e-6) * 1e6, abs_=0.05)
    close(run.figure("step_vc2_down_pct"), 5.0, abs_=0.01)


@pytest.mark.parametrize(
    "knob, pin, offset, counted",
    [
        ("s1_offset", "vc1", 1e-3, True),
        ("x_offset", "vc2", -1e-3, True),
        ("s1_offset", "vc1", 6e-3, False),
        ("x_offset", "vc2", -6e-3, False),
    ],
)
def test_control_step_node_off_its_pin(run_bench, knob, pin, offset, counted):
    # a static offset does not enter the figures, but a node more than 5 mV off
    # its pin is a false state and gives none
    run = run_bench("control_step.sp", "channel_control_step.sp",
                    **control(s1_tau=2e-6, x_tau=2e-6, **{knob: offset}))
    run.report(f"{knob} {offset * 1e3:g} mV")
    names = [f"step_{pin}_up_pct", f"step_{pin}_down_pct", "control_step_max_pct"]
    if counted:
        assert_clean(run)
        close(run.figure(f"step_{pin}_up_pct"), 100 * lag_after_edge(2e-6, 0.01, 0.1, 5e-6) / 0.1, rel=2e-3)
        close(run.figure(f"step_{pin}_down_pct"), 100 * lag_after_edge(2e-6, 0.1, 0.01, 5e-6) / 0.01, rel=2e-3)
        run.figure("control_step_max_pct")
    else:
        for name in names:
            assert_fails(run, name)
