# Design notes

Each note is a failure met while bringing the channel up, with its cause and its fix. Figures are from the schematic, in ngspice runs of the benches named, at the corner named.

## Core and conveyor pair

**M3 in triode and a 5 mV S1 offset.** The first cut gave M3 and M4 the plan's W/L above 20 with self-biased cascodes. The sg13_lv NMOS threshold is low, so at 1.5 uA such a pair has a VGS near 0.09 V, and a cascode gate at VB1 left M3 with 50 mV of drain room (gain bench, tt). Fix: M3 and M4 at W/L near 0.5 for the first cut, later replaced by the stacked diodes below.

**Offsets of 0.5 mV at S1 and 2 mV at X from cascode DIBL.** The diode side of each pair had its cascode drain at VB1 while the other side's drain sat at G or DX, 0.3 V to 0.4 V higher, and the 1 um cascodes moved the main drains by drain-induced barrier lowering. X then read 12 mV at VC2 = 10 mV, a gain error of 22 % (gain bench, tt). Fix: first a source follower that lifted the diode side to the level of the other drain, then the stacked diodes below.

**Oscillation at 1.3 MHz from the follower loops.** The followers made the diode nodes of M4 and M28 high-impedance integrators driving a weak follower into a large gate capacitance, a two-pole loop with almost no margin. The channel oscillated from rail to rail with no input, and THD read 42 % (thd bench, tt). The stability bench does not see these loops. Fix: the followers are gone. The cascode gates now come from diodes stacked on the diode-connected device (M4k and M4kk on M4, M28k on M28), each identical to the cascode it drives, so M3's drain sits exactly at VB1 and M27's at VB2 with no integrating node.

**Loop error of 4 % from a low RG.** With one cascode the resistance at G was 15 MOhm, and S1 moved 125 V/A at 10 kHz (gain bench probe, tt). Fix: the second cascode M3cc, with its gate on the top diode of the M4 stack. The core loop's DC gain rose from 48 dB to 56 dB at VC1 = 10 mV.

**Core loop unstable at VC1 = 100 mV.** M3 in moderate inversion (12u/24u) put 2.6 pF of gate-source capacitance on S1, and the loop, whose crossover is 20 MHz to 30 MHz at VC1 = 100 mV, had a phase margin of -79 deg (stability bench, tt, P5). Fix: M3 and M4 in weak inversion (W/L 24), whose gate capacitance goes mostly to the substrate. Their area then trades phase margin against the S1 offset: 320 um2 gave 37 deg, 150 um2 gives 47.6 deg at ss_hot with a gain spread of 0.037. The margin is still the thinnest of the channel, and the crossing run at ff, 1.14 V and 85 C reads 41.9 deg.

## Replicas and cancellation

**Bias replica out of headroom at ss_cold.** At VC1 = 100 mV the replica carries 7.7 uA per branch, and the stack of its diode-connected gates reached 1.1 V at 1.14 V supply. The replica's drain fell to 63 mV, G came out 76 mV low, and the cancellation then exceeded M2's current and cut M27 off (gain bench, ss_cold, P6). Fix: replica cascodes four times wider, and replica pairs at W/L 2.5.

**Replica drain offset at ff and 85 C.** With W/L 20 the replica pair's VGS, which is also its drain room, fell near 50 mV, and the replica drain sat 3.7 mV above VC1. G was 75 mV high and M27 carried 11.5 uA (crossing run, ff_hot_low). Fix: replica pairs at 20u/8u, which brings the offset to 1.1 mV.

**Overdrive falling with temperature.** The VG0 generator's weak-inversion diode lost more VGS than M1's threshold lost as the temperature rose, so I1 at VC1 = 10 mV fell from 3.2 uA at tt to 1.5 uA at ff and 85 C, close to IG. Fix: the diode moved to 1u/4u, near its zero-temperature-coefficient current, with a shorter rppd.

**M27 starved in mismatch samples.** The cancellation is open loop, and an S1 offset of 0.3 mV sigma moves I2 by about 1 uA. With Imin = 4 uA the 30-sample run reached 1.3 uA in M27, below the 2 uA signal peak (gain10 bench, tt mismatch). Fix: IG and I4 sources at 192 um2, replica mirror and subtraction devices four times larger in area, M27 and M28 at 96 um2 and 48 um2, and Imin raised to 6 uA. The least M27 current over 30 samples is now 3.4 uA.

## Bias and start-up

**Start-up of 58 us at ss_cold.** The low-pass filter on the IG and I4 gates (2.2 MOhm of rhigh, 1.9 pF) slowed the first microseconds, and at res_wcs and -40 C its time constant grew to about 15 us (startup bench, ss_cold). Fix: the filter resistor halved to about 1.1 MOhm. The start-up now reads 46.9 us at ss_cold.

**False operating points at ss_cold.** The .op of the gain bench converged at some control points to a state with G near 0.95 V, or failed to converge and fell back on ngspice's transient solution. A supply-ramp transient never reaches that state. Fix: the benches give .nodeset on G and the configuration sets rshunt = 1e10 (100 pA per volt, below every bias current), after which every corner converges.

**Start-up liveness read from source-gate voltages.** The start-up bench first took a PMOS diode's VSG below 0.2 V as a dead conveyor, and at ff and 85 C a live bias replica read 0.1999 V. Fix: liveness is now read from what each conveyor holds, X within 3 mV of VC2, each replica drain within 3 mV of its pin, and Iz above 1 uA.

## Transimpedance stage

**DC gain of 52 dB to 58 dB.** NMOS in weak inversion at L of 1 um to 2 um lose output resistance to drain-induced barrier lowering. Fix: the input pair at L = 4 um and the NMOS mirrors at L = 8 um.

**Phase margin of 41 deg to 47 deg at Iz = 8 uA.** The fixed sink left the PMOS driver with 6 uA, which halved the output pole. Fix in the first OTA: a 20 uA sink and a nulling resistor. That OTA drew 23 uA and took the channel to 66.4 uA against 60 uA (supply bench, tt).

**Supply current.** Fix: the OTA was redesigned with a current-mirror first stage and an NMOS turn-round mirror, so that an NMOS common-source driver carries a fixed 4 uA plus Iz. Its own current is 8.2 uA, and the channel draws 49.4 uA at tt.

**Output-stage sign and bias.** The PMOS output source takes its gate from the INP-side diode, which drives OUT the same way as the driver. Taken from the INN side it fights the driver.

**Nulling resistor and margin at the cold corners.** Above about 110 kOhm the nulling resistor and the capacitance at the first-stage output formed a pole near crossover, and the margin fell to 33 deg to 56 deg. Fix: an 81 kOhm rppd and a 0.5 um driver for a small gate capacitance.

## Benches

**Two loops injected at once.** The first stability bench injected the core and TIA probes in the same AC run, and the Tian formula then read a flat 0 dB, -180 deg TIA loop. Fix: four AC runs, one for each injection.

**Measurements that passed a wrong circuit.** The tests on stand-in circuits showed that the stability bench gave a margin above 180 deg to a loop of the wrong sign, and that the function bench gave no recovery time to a channel that never left the 1 mV band. Fix: a loop whose DC phase is more than 45 deg from zero gets no margin, and a recovery inside the band reads 0 us. The supply and THD benches now also refuse a transient that stopped short. The gain bench counts a control point only where S1 and X are held within 5 mV of their pins, so a false operating point leaves the row without a figure.
