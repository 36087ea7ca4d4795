"""Ambient light servo: its high-pass corner and the noise that MA adds.

MA, in triode on S1 beside M1, sinks the DC photocurrent. Its gate VA comes
from a Miller integrator that compares G with VG0, so the servo closes a loop
around the core loop with the gain

    L(s) = k wi / s

wi is the integrator's constant, VA per volt of G per second. k is the gain
from VA back to G: MA turns VA into current with gm_A = dI_A/dVA, and the
core loop turns a current into S1 into G with S0'/gm1. S0' is the core loop's
share T0'/(1+T0'), where MA's drain conductance gds_A joins M1's gds1 at S1
and lowers the core loop's gain:

    T0' = T0 gds1 / (gds1 + gds_A)
    k = gm_A S0' / gm1

A signal current reaches G through 1/(1+L), a first-order high-pass with the corner

    fc = k wi / (2 pi)

The integrator holds G a few mV below VG0, which is not G's dark level: the
core loop's G moves with VC1 and the corner. So M1 gives up part of its dark
current, and MA sinks that as well as the ambient current:

    I_A = I_amb + I1(G dark) - I1(G servo)

and gm_A, gds_A and wi are taken at I_A.

The servo adds two noise currents at S1, which reach the input as a photocurrent
does above the corner. MA works near weak inversion, where its channel noise
is the shot noise of its forward and reverse currents,

    in_A^2 = 2 q I_A coth(VDS / 2 UT)

which is 4 k T I_A / VDS, 4 k T times its drain conductance, at small VDS and
2 q I_A in saturation. The noise of VA, vn_A, from the integrator's output
stage, passes through gm_A:

    in_V = gm_A vn_A

And the noise of IG, M3 and M4, which reaches the input through S1's
conductance, rises by (gds1 + gds_A) / gds1.

The block run (benches/model/ambient.sp) gives wi, gm_A, gds_A and vn_A at each VC1
and ambient current of the lists below; gm1, gds1 and T0 come from the triode
and core loop runs.
"""
from pathlib import Path

import numpy as np

from . import blocks, spice, triode

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
# the ambient block run's points: every VC1 with every ambient current
SERVO_VC1 = [0.01, 0.1]
SERVO_AMBIENT = [2e-6, 5e-6, 10e-6, 20e-6]
# the integrator's band, where VA per volt of G falls as 1/f
INTEGRATOR_BAND_HZ = (100.0, 1e3)
# the high-pass's flat gain is read here, far above the corner and far below the channel's bandwidth
FLAT_HZ = 30e3
# ambient current and control points of the comparison with the whole channel: P1 and P6
AMBIENT = 10e-6
POINTS = {"p1": (0.01, 0.1), "p6": (0.1, 0.1)}


def integrator_constant(f, h, band=INTEGRATOR_BAND_HZ, spread=0.05, phase_tolerance_deg=10.0):
    """wi from VA per volt of G: 2 pi f / Im(1/H), averaged over the band.

    For H = A0 / (1 + j f A0 / (wi / 2 pi)), an integrator with a finite DC gain,
    this is wi at every frequency. A phase more than phase_tolerance_deg from -90 deg,
    values that spread by more than the given part over the band, or a falling VA
    (a loop of the wrong sign) fail.
    """
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    if f.shape != h.shape or not np.all(np.isfinite(h)) or np.any(h == 0):
        raise ValueError("the integrator's response must be finite, non-zero and as long as its frequencies")
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"the integrator's response holds fewer than 3 points from {band[0]:g} Hz to {band[1]:g} Hz")
    slope = (1.0 / h[inside]).imag
    if np.all(slope < 0):
        raise ValueError("VA falls as G rises: the servo's loop would have the wrong sign")
    if not np.all(slope > 0):
        raise ValueError("VA per volt of G does not fall as an integrator's over its band")
    # a second pole or a low DC gain would turn the phase away from -90 deg
    if np.any(np.degrees(np.arctan2(np.abs((1.0 / h[inside]).real), slope)) > phase_tolerance_deg):
        raise ValueError(f"VA per volt of G lies more than {phase_tolerance_deg:g} deg from an integrator's phase")
    constant = 2.0 * np.pi * f[inside] / slope
    if constant.max() / constant.min() - 1.0 > spread:
        raise ValueError(f"the integrator's constant spreads from {constant.min():.4g} to {constant.max():.4g} /s over its band")
    return float(np.mean(constant))


def transconductance(h, current):
    """gm_A: MA's current per volt of VA at the lowest frequency of the same .ac."""
    h, current = np.asarray(h, dtype=complex), np.asarray(current, dtype=complex)
    if h.size == 0 or h.shape != current.shape or not (np.isfinite(h[0]) and np.isfinite(current[0])) or h[0] == 0:
        raise ValueError("MA's transconductance needs a finite VA and current")
    gm = float((current[0] / h[0]).real)
    if gm <= 0:
        raise ValueError(f"MA's transconductance {gm:.4g} S is not positive")
    return gm


def loaded_share(t0, gds1, gds_a):
    """The core loop's share S0' with MA's drain conductance beside M1's."""
    if t0 <= 0 or gds1 <= 0 or gds_a < 0:
        raise ValueError("the core loop gain and gds1 must be positive, and gds_A not negative")
    loaded = t0 * gds1 / (gds1 + gds_a)
    return loaded / (1.0 + loaded)


def loop_constant(gm_a, gm1, share):
    """k = gm_A S0' / gm1, the gain from VA back to G."""
    if gm_a <= 0 or gm1 <= 0 or not 0 < share <= 1:
        raise ValueError("gm_A and gm1 must be positive and the share between 0 and 1")
    return gm_a * share / gm1


def corner_hz(k, wi):
    """fc = k wi / (2 pi)."""
    return k * wi / (2.0 * np.pi)


def channel_density(current, vds, temp_c):
    """MA's channel noise near weak inversion, sqrt(2 q I coth(VDS / 2 UT)), in A/sqrt(Hz)."""
    if current < 0 or vds <= 0:
        raise ValueError("MA's current must not be negative and its VDS must be positive")
    thermal_voltage = BOLTZMANN * (temp_c + 273.15) / ELEMENTARY_CHARGE
    return float(np.sqrt(2.0 * ELEMENTARY_CHARGE * current / np.tanh(vds / (2.0 * thermal_voltage))))


def servo_density(ma_density, gm_a, va_noise):
    """The servo's noise current at S1: MA's own and VA's through gm_A."""
    if ma_density < 0 or gm_a < 0 or va_noise < 0:
        raise ValueError("noise densities and gm_A must not be negative")
    return float(np.hypot(ma_density, gm_a * va_noise))


def noise_gain_rise(gds1, gds_a):
    """The rise of the noise gain of IG, M3 and M4, (gds1 + gds_A) / gds1."""
    if gds1 <= 0 or gds_a < 0:
        raise ValueError("gds1 must be positive and gds_A not negative")
    return (gds1 + gds_a) / gds1


def ambient_density(through_s1, rest, rise, servo_noise):
    """The input noise density with the servo on, from the dark parts that reach the input
    through S1's conductance and the rest, and the servo's own noise current."""
    return float(np.sqrt(np.square(rest) + np.square(rise * through_s1) + np.square(servo_noise)))


def high_pass_corner(f, h, flat_hz=FLAT_HZ):
    """The -3 dB frequency of a high-pass: the highest frequency below flat_hz at which
    |H| lies 3 dB below its value at flat_hz, in log f and log |H| between samples.

    The high-pass still takes a little off the gain at flat_hz, so a first-order
    corner at 1.7 kHz reads 0.3 % low against 30 kHz, and one at 2.5 kHz 0.7 % low.
    """
    f, magnitude = np.asarray(f, dtype=float), np.abs(np.asarray(h, dtype=complex))
    if f.shape != magnitude.shape or f.size < 5 or np.any(np.diff(f) <= 0):
        raise ValueError("the response needs at least 5 points at rising frequencies")
    if not (np.all(np.isfinite(magnitude)) and np.all(magnitude > 0)):
        raise ValueError("the response must be finite and non-zero")
    if not f[0] < flat_hz <= f[-1]:
        raise ValueError(f"the sweep from {f[0]:.3g} Hz to {f[-1]:.3g} Hz does not hold {flat_hz:.3g} Hz")
    flat = np.exp(np.interp(np.log(flat_hz), np.log(f), np.log(magnitude)))
    level = flat / np.sqrt(2.0)
    below = np.nonzero((magnitude < level) & (f < flat_hz))[0]
    if below.size == 0:
        raise ValueError("the response never falls 3 dB below its flat gain within the sweep")
    k = below[-1]
    x0, x1 = np.log(f[k]), np.log(f[k + 1])
    y0, y1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
    return float(np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)))


def error_pct(predicted, measured):
    """100 |predicted / measured - 1|."""
    if not (np.isfinite(predicted) and np.isfinite(measured)) or predicted <= 0 or measured <= 0:
        raise ValueError("corners must be positive numbers")
    return float(100.0 * abs(predicted / measured - 1.0))


def worst_pct(errors):
    """The largest error."""
    errors = list(errors)
    if not errors or not all(np.isfinite(errors)):
        raise ValueError("no errors to compare")
    return max(errors)


def measure(folder, header, netlist):
    """Runs the ambient block deck and returns its entries: VC1, ambient current, VA, wi, gm_A and gds_A."""
    pairs = [(vc1, ambient) for vc1 in SERVO_VC1 for ambient in SERVO_AMBIENT]
    vc1s, ambients = zip(*pairs)
    print("model: ambient light servo", flush=True)
    deck = spice.fill("ambient.sp", folder, header=header, cells=netlist,
                      vc1_list=spice.listed(vc1s), ambient_list=spice.listed(ambients))
    # the deck appends its sweeps
    (Path(folder) / "ambient.dat").unlink(missing_ok=True)
    found = spice.values(spice.run(deck))
    count = len(pairs)
    if not (np.allclose(spice.series(found, "servo_vc1", count), vc1s)
            and np.allclose(spice.series(found, "servo_ambient", count), ambients)):
        raise spice.SimulationError("the ambient run swept other points than asked")
    sunk = spice.series(found, "servo_ima", count)
    if not np.allclose(sunk, ambients, rtol=0.01):
        raise spice.SimulationError("MA does not sink the ambient current in the ambient run's operating point")
    va = spice.series(found, "servo_va", count)
    gate_offset = spice.series(found, "servo_gate_offset", count)
    gds = spice.series(found, "servo_gds_a", count)
    va_noise = spice.series(found, "servo_va_noise", count)
    vg0 = spice.series(found, "servo_vg0", count)
    entries = []
    for index, block in enumerate(spice.sweeps(Path(folder) / "ambient.dat", 5, count)):
        f, h, current = block[:, 0], block[:, 1] + 1j * block[:, 2], block[:, 3] + 1j * block[:, 4]
        if gds[index] <= 0 or va_noise[index] <= 0:
            raise spice.SimulationError(f"MA's drain conductance {gds[index]:.4g} S or VA's noise {va_noise[index]:.4g} V/rtHz is not positive")
        entries.append({"vc1": vc1s[index], "ambient": ambients[index], "va": float(va[index]),
                        "gate": float(vg0[index] + gate_offset[index]), "wi": integrator_constant(f, h),
                        "gm_a": transconductance(h, current), "gds_a": float(gds[index]),
                        "va_noise": float(va_noise[index])})
    return entries


def _across_ambient(entries, key, ambient):
    """An entry's term at the ambient current: monotone cubic in log current between the runs."""
    currents = [entry["ambient"] for entry in entries]
    lowest, highest = currents[0], currents[-1]
    if not lowest * (1 - 1e-6) <= ambient <= highest * (1 + 1e-6):
        raise KeyError(f"ambient current {ambient * 1e6:g} uA is outside the runs' {lowest * 1e6:g} uA to {highest * 1e6:g} uA")
    values = np.log([entry[key] for entry in entries])
    at = np.log(min(max(ambient, lowest), highest))
    return float(np.exp(blocks._monotone(np.log(currents), values, at)))


def m1_current(parameters, gate, vds):
    """M1's current at a gate and drain voltage, from the triode run."""
    gates, drains, m1_currents, _ = blocks._triode_table(parameters)
    _, current = triode.at_gate(gates, drains, m1_currents, gate)
    return float(np.interp(vds, drains, current))


def sunk_current(entries, ambient, m1, dark_gate):
    """I_A = I_amb + I1(G dark) - I1(G servo), with G servo from the ambient runs at I_A.

    m1 gives M1's current at a gate voltage. Two steps settle it, since G moves by
    well under a mV per uA of MA's current.
    """
    currents = np.log([entry["ambient"] for entry in entries])
    gates = [entry["gate"] for entry in entries]
    sunk = ambient
    for _ in range(2):
        servo_gate = float(np.interp(np.log(sunk), currents, gates))
        sunk = ambient + m1(dark_gate) - m1(servo_gate)
    if sunk <= 0:
        raise ValueError("M1 gives up more than the ambient current, so MA would sink none")
    return sunk


def predict(parameters, vc1, ambient=AMBIENT):
    """The servo's corner and noise terms at a VC1 of the core loop and ambient runs."""
    runs = parameters.get("servo")
    if not runs:
        raise ValueError("the parameters hold no ambient runs")
    entries = sorted((entry for entry in runs if np.isclose(entry["vc1"], vc1, rtol=1e-6, atol=0)),
                     key=lambda entry: entry["ambient"])
    if len(entries) < 2:
        raise KeyError(f"the ambient runs hold fewer than two currents at VC1 = {vc1 * 1e3:g} mV")
    cores = [entry for entry in parameters["loop"] if np.isclose(entry["vc1"], vc1, rtol=1e-6, atol=0)]
    if not cores:
        raise KeyError(f"no core loop run at VC1 = {vc1 * 1e3:g} mV")
    core = cores[0]
    vds1 = vc1 + core["s1_offset"]
    gm1 = float(triode.transconductance(core["m1"], vds1))
    gates, drains, m1_currents, _ = blocks._triode_table(parameters)
    gds1 = triode.drain_conductance(gates, drains, m1_currents, core["gate"], vds1)
    s0 = core["loop"]["s0"]
    t0 = s0 / (1.0 - s0)
    sunk = sunk_current(entries, ambient, lambda gate: m1_current(parameters, gate, vds1), core["gate"])
    wi, gm_a, gds_a, va_noise = (_across_ambient(entries, key, sunk) for key in ("wi", "gm_a", "gds_a", "va_noise"))
    share = loaded_share(t0, gds1, gds_a)
    k = loop_constant(gm_a, gm1, share)
    ma_density = channel_density(sunk, vds1, parameters["temp_c"])
    return {"ma_current": sunk, "wi": wi, "gm_a": gm_a, "gds_a": gds_a, "gm1": gm1, "gds1": gds1, "share": share, "k": k,
            "corner_hz": corner_hz(k, wi), "ma_density": ma_density, "va_noise": va_noise,
            "servo_density": servo_density(ma_density, gm_a, va_noise), "noise_rise": noise_gain_rise(gds1, gds_a)}


def read_corners(log, path, vc1s, flat_hz=FLAT_HZ):
    """The whole channel's high-pass corners from its run's printed points and response file."""
    count = len(vc1s)
    if not np.allclose(spice.series(spice.values(log), "corner_vc1", count), vc1s):
        raise spice.SimulationError("the channel run with the servo on swept other VC1 values than asked")
    return [high_pass_corner(block[:, 0], block[:, 1] + 1j * block[:, 2], flat_hz)
            for block in spice.sweeps(path, 3, count)]


def transistor_corners(folder, header, netlist, points, ambient=AMBIENT):
    """The whole channel's high-pass corner at the points, AMB at VDD and the ambient current into IN."""
    vc1s, vc2s = zip(*points)
    print("model: whole channel with the servo on", flush=True)
    deck = spice.fill("servo_corner.sp", folder, header=header, cells=netlist, vc1_list=spice.listed(vc1s),
                      vc2_list=spice.listed(vc2s), ambient_list=spice.listed([ambient] * len(points)))
    data = Path(folder) / "servo_corner.dat"
    data.unlink(missing_ok=True)
    return read_corners(spice.run(deck), data, vc1s)
