"""Model fits and measurements on signals whose answers are known in closed form."""

import json
import re

import numpy as np
import pytest

from model import bench, blocks, gain, loop, noise, response, servo, spice, triode

FREQUENCIES = np.logspace(2, 9, 141)


def test_triode_fit_recovers_known_compression():
    print("triode: gm fit on a known law")
    known = {"beta": 1.1e-3, "vk": 0.62, "m": 1.45}
    vds = np.array([0.005, 0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.12])
    fitted = triode.fit_transconductance(vds, triode.transconductance(known, vds))
    for key in known:
        assert fitted[key] == pytest.approx(known[key], rel=1e-3)


def test_gain_ratio_is_the_drain_voltage_ratio_in_both_orders():
    print("triode: gain law with a known ratio")
    flat = {"beta": 1e-3, "vk": 1e6, "m": 2.0}
    assert triode.gain_ratio(flat, flat, 0.01, 0.1) == pytest.approx(10.0, rel=1e-6)
    assert triode.gain_ratio(flat, flat, 0.1, 0.01) == pytest.approx(0.1, rel=1e-6)
    # a second device of twice the width doubles the ratio
    double = dict(flat, beta=2e-3)
    assert triode.gain_ratio(flat, double, 0.01, 0.1) == pytest.approx(20.0, rel=1e-6)
    # compression lowers the larger drain voltage's gm
    squeezed = {"beta": 1e-3, "vk": 0.5, "m": 1.5}
    assert triode.gain_ratio(squeezed, squeezed, 0.01, 0.1) < 10.0


def test_dc_current_fit_recovers_overdrive_and_slope_factor():
    print("triode: DC current with its VDS/2 compression")
    beta, overdrive, n = 1.05e-3, 0.21, 1.18
    vds = np.array([0.005, 0.01, 0.02, 0.03, 0.05, 0.07])
    current = beta * (overdrive - n * vds / 2) * vds
    fitted = triode.fit_dc_current(vds, current, beta)
    assert fitted["overdrive"] == pytest.approx(overdrive, rel=1e-6)
    assert fitted["n"] == pytest.approx(n, rel=1e-6)
    with pytest.raises(ValueError):
        triode.fit_dc_current(vds, beta * (overdrive + n * vds / 2) * vds, beta)


def test_gm_from_a_swept_table():
    print("triode: gm read off a table of swept currents")
    gates = np.linspace(0.3, 0.8, 101)
    drains = np.array([0.01, 0.05, 0.1])
    beta, threshold = 1e-3, 0.3
    currents = np.array([beta * (gates - threshold - vd / 2) * vd for vd in drains])
    gm, current = triode.at_gate(gates, drains, currents, 0.55)
    assert gm == pytest.approx(beta * drains, rel=1e-9)
    assert current == pytest.approx(beta * (0.25 - drains / 2) * drains, rel=1e-9)
    with pytest.raises(ValueError):
        triode.at_gate(gates, drains, currents, 0.9)


def test_two_pole_fit_recovers_f0_and_q():
    print("response: known natural frequency and Q")
    for f0, q in [(3.3e6, 0.62), (12e6, 1.4), (0.8e6, 0.35)]:
        h = response.low_pass(FREQUENCIES, f0, q, 0.97)
        gain_fit, f0_fit, q_fit, _ = response.fit_band(FREQUENCIES, h)
        assert f0_fit == pytest.approx(f0, rel=0.01)
        assert q_fit == pytest.approx(q, rel=0.01)
        assert gain_fit == pytest.approx(0.97, rel=1e-6)


def test_bandwidth_and_peaking_formulas():
    print("response: bandwidth and peaking in closed form")
    assert response.bandwidth(1e6, 1 / np.sqrt(2)) == pytest.approx(1e6, rel=1e-9)
    assert response.peaking_db(1.0) == pytest.approx(1.2494, abs=1e-3)
    assert response.peaking_db(0.5) == 0.0
    # the sampled -3 dB point of a single pole at 1 MHz
    h = 1 / (1 + 1j * FREQUENCIES / 1e6)
    assert response.minus_3db(FREQUENCIES, h) == pytest.approx(1e6, rel=0.01)
    with pytest.raises(ValueError):
        response.minus_3db(FREQUENCIES[:20], h[:20])


def test_loop_fit_gives_loop_error_and_poles():
    print("loop: share with a known loop gain")
    s0, f0, q = 0.95, 6e6, 0.4
    measured = response.low_pass(FREQUENCIES, f0, q, s0)
    fitted = loop.fit_share(FREQUENCIES, measured)
    assert fitted["t0"] == pytest.approx(19.0, rel=1e-6)
    assert loop.loop_error(fitted) == pytest.approx(0.05, rel=1e-6)
    assert fitted["f0"] == pytest.approx(f0, rel=0.01)
    assert fitted["q"] == pytest.approx(q, rel=0.01)
    w0 = 2 * np.pi * fitted["f0"]
    assert fitted["ps"] * fitted["pg"] * (1 + fitted["t0"]) == pytest.approx(w0**2, rel=1e-6)
    assert fitted["ps"] > fitted["pg"]
    with pytest.raises(ValueError):
        loop.fit_share(FREQUENCIES, measured * 1.1 / s0)


def test_noise_integral_of_white_and_flicker_densities():
    print("noise: densities with known integrals")
    f = np.logspace(2, 7, 101)
    white = np.full_like(f, 2e-12)
    assert noise.integrated(f, white) == pytest.approx(2e-12 * np.sqrt(1e6 - 1e3), rel=1e-6)
    flicker = 3e-10 / np.sqrt(f)
    assert noise.integrated(f, flicker) == pytest.approx(3e-10 * np.sqrt(np.log(1000.0)), rel=1e-6)
    with pytest.raises(ValueError):
        noise.integrated(f[f > 2e3], white[f > 2e3])
    with pytest.raises(ValueError):
        noise.integrated(f, -white)


def test_snr_counts_shot_noise_and_falls_with_noise():
    print("noise: signal-to-noise ratio")
    amplitude = 1e-6
    shot = np.sqrt(2 * noise.ELEMENTARY_CHARGE * amplitude * (1e6 - 1e3))
    assert noise.snr_db(amplitude, 0.0) == pytest.approx(20 * np.log10(amplitude / np.sqrt(2) / shot), rel=1e-9)
    assert noise.snr_db(amplitude, 1e-8) < noise.snr_db(amplitude, 1e-9)
    with pytest.raises(ValueError):
        noise.snr_db(-1e-6, 1e-9)


def test_gain_error_sign_and_worst_in_both_orders():
    print("gain: error in dB and the worst point")
    assert gain.error_db(1.1, 1.0) == pytest.approx(0.8279, abs=1e-4)
    assert gain.error_db(1.0, 1.1) == pytest.approx(-0.8279, abs=1e-4)
    assert gain.worst_error_db([0.1, -0.3, 0.2]) == -0.3
    assert gain.worst_error_db([0.2, -0.3, 0.1][::-1]) == -0.3
    assert gain.worst_error_db([-0.1, 0.3]) == 0.3
    assert gain.worst_error_db([0.3, -0.1]) == 0.3
    with pytest.raises(ValueError):
        gain.error_db(0.0, 1.0)


def test_predicted_gain_holds_each_error_term():
    print("gain: the gain law with its error terms")
    flat = {"beta": 1e-3, "vk": 1e6, "m": 2.0}
    point = {"vc1": 0.01, "vc2": 0.1, "s1_offset": 0.0, "x_offset": 0.0, "m1": flat, "m2": flat,
             "loop": {"s0": 1.0, "f0": 1e9, "q": 0.5}, "conveyor_share": 1.0, "mirror_gain": 1.0}
    assert gain.predict(point)["gain"] == pytest.approx(10.0, rel=1e-4)
    # an S1 offset of 1 mV at VC1 = 10 mV takes 9 %
    assert gain.predict(dict(point, s1_offset=0.001))["gain"] == pytest.approx(10.0 / 1.1, rel=1e-4)
    assert gain.predict(dict(point, x_offset=0.01))["gain"] == pytest.approx(11.0, rel=1e-4)
    assert gain.predict(dict(point, loop={"s0": 0.5, "f0": 1e9, "q": 0.5}))["gain"] == pytest.approx(5.0, rel=1e-4)
    assert gain.predict(dict(point, conveyor_share=0.9))["gain"] == pytest.approx(9.0, rel=1e-4)


def test_log_values_and_series():
    print("spice: printed values")
    found = spice.values("loop_gate_1 = 0.51\nnoise\nloop_gate_2 = 5.2E-01\n")
    assert list(spice.series(found, "loop_gate", 2)) == [0.51, 0.52]
    with pytest.raises(spice.SimulationError):
        spice.series(found, "loop_gate", 3)
    with pytest.raises(spice.SimulationError):
        spice.values("loop_gate_1 = 0.5.1\n")


def test_wrdata_blocks(tmp_path):
    print("spice: wrdata blocks, good and garbled")
    good = tmp_path / "good.dat"
    good.write_text(" frequency a b\n 1.0 2.0 3.0\n 2.0 4.0 5.0\n frequency a b\n 1.0 6.0 7.0\n")
    first, second = spice.read_blocks(good, 3)
    assert first.shape == (2, 3) and second[0, 1] == 6.0
    with pytest.raises(spice.SimulationError):
        spice.read_blocks(tmp_path / "missing.dat", 3)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency a b\n 1.0 2.0 x3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_blocks(garbled, 3)
    narrow = tmp_path / "narrow.dat"
    narrow.write_text(" frequency a b\n 1.0 2.0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_blocks(narrow, 3)
    empty = tmp_path / "empty.dat"
    empty.write_text(" frequency a b\n")
    with pytest.raises(spice.SimulationError):
        spice.read_blocks(empty, 3)


def test_parameter_file_must_be_whole(tmp_path):
    print("blocks: parameter files")
    with pytest.raises(FileNotFoundError):
        blocks.load(tmp_path / "parameters.json")
    broken = tmp_path / "broken.json"
    broken.write_text("{\"triode\": ")
    with pytest.raises(ValueError):
        blocks.load(broken)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"triode": {}, "loop": []}))
    with pytest.raises(ValueError):
        blocks.load(partial)


def test_deck_fields_must_all_be_filled(tmp_path):
    print("spice: deck templates")
    with pytest.raises(KeyError):
        spice.fill("core_loop.sp", tmp_path, header="h.spice", cells="c.spice")
    deck = spice.fill("core_loop.sp", tmp_path, header="h.spice", cells="c.spice", vc1_list="0.01 0.1")
    assert "@" not in deck.read_text()


def test_sweep_count_must_match(tmp_path):
    print("spice: the number of sweeps")
    table = tmp_path / "two.dat"
    table.write_text(" f a\n 1.0 2.0\n f a\n 1.0 3.0\n")
    assert len(spice.sweeps(table, 2, 2)) == 2
    with pytest.raises(spice.SimulationError):
        spice.sweeps(table, 2, 3)


# Interpolation between the block runs' points, and the off-grid comparison

LOOP_NODES = np.array(blocks.LOOP_VC1)


def _linear_in_log(x):
    return 0.4 + 0.1 * np.log(x)


def test_interpolation_exact_at_nodes_and_right_between():
    print("blocks: interpolation in log VC on known functions")
    values = _linear_in_log(LOOP_NODES)
    for node, value in zip(LOOP_NODES, values):
        assert blocks.interpolate(LOOP_NODES, values, node) == pytest.approx(value, rel=1e-12)
    # a function linear in log VC is held exactly between the nodes
    for x in (0.012, 0.025, 0.06, 0.085):
        assert blocks.interpolate(LOOP_NODES, values, x) == pytest.approx(_linear_in_log(x), rel=1e-12)
    # a curved one, VC squared, within 2 % between the nodes, where the chord in log VC is 5 % to 14 % off
    square = LOOP_NODES**2
    for x in (0.012, 0.025, 0.06, 0.085):
        assert blocks.interpolate(LOOP_NODES, square, x) == pytest.approx(x**2, rel=0.02)
    # and rising everywhere, never beyond the nodes around it
    dense = np.geomspace(0.01, 0.1, 301)
    curve = np.array([blocks.interpolate(LOOP_NODES, square, x) for x in dense])
    assert np.all(np.diff(curve) > 0)
    # a kink, as where M2's current crosses Imin: no overshoot on either side
    kinked = np.where(LOOP_NODES < 0.025, 3.0, 0.1)
    curve = np.array([blocks.interpolate(LOOP_NODES, kinked, x) for x in dense])
    assert curve.min() >= 0.1 - 1e-12 and curve.max() <= 3.0 + 1e-12
    assert np.all(curve[dense <= 0.02] == pytest.approx(3.0)) and np.all(curve[dense >= 0.0333] == pytest.approx(0.1))


def test_interpolation_in_two_dimensions():
    print("blocks: interpolation in log VC1 and log VC2")
    vc2s = np.array(blocks.CONVEYOR_VC2)

    def known(x1, x2):
        return 1.0 + 0.3 * np.log(x1) - 0.2 * np.log(x2) + 0.05 * np.log(x1) * np.log(x2)

    table = known(LOOP_NODES[:, None], vc2s[None, :])
    for x1, x2 in blocks.COMPARISON + blocks.OFFGRID:
        assert blocks.interpolate_2d(LOOP_NODES, vc2s, table, x1, x2) == pytest.approx(known(x1, x2), rel=1e-12)
    assert blocks.interpolate_2d(LOOP_NODES, vc2s, table, 0.02, 0.025) == pytest.approx(table[2, list(vc2s).index(0.025)], rel=1e-12)
    # terms on a trailing axis are interpolated together, each as on its own
    stacked = np.stack([table, 3 * table**2], axis=-1)
    both = blocks.interpolate_2d(LOOP_NODES, vc2s, stacked, 0.06, 0.012)
    assert both[0] == pytest.approx(known(0.06, 0.012), rel=1e-12)
    assert both[1] == pytest.approx(blocks.interpolate_2d(LOOP_NODES, vc2s, 3 * table**2, 0.06, 0.012), rel=1e-12)
    with pytest.raises(KeyError):
        blocks.interpolate_2d(LOOP_NODES, vc2s, table, 0.06, 0.2)
    with pytest.raises(ValueError):
        blocks.interpolate_2d(LOOP_NODES, vc2s, table[:, :-1], 0.06, 0.012)


def test_interpolation_catches_a_factor_of_two():
    print("blocks: a doubled value is seen between the nodes around it, and not far away")
    values = _linear_in_log(LOOP_NODES)
    doubled = values.copy()
    doubled[5] *= 2  # 70 mV
    # between 50 mV and 100 mV the doubled node moves the value by a large part of its own
    for x in (0.06, 0.085):
        moved = blocks.interpolate(LOOP_NODES, doubled, x) - _linear_in_log(x)
        assert 0.25 * values[5] < moved < values[5]
    assert blocks.interpolate(LOOP_NODES, doubled, 0.07) == pytest.approx(2 * values[5], rel=1e-12)
    # two intervals away nothing moves
    for x in (0.012, 0.025):
        assert blocks.interpolate(LOOP_NODES, doubled, x) == pytest.approx(_linear_in_log(x), rel=1e-12)
    # all values doubled double the value between the nodes
    assert blocks.interpolate(LOOP_NODES, 2 * values, 0.06) == pytest.approx(2 * _linear_in_log(0.06), rel=1e-12)
    with pytest.raises(ValueError):
        blocks.interpolate(LOOP_NODES, values[:-1], 0.06)


def test_interpolation_outside_the_range_fails():
    print("blocks: a point outside the runs' range has no parameters")
    values = _linear_in_log(LOOP_NODES)
    for x in (0.0099, 0.005, 0.1001, 0.3):
        with pytest.raises(KeyError):
            blocks.interpolate(LOOP_NODES, values, x)
    # control values written with fewer digits stay inside
    assert blocks.interpolate(LOOP_NODES, values, 0.1 * (1 + 1e-9)) == pytest.approx(values[-1])
    with pytest.raises(ValueError):
        blocks.interpolate([0.01, 0.01], [1.0, 2.0], 0.01)


def _synthetic_parameters():
    """Block-run parameters whose terms are known functions of VC1 and VC2."""
    gates = np.linspace(0.3, 0.8, 101)
    drains = np.array([0.005, 0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.12])
    beta = 1e-3
    currents = np.array([beta * (gates - 0.3 - vd / 2) * vd for vd in drains])
    gm = beta * drains
    flat = triode.fit_transconductance(drains, gm)
    loops = [{"vc1": vc1, "gate": 0.5 - 0.01 * np.log(vc1 / 0.01), "s1_offset": 3e-4 + 1e-4 * np.log(vc1 / 0.01),
              "m1": flat, "m2": flat, "loop": {"s0": 1.0 - 2e-4 / vc1, "f0": 6e8 * vc1, "q": 0.4}}
             for vc1 in blocks.LOOP_VC1]
    conveyors = [{"vc1": vc1, "vc2": vc2, "x_offset": 5e-4 + 1e-4 * np.log(vc2 / 0.01) - 5e-5 * np.log(vc1 / 0.01),
                  "conveyor_share": 1.0 - 0.01 * np.log(0.1 / vc2), "mirror_gain": 1.0,
                  "conveyor_f0": 3e6, "conveyor_q": 0.5, "tia_f0": 6e6, "tia_q": 0.6}
                 for vc1, vc2 in blocks.CONVEYOR]
    return {"triode": {"gates": gates.tolist(), "drains": drains.tolist(), "m1": currents.tolist(), "m2": currents.tolist()},
            "loop": loops, "conveyor": conveyors}


def _known_gain(vc1, vc2):
    s1 = 3e-4 + 1e-4 * np.log(vc1 / 0.01)
    x = 5e-4 + 1e-4 * np.log(vc2 / 0.01) - 5e-5 * np.log(vc1 / 0.01)
    return (vc2 + x) / (vc1 + s1) * (1.0 - 2e-4 / vc1) * (1.0 - 0.01 * np.log(0.1 / vc2))


def test_point_interpolates_the_block_runs_and_keeps_their_own_values():
    print("blocks: parameters at and between the runs' points")
    parameters = _synthetic_parameters()
    for vc1, vc2 in blocks.COMPARISON + blocks.OFFGRID:
        point = blocks.point(parameters, vc1, vc2)
        assert gain.predict(point)["gain"] == pytest.approx(_known_gain(vc1, vc2), rel=2e-4)
    at_run = blocks.point(parameters, 0.0333, 0.01)
    assert at_run["m1"] is parameters["loop"][3]["m1"]
    run = next(entry for entry in parameters["conveyor"] if entry["vc1"] == 0.0333 and entry["vc2"] == 0.01)
    assert at_run["x_offset"] == pytest.approx(run["x_offset"], rel=1e-12)
    for vc1, vc2 in [(0.005, 0.05), (0.05, 0.2), (0.2, 0.05), (0.05, 0.0)]:
        with pytest.raises(KeyError):
            blocks.point(parameters, vc1, vc2)


def test_conveyor_runs_must_fill_a_grid():
    print("blocks: a missing or repeated conveyor run fails")
    parameters = _synthetic_parameters()
    parameters["conveyor"] = parameters["conveyor"][:-1]
    with pytest.raises(ValueError):
        blocks.point(parameters, 0.025, 0.085)
    parameters = _synthetic_parameters()
    parameters["conveyor"].append(dict(parameters["conveyor"][0]))
    with pytest.raises(ValueError):
        blocks.point(parameters, 0.025, 0.085)


def test_offgrid_points_lie_off_every_block_run():
    print("blocks: no block run measures an off-grid point")
    runs = set(blocks.CONVEYOR) | {(vc1, vc1) for vc1 in blocks.LOOP_VC1}
    for vc1, vc2 in blocks.OFFGRID:
        assert not any(np.isclose(vc1, a) and np.isclose(vc2, b) for a, b in runs)
        assert not any(np.isclose(vc1, a) for a in blocks.LOOP_VC1)
    assert set(blocks.COMPARISON) <= set(blocks.CONVEYOR)


def test_offgrid_worst_in_both_orders():
    print("bench: the off-grid figure is the largest absolute error")
    assert bench.worst_abs_db([0.1, -0.3]) == 0.3
    assert bench.worst_abs_db([-0.3, 0.1]) == 0.3
    assert bench.worst_abs_db([0.02, 0.2, -0.05, 0.01]) == 0.2
    assert bench.worst_abs_db([0.01, -0.05, 0.2, 0.02]) == 0.2
    with pytest.raises(ValueError):
        bench.worst_abs_db([])


def test_offgrid_comparison_catches_a_factor_of_two():
    print("bench: a channel at twice the model's gain at one off-grid point")
    parameters = _synthetic_parameters()
    model = [gain.predict(blocks.point(parameters, *place))["gain"] for place in blocks.OFFGRID]
    errors = bench.compare(parameters, blocks.OFFGRID, model, "offgrid")
    assert bench.worst_abs_db(errors) == pytest.approx(0.0, abs=1e-9)
    measured = list(model)
    measured[2] *= 2
    errors = bench.compare(parameters, blocks.OFFGRID, measured, "offgrid")
    assert bench.worst_abs_db(errors) == pytest.approx(20 * np.log10(2), rel=1e-9)
    with pytest.raises(ValueError):
        bench.compare(parameters, blocks.OFFGRID, model[:3], "offgrid")


def test_channel_gains_missing_or_garbled_fail():
    print("bench: the whole channel's printed gains")
    log = "channel_gain_1 = 9.13\nNote: noise\nchannel_gain_2 = 2.88e+00\nchannel_points = 2\n"
    assert list(bench.read_gains(log, 2)) == [9.13, 2.88]
    with pytest.raises(spice.SimulationError):
        bench.read_gains(log, 3)
    with pytest.raises(spice.SimulationError):
        bench.read_gains(log.replace("2.88e+00", "2.8.8"), 2)
    for bad in ("0", "-2.88", "nan", "inf"):
        with pytest.raises(spice.SimulationError):
            bench.read_gains(log.replace("2.88e+00", bad), 2)


# Ambient light servo: integrator constant, MA's transconductance, the corner and the noise

SERVO_BAND = np.logspace(2, 3, 11)
CORNER_SWEEP = np.logspace(1, 5, 81)


def _integrator(f, wi, dc_gain):
    return dc_gain / (1 + 1j * 2 * np.pi * f * dc_gain / wi)


def _high_pass(f, corner, low_pass=1e6):
    s = 1j * f
    return 8.5 * (s / (s + corner)) / (1 + s / low_pass)


def test_integrator_constant_of_known_integrators():
    print("servo: integrator constant, ideal and with a finite DC gain")
    for dc_gain in (1e3, 1e5, 1e9):
        h = _integrator(SERVO_BAND, 1600.0, dc_gain)
        assert servo.integrator_constant(SERVO_BAND, h) == pytest.approx(1600.0, rel=1e-9)
    h = _integrator(SERVO_BAND, 1600.0, 1e5)
    assert servo.integrator_constant(SERVO_BAND, 2 * h) == pytest.approx(3200.0, rel=1e-9)
    # VA falling as G rises is a loop of the wrong sign
    with pytest.raises(ValueError):
        servo.integrator_constant(SERVO_BAND, -h)
    # a flat amplifier and a response with a pole in the band are not integrators
    with pytest.raises(ValueError):
        servo.integrator_constant(SERVO_BAND, np.full(SERVO_BAND.shape, 100.0 + 0j))
    with pytest.raises(ValueError):
        servo.integrator_constant(SERVO_BAND, h / (1 + 1j * SERVO_BAND / 300.0))
    # a sweep beside the band, a short one and a garbled one
    with pytest.raises(ValueError):
        servo.integrator_constant(SERVO_BAND * 10, h)
    with pytest.raises(ValueError):
        servo.integrator_constant(SERVO_BAND, h[:5])
    garbled = h.copy()
    garbled[4] = np.nan
    with pytest.raises(ValueError):
        servo.integrator_constant(SERVO_BAND, garbled)


def test_transconductance_from_va_and_current():
    print("servo: MA's current per volt of VA")
    h = _integrator(SERVO_BAND, 1600.0, 1e5)
    assert servo.transconductance(h, 85e-6 * h) == pytest.approx(85e-6, rel=1e-12)
    assert servo.transconductance(h, 170e-6 * h) == pytest.approx(170e-6, rel=1e-12)
    with pytest.raises(ValueError):
        servo.transconductance(h, -85e-6 * h)
    with pytest.raises(ValueError):
        servo.transconductance(h, 85e-6 * h[:3])
    with pytest.raises(ValueError):
        servo.transconductance(np.array([]), np.array([]))


def test_loop_constant_and_corner_formulas():
    print("servo: loaded share, k and the corner in closed form")
    assert servo.loaded_share(48.0, 250e-6, 0.0) == pytest.approx(48.0 / 49.0, rel=1e-12)
    # MA's conductance equal to M1's halves the core loop's gain
    assert servo.loaded_share(48.0, 250e-6, 250e-6) == pytest.approx(24.0 / 25.0, rel=1e-12)
    assert servo.loaded_share(48.0, 250e-6, 750e-6) == pytest.approx(12.0 / 13.0, rel=1e-12)
    k = servo.loop_constant(85e-6, 11.5e-6, 0.9)
    assert k == pytest.approx(85 * 0.9 / 11.5, rel=1e-12)
    assert servo.corner_hz(k, 1600.0) == pytest.approx(k * 1600.0 / (2 * np.pi), rel=1e-12)
    assert servo.corner_hz(2 * k, 1600.0) == pytest.approx(2 * servo.corner_hz(k, 1600.0), rel=1e-12)
    with pytest.raises(ValueError):
        servo.loaded_share(-1.0, 250e-6, 0.0)
    with pytest.raises(ValueError):
        servo.loop_constant(85e-6, 0.0, 0.9)
    with pytest.raises(ValueError):
        servo.loop_constant(85e-6, 11.5e-6, 1.2)


def test_channel_noise_limits_and_servo_noise():
    print("servo: MA's channel noise at small VDS and in saturation, VA's noise through gm_A")
    kt = servo.BOLTZMANN * 300.15
    # at small VDS, 4 k T I / VDS, which is 4 k T gds
    assert servo.channel_density(10e-6, 1e-4, 27.0) == pytest.approx(np.sqrt(4 * kt * 10e-6 / 1e-4), rel=1e-5)
    # in saturation, the shot noise 2 q I
    assert servo.channel_density(10e-6, 0.5, 27.0) == pytest.approx(np.sqrt(2 * servo.ELEMENTARY_CHARGE * 10e-6), rel=1e-6)
    # at VC1 = 10 mV the noise is 2.4 % above 4 k T I / VDS in power
    assert servo.channel_density(10e-6, 0.01, 27.0) ** 2 / (4 * kt * 10e-6 / 0.01) == pytest.approx(1.0125, abs=5e-4)
    assert servo.channel_density(40e-6, 0.01, 27.0) == pytest.approx(2 * servo.channel_density(10e-6, 0.01, 27.0), rel=1e-12)
    assert servo.servo_density(3e-12, 100e-6, 40e-9) == pytest.approx(5e-12, rel=1e-12)
    assert servo.noise_gain_rise(250e-6, 1e-3) == pytest.approx(5.0, rel=1e-12)
    assert servo.noise_gain_rise(1e-3, 250e-6) == pytest.approx(1.25, rel=1e-12)
    assert servo.ambient_density(7e-12, 4e-12, 5.0, 12e-12) == pytest.approx(np.sqrt(16 + 35**2 + 144) * 1e-12, rel=1e-12)
    with pytest.raises(ValueError):
        servo.channel_density(10e-6, 0.0, 27.0)
    with pytest.raises(ValueError):
        servo.noise_gain_rise(0.0, 1e-3)


def test_high_pass_corner_of_known_responses():
    print("servo: -3 dB corner of sampled first-order high-passes")
    for corner in (300.0, 537.6, 1500.0, 1725.1, 2500.0):
        found = servo.high_pass_corner(CORNER_SWEEP, _high_pass(CORNER_SWEEP, corner))
        assert found == pytest.approx(corner, rel=0.01)
    assert servo.high_pass_corner(CORNER_SWEEP, 3 * _high_pass(CORNER_SWEEP, 1500.0)) == pytest.approx(1500.0, rel=0.01)
    # a corner below the sweep, a low-pass, a sweep that ends below the flat frequency, a garbled point
    with pytest.raises(ValueError):
        servo.high_pass_corner(CORNER_SWEEP, _high_pass(CORNER_SWEEP, 5.0))
    with pytest.raises(ValueError):
        servo.high_pass_corner(CORNER_SWEEP, 1 / (1 + 1j * CORNER_SWEEP / 1e3))
    with pytest.raises(ValueError):
        servo.high_pass_corner(CORNER_SWEEP[:60], _high_pass(CORNER_SWEEP[:60], 1500.0))
    garbled = _high_pass(CORNER_SWEEP, 1500.0)
    garbled[30] = np.nan
    with pytest.raises(ValueError):
        servo.high_pass_corner(CORNER_SWEEP, garbled)


def test_corner_error_and_worst_in_both_orders():
    print("servo: corner error and the worst of P1 and P6")
    assert servo.error_pct(110.0, 100.0) == pytest.approx(10.0, rel=1e-12)
    assert servo.error_pct(90.0, 100.0) == pytest.approx(10.0, rel=1e-12)
    assert servo.error_pct(100.0, 110.0) == pytest.approx(100 / 11, rel=1e-12)
    assert servo.error_pct(200.0, 100.0) == pytest.approx(100.0, rel=1e-12)
    assert servo.worst_pct([1.2, 3.4]) == 3.4
    assert servo.worst_pct([3.4, 1.2]) == 3.4
    for bad in ((0.0, 100.0), (100.0, -5.0), (np.nan, 100.0)):
        with pytest.raises(ValueError):
            servo.error_pct(*bad)
    with pytest.raises(ValueError):
        servo.worst_pct([])
    with pytest.raises(ValueError):
        servo.worst_pct([1.0, np.nan])


def _servo_parameters(gate_drop=0.0):
    """Synthetic block-run parameters with ambient runs whose terms are power laws of the current,
    and G gate_drop below its dark level with the servo on."""
    parameters = _synthetic_parameters()
    parameters["temp_c"] = 27.0
    dark_gate = {entry["vc1"]: entry["gate"] for entry in parameters["loop"]}
    parameters["servo"] = [{"vc1": vc1, "ambient": ambient, "gate": dark_gate[vc1] - gate_drop,
                            "wi": 1600.0 * (ambient / 1e-5) ** 0.01,
                            "gm_a": (85e-6 if vc1 == 0.01 else 220e-6) * (ambient / 1e-5) ** 0.5,
                            "gds_a": ambient / vc1 * (0.95 if vc1 == 0.01 else 0.02), "va_noise": 116e-9}
                           for vc1 in servo.SERVO_VC1 for ambient in servo.SERVO_AMBIENT]
    return parameters


def _known_corner(vc1, ambient):
    """The corner of _servo_parameters in closed form."""
    beta = 1e-3
    loop_entry = next(entry for entry in _synthetic_parameters()["loop"] if entry["vc1"] == vc1)
    vds1 = vc1 + loop_entry["s1_offset"]
    gm1 = beta * vds1
    gds1 = beta * (loop_entry["gate"] - 0.3 - vds1)
    t0 = vc1 / 2e-4 - 1.0
    gds_a = ambient / vc1 * (0.95 if vc1 == 0.01 else 0.02)
    loaded = t0 * gds1 / (gds1 + gds_a)
    gm_a = (85e-6 if vc1 == 0.01 else 220e-6) * (ambient / 1e-5) ** 0.5
    wi = 1600.0 * (ambient / 1e-5) ** 0.01
    return gm_a * loaded / (1 + loaded) / gm1 * wi / (2 * np.pi)


def test_servo_prediction_on_known_parameters():
    print("servo: predicted corner at P1 and P6, at and between the ambient runs")
    parameters = _servo_parameters()
    for vc1 in servo.SERVO_VC1:
        for ambient in (10e-6, 7e-6, 2e-6, 20e-6):
            predicted = servo.predict(parameters, vc1, ambient)
            assert predicted["corner_hz"] == pytest.approx(_known_corner(vc1, ambient), rel=1e-4)
    p1 = servo.predict(parameters, 0.01)
    assert p1["ma_current"] == pytest.approx(10e-6, rel=1e-12)
    # G 10 mV below its dark level: M1 gives up beta 10 mV VDS1, and MA sinks it too
    lowered = _servo_parameters(gate_drop=0.01)
    for vc1 in servo.SERVO_VC1:
        predicted = servo.predict(lowered, vc1)
        vds1 = vc1 + next(entry for entry in lowered["loop"] if entry["vc1"] == vc1)["s1_offset"]
        sunk = 10e-6 + 1e-3 * 0.01 * vds1
        assert predicted["ma_current"] == pytest.approx(sunk, rel=1e-9)
        assert predicted["corner_hz"] == pytest.approx(_known_corner(vc1, sunk), rel=1e-4)
        assert predicted["corner_hz"] > servo.predict(parameters, vc1)["corner_hz"]
    assert p1["noise_rise"] == pytest.approx(1 + p1["gds_a"] / p1["gds1"], rel=1e-12)
    assert p1["servo_density"] == pytest.approx(np.hypot(p1["ma_density"], p1["gm_a"] * 116e-9), rel=1e-12)
    # a doubled integrator doubles the corner
    doubled = _servo_parameters()
    for entry in doubled["servo"]:
        entry["wi"] *= 2
    assert servo.predict(doubled, 0.01)["corner_hz"] == pytest.approx(2 * p1["corner_hz"], rel=1e-12)
    # no ambient runs, a VC1 without runs, an ambient current outside the runs
    with pytest.raises(ValueError):
        servo.predict(_synthetic_parameters(), 0.01)
    with pytest.raises(KeyError):
        servo.predict(parameters, 0.05)
    with pytest.raises(KeyError):
        servo.predict(parameters, 0.01, 40e-6)


def _corner_files(tmp_path, corners, vc1s=(0.01, 0.1)):
    data = tmp_path / "servo_corner.dat"
    lines = []
    for corner in corners:
        h = _high_pass(CORNER_SWEEP, corner)
        lines.append(" frequency gain_re gain_im")
        lines += [f" {f:.10e} {value.real:.10e} {value.imag:.10e}" for f, value in zip(CORNER_SWEEP, h)]
    data.write_text("\n".join(lines) + "\n")
    log = "".join(f"corner_vc1_{index} = {vc1:g}\n" for index, vc1 in enumerate(vc1s, 1))
    return log, data


def test_channel_corners_read_and_fail(tmp_path):
    print("servo: the whole channel's corners from its log and response file")
    log, data = _corner_files(tmp_path, [1725.1, 537.6])
    assert servo.read_corners(log, data, [0.01, 0.1]) == pytest.approx([1725.1, 537.6], rel=0.01)
    with pytest.raises(spice.SimulationError):
        servo.read_corners(log, data, [0.01, 0.1, 0.05])
    with pytest.raises(spice.SimulationError):
        servo.read_corners(log, data, [0.1, 0.01])
    with pytest.raises(spice.SimulationError):
        servo.read_corners(log.replace("0.1\n", "0.1.0\n"), data, [0.01, 0.1])
    data.write_text(data.read_text().replace("e+01 ", "x+01 ", 1))
    with pytest.raises(spice.SimulationError):
        servo.read_corners(log, data, [0.01, 0.1])


def _ambient_run(folder, sunk_scale=1.0, drop=None):
    """A stand-in for the ambient deck's run: its log and response file, with known wi and gm_A."""
    pairs = [(vc1, ambient) for vc1 in servo.SERVO_VC1 for ambient in servo.SERVO_AMBIENT]
    log, lines = [], []
    for index, (vc1, ambient) in enumerate(pairs, 1):
        wi, gm = 1500.0 + index, 1e-6 * index
        figures = {"vc1": vc1, "ambient": ambient, "va": 0.3, "ima": ambient * sunk_scale,
                   "gate_offset": -0.007, "vg0": 0.5, "gds_a": ambient / vc1, "va_noise": 1.16e-7}
        log += [f"servo_{name}_{index} = {value:g}" for name, value in figures.items() if name != drop]
        h = _integrator(SERVO_BAND, wi, 1e5)
        lines.append(" frequency va_re va_im ia_re ia_im")
        lines += [f" {f:.10e} {v.real:.10e} {v.imag:.10e} {(gm * v).real:.10e} {(gm * v).imag:.10e}"
                  for f, v in zip(SERVO_BAND, h)]
    (folder / "ambient.dat").write_text("\n".join(lines) + "\n")
    return "\n".join(log) + "\n"


def test_ambient_run_read_and_fail(tmp_path, monkeypatch):
    print("servo: the ambient block run's entries, whole, wrong and short")
    runs = {}
    monkeypatch.setattr(servo.spice, "run", lambda deck: runs["log"](deck.parent))
    runs["log"] = lambda folder: _ambient_run(folder)
    entries = servo.measure(tmp_path, "h.spice", "c.spice")
    assert len(entries) == len(servo.SERVO_VC1) * len(servo.SERVO_AMBIENT)
    for index, entry in enumerate(entries, 1):
        assert entry["wi"] == pytest.approx(1500.0 + index, rel=1e-6)
        assert entry["gm_a"] == pytest.approx(1e-6 * index, rel=1e-6)
        assert entry["gate"] == pytest.approx(0.493, rel=1e-12)
    assert not re.search(r"@\w+@", (tmp_path / "ambient.sp").read_text())
    # MA short of the ambient current, a missing figure
    runs["log"] = lambda folder: _ambient_run(folder, sunk_scale=0.5)
    with pytest.raises(spice.SimulationError):
        servo.measure(tmp_path, "h.spice", "c.spice")
    runs["log"] = lambda folder: _ambient_run(folder, drop="va_noise")
    with pytest.raises(spice.SimulationError):
        servo.measure(tmp_path, "h.spice", "c.spice")


def test_servo_comparison_catches_a_factor_of_two():
    print("bench: a channel whose corner is half the model's at P6")
    parameters = _servo_parameters()
    model = [servo.predict(parameters, vc1)["corner_hz"] for vc1, _ in servo.POINTS.values()]
    assert servo.worst_pct(bench.compare_servo(parameters, model)) == pytest.approx(0.0, abs=1e-9)
    assert servo.worst_pct(bench.compare_servo(parameters, [model[0], model[1] / 2])) == pytest.approx(100.0, rel=1e-9)
    assert servo.worst_pct(bench.compare_servo(parameters, [model[0] / 2, model[1]])) == pytest.approx(100.0, rel=1e-9)
    with pytest.raises(ValueError):
        bench.compare_servo(parameters, model[:1])
