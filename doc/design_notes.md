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

**Start-up of 58 us at ss_cold.** The low-pass filter on the IG and I4 gates (2.2 MOhm of rhigh) slowed the first microseconds, and at res_wcs and -40 C its time constant grew to about 15 us (startup bench, ss_cold). Fix: the filter resistor halved. The start-up then read 46.9 us at ss_cold. An earlier version of this note counted only the filter's 1.9 pF MIM capacitor. The node VBPF also carries the gates of MG1 and M41, about 2.7 pF, so the filter is about 1.8 MOhm with 5.0 pF in the kit's models, and the IG copies and level shift sources added later bring it to about 5.9 pF (gate areas, not a simulation).

**False operating points at ss_cold.** The .op of the gain bench converged at some control points to a state with G near 0.95 V, or failed to converge and fell back on ngspice's transient solution. A supply-ramp transient never reaches that state. Fix: the benches give .nodeset on G and the configuration sets rshunt = 1e10 (100 pA per volt, below every bias current), after which every corner converges.

**Start-up liveness read from source-gate voltages.** The start-up bench first took a PMOS diode's VSG below 0.2 V as a dead conveyor, and at ff and 85 C a live bias replica read 0.1999 V. Fix: liveness is now read from what each conveyor holds, X within 3 mV of VC2, each replica drain within 3 mV of its pin, and Iz above 1 uA.

**Start-up of 63 us at ss_cold with a bias reference that cannot pull IBIAS below VSS.** The fixture drew IBIAS with an ideal 2 uA source, which pulled the unpowered pin to -1.2 V during the supply ramp at ss_cold and so charged the IG and I4 gate filter at once. With a sink of 2 uA (1 - exp(-V/30 mV)) above 0 V, which takes exactly 2 uA at the operating point, the start-up read 62.9 us at ss_cold (startup bench, extracted core). Cause: CF and the gates of MG1, M41, MI1 and MI2 tie VBPF to VDD, so VBPF rode up with the supply and was still 178 mV above IBIAS at the end of the ramp. The sources stayed off until RF had discharged it, the conveyors came up about 30 us after the ramp, and OUT followed the filter's tail, whose corner was 9.7 kHz (16 us) at ss_cold (ac run of VBPF against a current into IBIAS). Fix: RF from about 1.1 MOhm to about 150 kOhm (0.5 um by 50 um, no bends), a corner of 114 kHz at tt and 75 kHz at ss_cold. The input noise at tt moved from 9.181 nA to 9.187 nA, and read 9.193 nA with RF shorted, so the long filter had bought almost no noise (noise bench). The start-up reads 28.3 us at tt, 26.6 us at ss_cold (25.7 us at 1.32 V), 41.7 us at ss_hot, 17.1 us at ff_cold and 26.3 us at ff_hot_low (startup bench, extracted core, one corner at a time), 25.7 us to 31.2 us at the crossings and 26.6 us with gmin at 1e-15, every conveyor live. RF at about 580 kOhm read 32.9 us at ss_cold and 46.2 us at ss_hot, and at about 300 kOhm 29.7 us and 44.3 us, because at ss_hot the bias replica's diode node, with about 0.12 uA at VC1 = 10 mV, sets a 7 us tail of its own, and RF shorted read 40.1 us there (scratch copies of the startup deck). A 1 us ramp reads 33.8 us at ss_cold and 49.2 us at ss_hot after the ramp's end (scratch copies), and no row holds it. Every bench now draws IBIAS from that sink, and the no_bias bench turns it off through its parameter ibias_ua.

**Operating points and time steps lost to the bias sink.** With the sink written as 2 uA (1 - exp(-V/30 mV)) for every voltage, the sign-off run lost two figures. At ss_cold the ambient_response bench's operating point at P6 failed source stepping and fell back on ngspice's transient, which left the servo unsettled and read -3.0 dB of flicker against -10.7 dB. The likely cause, not seen in a run, is Newton's trial steps to negative IBIAS voltages, where the exponential grows without bound. Fix: below 0 V the sink goes on linearly with the same slope, after which P6 converges and reads -10.7 dB again (start-up unchanged at 62.9 us with the old filter). The ambient_switch bench's time step also collapsed to 2.5e-18 s when AMB fell, at ss_cold, ss_hot and ff_cold, where the servo's inverter switches. The same collapse followed from the ideal source with CBIAS at 1.1 pF or RBIAS at 90 MOhm, so the bench had passed by chance. Fix: that deck sets a charge tolerance of 0.1 fC in place of ngspice's 10 fC, after which all five corners run and read the same held offsets as before (0.02 mV to 0.36 mV, scratch copies of the deck).

With the shorter filter and the sink together, the sign-off run's DC figures moved a little: the gain law at ff_hot_low from 9.87 % to 9.81 %, S1's offset there from 0.412 mV to 0.405 mV, the current out of the VC1 pin from 1.47 uA to 1.48 uA and the control step from 1.37 % to 1.39 %. No run separated the two changes' shares.

## Transimpedance stage

**DC gain of 52 dB to 58 dB.** NMOS in weak inversion at L of 1 um to 2 um lose output resistance to drain-induced barrier lowering. Fix: the input pair at L = 4 um and the NMOS mirrors at L = 8 um.

**Phase margin of 41 deg to 47 deg at Iz = 8 uA.** The fixed sink left the PMOS driver with 6 uA, which halved the output pole. Fix in the first OTA: a 20 uA sink and a nulling resistor. That OTA drew 23 uA and took the channel to 66.4 uA against 60 uA (supply bench, tt).

**Supply current.** Fix: the OTA was redesigned with a current-mirror first stage and an NMOS turn-round mirror, so that an NMOS common-source driver carries a fixed 4 uA plus Iz. Its own current is 8.2 uA, and the channel draws 49.4 uA at tt.

**Output-stage sign and bias.** The PMOS output source takes its gate from the INP-side diode, which drives OUT the same way as the driver. Taken from the INN side it fights the driver.

**Nulling resistor and margin at the cold corners.** Above about 110 kOhm the nulling resistor and the capacitance at the first-stage output formed a pole near crossover, and the margin fell to 33 deg to 56 deg. Fix: an 81 kOhm rppd and a 0.5 um driver for a small gate capacitance.

## Benches

**Two loops injected at once.** The first stability bench injected the core and TIA probes in the same AC run, and the Tian formula then read a flat 0 dB, -180 deg TIA loop. Fix: four AC runs, one for each injection.

**Measurements that passed a wrong circuit.** The tests on stand-in circuits showed that the stability bench gave a margin above 180 deg to a loop of the wrong sign, and that the function bench gave no recovery time to a channel that never left the 1 mV band. Fix: a loop whose DC phase is more than 45 deg from zero gets no margin, and a recovery inside the band reads 0 us. The supply and THD benches now also refuse a transient that stopped short. The gain bench counts a control point only where S1 and X are held within 5 mV of their pins, so a false operating point leaves the row without a figure.

**False operating points in the characterisation decks.** At ss_cold, Newton's method with gmin stepping landed now and then on the false state with S1 10.6 mV and X 39.7 mV off their pins as the DC photocurrent was stepped, and one AC point then read 0.0004 Ohm (dc_tolerance and response decks of runs/datasheet.toml). Fix: the datasheet decks take every operating point from a 100 us transient (optran), set again after each reset, which drops it. Where both methods converged they agree within 4 ppm.

## Core bias after the review of the first channel

These notes come from the review of the first transistor-level channel (cases R1 to R4 of the design review). Figures are from the schematic with estimated wire loads, from the headroom run (`make headroom`, least over P1 to P7) and the benches named, unless a note says extracted.

**Second cascode M3cc in triode.** M3cc's gate sat three VGS above VC1 while its drain is G, which M1's overdrive fixes near 0.51 V at tt. At VC1 = 100 mV three devices with 50 mV of margin each need about 0.48 V between S1 and G, and there are 0.41 V at tt and 0.34 V at ff, 1.14 V, 85 C. Fix: the stack is M3 and one cascode M3c, and the replicas lost their second cascode level too. M3c and M4k are two 4 um fingers, narrow enough to keep G and d3i small.

**M3 out of saturation at hot corners with a plain diode M4.** With M4 diode-connected, M3's VDS equals VGS4, which in weak inversion falls to 65 mV at ff, 1.14 V, 85 C and 134 mV at ss_hot, against a VDSAT of about 4 UT (0.13 V). M3 then had 1 mV of margin at ss_hot, and the core loop's DC gain at P1 at ff, 1.14 V, 85 C was 19 dB, which took the gain error there to 28.7 % (gain bench, crossing run). Moving M3 and M4 towards moderate inversion (30u/5u, 18u/8u, 12u/12u) bought 45 mV to 110 mV of margin but put their gate capacitance on S1, and the core loop's margin at VC1 = 100 mV fell to 32, 14 and -4 deg. Fix: M3 and M4 stay at 60u/2.5u, and M4's drain D4 is lifted above its gate VB1 by a level shift. About 40 nA from MX1 is added to I4 and taken out of VB1 by the sink MNX2, and it flows through RS (rhigh, about 1.1 MOhm) from D4 to VB1, so M3 and M4 both run about 55 mV deeper into saturation with their drains still level. CS (0.5 pF) across RS keeps the local loop of M4, RS and VB1's decoupling a single pole. Every saturated device of the core now keeps at least 50 mV at the four locked corners.

**Level shift sink at low VB1.** VB1 sits one VGS4 above VC1, only 0.14 V at ss_hot with VC1 = 10 mV, so the sink MNX2 has no 50 mV of margin there (0.4 mV at ss_hot, -70 mV at ff, 1.14 V, 85 C). Its current is then 1 % to 9 % below MX2's, an error of 4 nA at most in M4's 1.5 uA, or 0.1 mV at S1. It stays as it is and is listed with its figure.

**Core loop DC gain after the second cascode went.** The resistance at G is now set by M3 and M3c, whose intrinsic gain in the kit's models is only about 25 each at these currents, so the core loop's least DC gain fell from 49.7 dB to 30.3 dB (ss_hot, stability bench). A 2 um long M3c gained 1.6 dB and cost 10 deg of the core loop's margin at ff_cold, so it was not kept. The gain law still holds with 9.7 % at worst.

**Replica's cascoded PMOS diode.** The bias replica's diode MP1 had its gate on its cascode's drain, which leaves the cascode VSG(MP1) minus VSD(MP1) of room, and at VC1 = 10 mV the diode carries only (I1 - IG)/4, about 0.3 uA, so its VSG is small and the cascode sat at -80 mV of margin (tt). Fix: MP1 is a plain diode and the IG/4 subtraction MI1 has no cascode. The replica pair went to 14u/11u and its cascodes to 80u/1u so that the stack fits under the diode at 1.14 V and -40 C, and the output cascodes MQ1c and MO1c were widened so that MQ1 and MO1 keep their room there. The replica drain stays within 2.3 mV of VC1 at every locked corner and point (gain bench).

**Start-up at ss_hot after the IG copies were filtered.** The replica's IG/4 copies MI1 and MI2 now take the filtered gate VBPF, like IG and I4, so that their settling errors cancel in S1. That took ss_cold from 46.9 us to 43.9 us but ss_hot to 45.9 us, because the replica diode's node, with MO1's 3.6 pF of gate and a fraction of a microampere at VC1 = 10 mV, follows VBPF slowly. With unfiltered copies ss_hot read 29.3 us and ss_cold 48.0 us, and with one copy filtered and one not, 53 us to 69 us. Fix: the filtered copies stay, the replica's output filter resistor RF1 was halved to about 240 kOhm and its capacitor CF1 cut from 0.6 pF to 0.15 pF, since MO1's own gate sets that filter's corner. In the sign-off run with the extracted core the start-up reads 42.0 us at ss_cold, its worst corner, and the input noise at tt is 9.1 nA, against 8.68 nA before this review (startup and noise benches).

**Core loop margin with the drawn core.** The first extraction took the core loop's margin at ff_cold to 44.5 deg (P5, VC1 = 100 mV). The margin is set at S1 by M3's gate capacitance and at d3i by M3's drain, and M3 cannot shrink without a larger S1 offset. Larger M3 and M4 (84u/2.5u, 60u/5u, 84u/3.5u) gave 44.7, 25 and 36 deg. Fix: CC, a 5u by 5u cap_cmim (about 40 fF) on G in rhimir_bias, which lowers the crossover at VC1 = 100 mV. The margin was then 48.3 deg at worst (ff, 1.14 V, 85 C) and the bandwidth at ss_hot fell from 1.33 MHz to 1.15 MHz (stability and bandwidth benches, extracted core).

**Mismatch on the extracted core.** The extracted core draws its mismatch finger by finger, so its 30 samples differ from the schematic's. The S1 offset sigma read 0.30 mV on the schematic and reads 0.45 mV on the extracted core, which is what M3 and M4 at 150 um2 give (3.9 mV um over the square root of 150, times the square root of 2). The gain spread at ratio 10 is then 0.0498 against 0.05, M27's least current 2.01 uA against 2.5 uA, and the worst THD 3.67 % where a sample leaves M27 at 10.5 uA and OUT near ground (gain10 and thd benches, 30 samples at tt). A replica pair four times larger (28u/22u) halved the replica's part of the spread, read 2.63 uA and 0.61 %, but its new draws read a gain spread of 0.0501, so it was not kept. The three attempts below followed.

**Mismatch attempt with M4 twice M3.** Cause: at ratio 10 the gain moves 0.80 per mV of S1 offset, and the difference between the S1 offset and the bias replica's drain offset moves M27 by 2.36 uA per mV (fits over the 30 samples of the gain10 bench at tt, extracted core), so the S1 offset sets both the gain spread and most of M27's spread. M3 sits in the core loop and cannot grow, while M4 sits outside it. Change: M4 and M4k twice M3 and M3c (12 and 4 fingers), the I4 source twice the IG source (3 uA), CF cut to about 0.55 pF for the added gate, and the replica pair at 28u/22u. The S1 offset sigma fell to 0.32 mV, and both rows were met: gain spread 0.0364, M27 at least 3.12 uA, THD at most 0.38 % (gain10 and thd benches, 30 samples at tt, extracted core). Two binding rows then gave no figure. At ff, 1.14 V, 85 C the bias replica's drain sat 3.61 mV above VC1 and the start-up bench read its conveyor as dead. At ss_cold the gain bench's .op at P1 failed gmin and source stepping, and ngspice's transient fallback left G at 1.14 V. The other rows held at the corners that were run: gain law 18.9 % (ff_hot_low), core loop margin 47.5 deg, bandwidth 1.17 MHz (ss_hot), supply 51.1 uA, function 18.5 %, start-up 46.6 us at ss_cold. THD and the model were not run at the corners. The P1 failure at ss_cold stays with the replica back at 14u/11u and with CF back at 1.9 pF, and the schematic core converges there (10.4 %), so the extracted 12-finger M4 appears to tip ngspice's homotopy. A .nodeset on the replica's diode node found an operating point there whose gain was zero, and was not kept. The attempt was not kept.

**Mismatch attempt with M3 and M4 at 84u/2.5u.** Change: both devices at 210 um2 for a 0.38 mV S1 offset sigma, with the currents unchanged. The core loop margin held (48.3 deg at ff_hot_low) and ss_cold converged (gain law 9.3 %), but the wider pair's VGS is about 13 mV lower, M3 loses that much drain room at ff, 1.14 V, 85 C, and the gain law there read 27.1 %. M4k at one 4 um finger, to lift M3's drain, took it to 39.3 %, because M3c then runs out of room below G (gain and stability benches, extracted core). The mismatch run was not made. Not kept.

**Bias replica drain and pair size.** The replica drain offset at ff, 1.14 V, 85 C follows the pair's drain room (start-up bench, VC1 = 10 mV, with the M4 change of the attempt above): 2.25 mV at 14u/11u, 2.89 mV at 20u/15.5u, 3.61 mV at 28u/22u, 2.42 mV at 20u/22u, 2.00 mV at 20u/31u, 1.58 mV at 14u/22u and 1.17 mV at 14u/44u. A lower W/L raises VGS and with it M3r's drain room. The 14u/44u pair took the start-up at ss_cold to 48.1 us and was not kept. With the committed core, a 14u/22u pair alone read a gain spread of 0.04999 and M27 at least 1.96 uA (gain10 bench, 30 samples at tt), so the replica alone cannot carry both rows. Hand runs of those 30 sample decks, with the mismatch of chosen devices switched off, put the replica drain's offset sigma of 0.45 mV about equally on the pair and on its PMOS copies (MP1, MQ1, MI1, MI2).

**M4 three times M3.** Change: M4 and M4k three times M3 and M3c (18 and 6 fingers, M3's fingers together at the row's centre), the I4 source M41 and its cascode M42 three times the IG source, so that M4 carries 4.5 uA at M3's current density, and the bias replica pair at 14u/22u. CF stays at 1.9 pF. The drawn core is now 88.9 um by 41.1 um, with zero DRC errors and an LVS match. On the extracted core at tt over 30 samples the S1 offset sigma reads 0.25 mV, the gain spread 0.0298, M27's current 3.94 uA to 8.36 uA, and the worst THD 0.37 % (gain10 and thd benches). The .op at ss_cold converges at every control point. The binding rows at the five corners, from the gain, bandwidth, thd, stability, function, startup and model benches at each corner and the supply bench at tt, one bench and corner at a time, extracted core:

| row | limit | figure | corner |
|---|---|---|---|
| gain law | at most 20 % | 19.9 % (11.8 % at the four locked corners) | ff_hot_low |
| bandwidth | at least 1 MHz | 1.18 MHz | ss_hot |
| THD | at most 1 % | 0.28 % | ff_cold |
| TIA phase margin | at least 55 deg | 69.0 deg | ff_hot_low |
| core loop phase margin | at least 45 deg | 47.4 deg | ff_cold |
| supply current | at most 60 uA | 52.4 uA | tt |
| function | at most 20 % | 19.0 % | ff_hot_low |
| start-up | at most 50 us | 44.2 us | ss_hot |
| model against transistors | at most 0.5 dB | 0.012 dB | ff_cold |

The gain law at ff, 1.14 V, 85 C moved from 18.7 % to 19.9 % at P1, so that row now has the least margin of the channel. M27's rest current there is 6.2 uA, against 7.1 uA with the 14u/11u pair (start-up bench), which raises the conveyor's loss at P1. No run isolated that cause. The core loop margin fell by 0.9 deg. With M3's fingers together S1 now carries 8.9 fF against 17.4 fF, while d3i carries 10.5 fF against 9.1 fF and D4 24.9 fF against 11.8 fF (Drawn core below). The supply current grows by the added 3 uA of I4. Both mismatch rows of the project, follower_current_mismatch and thd_mismatch, are met with this change.

**Replica cascodes at ss_cold after the replica pair grew.** The headroom run after M4 went to three times M3 (schematic, `make headroom`) finds the bias replica's cascodes short at ss_cold, where the 14u/22u pair's larger VGS takes their room under the 1.14 V supply: MI2c 3.9 mV, MQ1c 7.2 mV and M3rc 17.1 mV of saturation margin. M3r at ss_hot rose from 39 mV to above 50 mV, and at ff, 1.14 V, 85 C from 8 mV to 25 mV. The gain bench still holds every replica drain within 5 mV at ss_cold and the gain law there reads within the limit (sign-off run), so the change was kept and the new misses are listed with the headroom item.

**Rows left out of reach after three attempts.** Two of the project's rows stay unmet, each after the attempts recorded above with their figures. The core loop's DC gain (at least 40 dB) had a second cascode M3cc (49.7 dB, but M3cc in triode at VC1 = 100 mV, -63 mV of margin at tt), a 2 um M3c (1.6 dB more, 10 deg less margin at ff_cold), and M3 and M4 in moderate inversion or longer (margins of 32, 14 and -4 deg at VC1 = 100 mV, and 25 deg at 60u/5u). Its figure is 30.5 dB at ss_hot, the worst of the locked corners, and 23.4 dB at ff_hot_low (stability bench, extracted core, sign-off run with M4 three times M3). The saturation margin of 50 mV (headroom run) had M3 and M4 in moderate inversion (margin bought, core loop margin lost), a higher G (12 % of bandwidth for 15 mV), the level shift, which fixed the core at the four locked corners, and a doubled RS, which fixed ff, 1.14 V, 85 C but left M42, MX1c and M3c 120 mV to 177 mV short at ss_cold. Its best figures are M3r 39 mV and MNX2 0.4 mV at ss_hot, and M3 -36 mV at ff, 1.14 V, 85 C (`make headroom`, schematic). With one cascode and 1.14 V, the stack between VC1 = 100 mV and G does not hold both margins, and the gain law, which these rows protect, holds with 19.9 % at worst.

## Drawn core

The core is drawn by layout/rhimir_core.tcl (`make layout`) and measured by `signoff run signoff/rhimir_core.toml`: zero DRC errors, an LVS match of 12 devices and 14 ports, 90.80 um by 53.85 um with 10 um fingers on M3 and M4 (90.80 um by 55.85 um since they went to 12 um, below), 265.7 fF of extracted wiring in all (the sum of every capacitor in the extraction, coupling included), and the gain law within 8.8 % at the four locked corners (6.5 % tt, 7.2 % ss_cold, 5.8 % ss_hot, 8.8 % ff_cold, extracted core with the other cells as schematics). Rows, bottom to top, with A and B the first and second device of each row:

| row | devices | order |
|---|---|---|
| common-gate | M3 (A), M4 (B), six 12 um fingers each | D B A A B B A A B B A A B D, every finger an island |
| middle band, left | M27c (A), M28k (B), four 10 um fingers each | D AA BB BB AA D |
| middle band, centre | M1 (A), M2 (B), two 1.4 um fingers each | D A B B A D, every finger an island |
| middle band, right | M3c (C), M4k (K), two 7 um fingers each | D K C C K D, every finger an island |
| top | M27 (A), M28 (B), four 16 um fingers each | D AA BB BB AA D |

M3 and M4 share no net, so no finger of one can share diffusion with the other, and three two-finger islands of each cannot be set about one centre; so each finger stands alone, in the pattern BAAB BAAB BAAB, which puts both centroids at the row's centre and alternates the devices in twos. M3 takes the inner places rather than the ends (ABBA ABBA ABBA), so that the buses on the core loop are the shorter ones: S1 is 30.3 um of Metal3 and d3i 39.6 um, against 37.5 um and 44.6 um with M3 at the ends (a build of the other order), and M4's D4 and VC1 take the longer span. M3c and M4k likewise stand one finger an island, M3c inside so that D3 runs the short way to its port beside G. In the pairs of the conveyor rows each device has the same islands: M27 and M28 have their sources X and VC2 inside each pair, M27c and M28k their drains DX and DY. M28's drains and M28k's sources meet on the d28 bus in the channel between the middle band and the top row. VB2 is a port: the Metal1 strap over the gate pads of M27 and M28 leaves its left end through one Via1 and drops in Metal2 over the left dummy, where no column of the row has a stripe, to a Metal3 stub level with the VC2 bus, where VB2 is labelled. M3c and M4k do not share diffusion with M3 and M4, because their 7 um fingers against M3's 10 um would put gate poly too close to the wider active (Gat.d asks 0.07 um). Dummies at the row ends stand on their own active with every terminal on VSS, and a substrate tie ring runs around the cell. `make rules` reads LU.b at 17.4 um at worst against 20 um, and no wide-metal space violation.

| net | schematic estimate (fF) | extracted, total (fF) | extracted, to VSS (fF) |
|---|---|---|---|
| G | 10 | 2.8 | 2.2 |
| S1 | 10 | 15.5 | 4.1 |
| D3 | none | 3.2 | 0.8 |
| d3i | none | 18.7 | 2.2 |
| D4 | 5 | 19.6 | 4.1 |
| K | none | 6.3 | 3.8 |
| X | 10 | 13.1 | 4.6 |
| VB1 | 5 | 45.0 | 33.3 |
| d27i | none | 25.7 | 8.6 |
| d28 | none | 17.8 | 3.2 |
| VB2 | none | 117.7 | 104.4 |

The extracted figures come from `signoff extract signoff/rhimir_core.toml` (run after M4 went to M3's size and d28 and VB2 came into the cell) and count the coupling to other nets in the total. VB2 and VB1 carry most of the wiring to VSS because the kit's Magic extraction rules give area capacitance to every poly type, transistor gates included (allpoly, 87 aF/um2): M27's and M28's 1024 um2 of gate make about 90 fF of VB2's 104 fF, and M3's and M4's 300 um2 about 26 fF of VB1's 33 fF. The device models hold their own gate capacitance, so for these gate nets the table overstates the wiring. S1 carries 15.5 fF against 9.1 fF when M3's fingers sat together at the row's centre, and D4 19.6 fF against 27.0 fF with M4 a third of its former size. d27i carries more than d28 because M27's pairs sit at the ends of the top row and its bus spans the row, while d28's spans only the middle pairs. The wiring from the core to the blocks that are still schematics stays as an estimate in rhimir_amp (10 fF on G, S1 and X, 5 fF on VB1, D4, DX and DY).

**Core loop margin with the redrawn core.** The stability bench with this extracted core reads a core loop margin of 49.6 deg at tt, 49.5 deg at ss_cold, 51.7 deg at ss_hot, 45.8 deg at ff_cold and 47.3 deg at ff_hot_low (`signoff sim signoff/rhimir.toml stability`, one corner each, the other cells as their schematics at this commit). On the schematic ff_cold reads 49.0 deg, so the drawn core costs 3.2 deg there, against 2.1 deg before the redraw. A build with M3's six fingers together at the row's centre (D B B B A A A A A A B B B D, not kept) read 46.2 deg, so the interleaving costs 0.5 deg, and a narrow S1 bus beyond the M1 straps took S1 from 15.5 fF to 14.8 fF and left the margin at 45.8 deg (not kept). The row holds with 0.8 deg to spare at ff_cold.

**M3 and M4 at 12 um fingers.** For the gain spread M3 and M4 went from 60u/2.5u to 72u/2.5u (Margins and control steps, below), which the script draws by its finger width alone: the common-gate row grows by 2 um and the cell to 90.80 um by 55.85 um, with zero DRC errors and an LVS match (`signoff run signoff/rhimir_core.toml --only drc,lvs`). The wiring table and the margin figures above were measured with the 10 um fingers and were not extracted again.

**Strap resistance of M1 and M2.** The sign-off extracts capacitance only, so the straps were summed by hand from the drawn geometry and the kit's typical sheet and via resistances (Metal1 0.110 Ohm/sq, Metal2 and Metal3 0.088 Ohm/sq, 9 Ohm a Via1 or Via2 cut, 17 Ohm a contact). Each finger's drain path, with its contacts and vias, is 10.3 Ohm for M1 and 11.1 Ohm for M2, and its source path 4.9 Ohm and 4.7 Ohm. With two fingers in parallel M1 sees 7.6 Ohm and M2 7.9 Ohm, about 0.22 % of 1/gds1 (3.5 kOhm at VC1 = 10 mV), and 12.2 Ohm and 12.6 Ohm at the kit's high-resistance corner. The difference between M1 and M2 moves the current ratio by about 0.01 %. Each finger of M1 and M2 is an island of its own, so no source contact carries current of both devices, and the only shared path is 0.35 um of the substrate strip, about 0.03 Ohm.

**Operating point at ss_cold.** With an earlier version of the layout the gain bench's operating point at ss_cold failed and ngspice's transient fallback settled with S1 10.7 mV and X 39.7 mV off their pins, so the bench gave no figure. The final layout converges, but the bandwidth and noise benches at ss_cold still reach their operating point only through the transient fallback, which signoff notes. Their figures (1.68 MHz, 9.3 nA) are those of a live channel. Extra nodesets on VB1 and D4 made it worse and were not kept.

**Fault patch after the redraw for d28 and VB2.** The planted fault vb2_strap_via left out the Via1 that joined each M28 drain column to the gate strap. With M28's drains on d28 that line is gone, the patch did not apply (1 out of 1 hunk failed), and signoff reported the fault as an error rather than as caught. Fix: the patch now leaves out the one Via1 that joins the VB2 gate strap to its Metal2 drop, and LVS reports that port VB2 lacks the gates of M27 and M28. DRC, LVS and the kit rules passed on the first build of the redrawn rows.

## Model

The Python model (model/) takes its parameters from three block runs under benches/model and is compared with the whole channel's gain at five ratios by the model bench. Figures in these notes are from the model bench at tt with the extracted core unless a note names another corner.

**Compact triode law that missed the compression.** The first triode law was a charge-based long-channel fit (beta, VT0, n and a mobility term) over the whole gate sweep. It matched the currents within 2 % but put gm(100 mV)/gm(10 mV) 3 % to 4 % above the kit's model near G's operating point (0.45 V to 0.55 V), about 0.3 dB. Fix: gm is read off the triode run at the operating gate voltage and fitted as beta VDS (1 - (VDS/VK)^m), which holds the kit's gm within 0.15 % from 5 mV to 120 mV.

**Loop gain that did not give the loop's share.** The core loop's gain from a Tian probe between D3 and G read 47.9 at VC1 = 10 mV, so T/(1+T) promised 98.0 % of the input current to M1's gate drive. The channel gave the model 1.6 % less gain at VC2 = 10 mV and 1.6 % more at (10, 100) mV. Fix: the core loop run drives a test current into S1 with the loop closed, and the share is gm1 times the gate's response, with S0, f0 and Q fitted to it.

**Offsets taken from the pins.** The share and the gm fit were then right, and the model still read 0.14 dB low wherever VC2 = 10 mV. The offsets were taken from the pins behind the control sources' 100 Ohm, which carry M4's and M28's currents, so each drain sat 0.15 mV higher than the model held, 1.5 % at 10 mV. Fix: the block runs take each offset from its source's voltage. The model then agrees within 0.004 dB at tt and 0.003 dB at ff, 1.14 V, 85 C (model bench).

**Model records outside signoff without the device models.** The first `make model-snr` ran its .noise deck outside signoff, where no start-up file loads the kit's compiled PSP models, and ngspice stopped on an unknown model; a relative run folder also broke the deck's includes. Fix: the model's runner writes a .spiceinit with the kit's OSDI models into the run folder when signoff has not set one, and resolves the folder first.

**Bandwidth from the core loop and TIA alone.** The model's first bandwidth at (10, 100) mV, from the core loop's share and the TIA's transimpedance, read 2.6 MHz against 1.52 MHz from the bandwidth bench (tt). The conveyor's PMOS mirror has its own pole near 2.5 MHz at M27's 6 uA. Fix: the conveyor's transfer from X to the TIA is a third two-pole section, and each section is fitted only over the band where it stays above a quarter of its low-frequency value. The model then reads 1.59 MHz (model bench, tt). Its bandwidth is an estimate and is not compared in a row.

## Input noise (R5)

The stretch row for input noise asks for at most 3 nA from 1 kHz to 1 MHz at (10, 100) mV. The committed channel reads 8.59 nA to 9.50 nA (noise bench, extracted core, 9.13 nA at tt, worst at ff_cold). A copy of the noise deck that integrates each device's own part, input-referred, gives the split below at tt with the extracted core. Its own integral reads 9.09 nA against the bench's 9.13 nA, because it sums the 61 points of the sweep by the trapezoid rule. The core's fingers are summed by device.

| device | cell | committed (nA) | share | with IG at 1.75 uA (nA) | share |
|---|---|---|---|---|---|
| MG1, IG source | rhimir_bias | 4.24 | 21.8 % | 4.09 | 22.3 % |
| M41, I4 source | rhimir_bias | 3.49 | 14.7 % | 3.32 | 14.6 % |
| M3 | rhimir_core | 3.31 | 13.2 % | 3.12 | 12.9 % |
| M4 | rhimir_core | 3.21 | 12.4 % | 3.04 | 12.3 % |
| MP1, replica diode | rhimir_replica | 2.26 | 6.2 % | 1.96 | 5.1 % |
| M1 | rhimir_core | 2.10 | 5.3 % | 2.11 | 5.9 % |
| MI1, IG/4 copy | rhimir_replica | 2.02 | 4.9 % | 2.09 | 5.8 % |
| MQ1, replica unit copy | rhimir_replica | 1.78 | 3.8 % | 1.54 | 3.2 % |
| M3r | rhimir_replica | 1.75 | 3.7 % | 1.69 | 3.8 % |
| M4r | rhimir_replica | 1.75 | 3.7 % | 1.68 | 3.8 % |
| total | | 9.09 | | 8.67 | |

The input density falls from 33 pA/rtHz at 1 kHz to a floor of 7.5 pA/rtHz, and the band above 100 kHz holds 69 % of the power. That floor is the channel noise of MG1, M41, M3 and M4, which moves S1 and reaches the input multiplied by about gds1/gm3. The replica's part passes RF1 below about 50 kHz and is small at 1 MHz.

Each attempt below was run with `signoff sim` on the noise bench at the five corners and on every binding row's bench, with the extracted core and the other cells as schematics. THD ran without mismatch samples at each corner. The committed figures are those of the sign-off run, and the channel keeps the committed design.

| row (limit) | committed | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| input noise at tt (stretch, 3 nA) | 9.13 nA | 8.70 nA | 7.71 nA | 7.65 nA |
| input noise, worst corner | 9.50 nA (ff_cold) | 9.15 nA (ff_cold) | 8.43 nA (ss_cold) | no figure at ss_cold, else 8.02 nA (ff_cold) |
| gain law (20 %) | 18.7 % (ff_hot_low) | 16.7 % (ff_hot_low) | no figure at ss_cold, else 15.3 % | no figure at ss_cold, else 15.9 % |
| bandwidth (1 MHz) | 1.15 MHz (ss_hot) | 1.21 MHz (ss_hot) | 1.22 MHz (ss_hot) | no figure at ss_cold, else 1.20 MHz |
| THD (1 %) | 0.28 % (ff_cold) | 0.27 % (ff_cold) | 0.28 % (ff_cold) | 0.28 % (ff_cold) |
| TIA phase margin (55 deg) | 69.1 deg | 69.1 deg | 69.1 deg | 69.1 deg |
| core loop phase margin (45 deg) | 48.3 deg (ff_hot_low) | 48.4 deg (ff_cold) | 48.4 deg (ff_cold) | 48.4 deg (ff_cold) |
| supply at tt (60 uA) | 49.7 uA | 50.4 uA | 50.1 uA | 50.1 uA |
| gain spread, 30 samples at tt (0.05) | 0.0498 | 0.0465 | 0.0498 | 0.0496 |
| function (20 %) | 18.0 % (ff_hot_low) | 16.1 % (ff_hot_low) | 14.7 % (ff_hot_low) | 15.2 % (ff_hot_low) |
| start-up (50 us) | 42.0 us (ss_cold) | 48.6 us (ss_hot) | 40.5 us (ss_hot) | 40.9 us (ss_hot) |
| least M27 current, 30 samples at tt (2.5 uA) | 2.01 uA | 2.51 uA | 2.74 uA | 2.58 uA |
| worst THD, 30 samples at tt (1 %) | 3.67 % | 11.8 % | not run | not run |

**Attempt 1, IG and I4 raised to 1.75 uA (not kept).** The parts of M3, M4 and the two sources fall as 1/IG in power, because gm3 grows with IG while their noise current grows as its square root. IG must stay below the smallest I1 at VC1 = 10 mV, about 2.2 uA at ss_hot, or the replica's return is cut off. Fix: MG1 and M41 are seven 0.25 uA units (28u/8u) instead of six, and MI1 and MI2 are 7u/8u, so that they stay a quarter of IG. The noise reads 8.70 nA at tt and 8.11 nA to 9.15 nA over the corners, and every binding row holds. Of the channel's own mismatch rows, M27's least current now meets 2.5 uA by 7 nA, while the worst THD sample (sample 5 in both runs) rose from 3.67 % to 11.8 %, a listed miss that grows. The start-up at ss_hot rose to 48.6 us from at most 42.0 us, at the corner where the replica diode carries only (I1 - IG)/4, 0.12 uA. A 2.0 uA IG left the replica's return at 0.27 uA at ss_hot (scratch .op of the noise deck) and was not run further. In the headroom run (schematic), M3c falls to 48.3 mV at ff_cold, below the project's 50 mV, where it had more than 50 mV before, and MI1 falls from 45.9 mV to 37.0 mV at ff, 1.14 V, 85 C. M3 and M4 there gain 6 mV, and the sink MNX2 gains 5 mV to 6 mV at tt, ss_hot and ff, 1.14 V, 85 C. The crossing run with the extracted core holds, with gain errors of 7.6 % to 16.7 %, core loop margins of at least 48.4 deg, TIA margins of at least 69.1 deg and start-up in 18.2 us to 40.0 us, and the low-gmin start-up at ss_cold reads 43.9 us with every conveyor live. The change was not kept: for 4 % less noise on a row that stays three times over its limit, it brought the start-up at ss_hot to within 1.4 us of 50 us, took the worst THD sample from 3.67 % to 11.8 %, and left M3c below 50 mV at ff_cold, a locked corner.

**Attempt 2, degenerated IG and I4 sources.** A source degenerated by a drop V is quieter than a weak-inversion one by about V/(2 UT), and MG1 had about 70 mV of saturation margin at tt. Change: MG1 and M41 at 40u/4u with 1u by 110u of rppd (about 29 kOhm, 50 mV) in their sources, MI1 and MI2 at 10u/4u with four times that resistance, and the cascodes MG2 and M42 1 um long, so that MG1 keeps about 60 mV of saturation margin at tt, ss_cold, ss_hot and ff_hot_low. IG reads 1.50 uA to 1.86 uA at tt, ss_cold, ss_hot and ff_hot_low (scratch .op of the noise deck). The noise fell to 7.71 nA at tt and 7.02 nA to 8.43 nA over the corners, and the start-up to 40.5 us at ss_hot. The gate area on VBPF fell from 560 um2 to 400 um2, which is the likely cause but was not measured. The resistor is now as loud as the transistor (2.18 nA each at tt). The gain bench at ss_cold gave no figure: at P1 its operating point settled with S1 10.1 mV and X 40.0 mV below their pins. A row without a figure fails, so the change was not kept. The new resistors also shift every mismatch draw after rhimir_bias (one added resistor moved a sample's S1 offset from 0.95 mV to 0.82 mV in a scratch run), so the gain spreads of attempts 2 and 3 come from other draws.

**Attempt 3, attempt 2 with IG near 1.6 uA and a slower replica filter.** A scratch gain run at ss_cold with 36 um sources (ten fingers) converged at P1, and RF1 three times longer (about 720 kOhm) cuts the replica's part below 100 kHz (7.69 nA to 7.39 nA at tt in a scratch run with a four times longer RF1). The noise reads 7.65 nA at tt and 7.14 nA to 8.02 nA at four corners. With nine fingers, as built for the attempt, the gain bench at ss_cold again settled at the same false point, and the noise and bandwidth benches fell back on ngspice's transient operating point with the IG source at 67 nA (scratch .op) and no gain (474042 nA, no bandwidth figure). The start-up bench at ss_cold finds the channel live at 39.7 us, so this is a DC solution that the supply ramp does not reach, as in the note on false operating points above, but the gain and bandwidth rows give no figure there. The change was not kept.

**The row is out of reach in this channel.** After M4 went to three times M3 (notes on mismatch above), the sign-off run reads 7.61 nA to 8.58 nA (8.14 nA at tt). No run split that change by device. With IG at 1.75 uA, M1, M3 and M4 alone give 4.8 nA at tt. The parts of M3 and M4 fall only as 1/IG, and IG cannot pass the smallest I1, so with IG at 2.2 uA and silent sources and replica, these three devices still give about 4.4 nA. The bound is gds1/gm3, which cannot fall below about n UT/VC1, 3.4 at VC1 = 10 mV, even with IG equal to I1. The channel as built reads 9.50 nA at the worst corner. The best attempt with every binding row met read 9.15 nA there (attempt 1, not kept), and 7.65 nA at tt from attempt 3, which leaves the gain and bandwidth rows without a figure at ss_cold.

## Gain budget at VC1 = 10 mV

These notes come from the review of the drawn channel (cases D1 to D5 of the design review). Figures are from `signoff sim` of the bench named, one corner at a time, with the extracted core unless a note says schematic. The operating-point figures (saturation margins, d3i against D4) come from a scratch deck that prints them at P1 to P7 on the schematic, which is not committed; the headroom run (`make headroom`) gives the same margins for the committed circuit.

**Level shift that followed the resistor corner.** RS carried a copy of the IG filter's current, so the shift between D4 and VB1 read 34 mV at ff_hot_low and 89 mV at ss_cold, and M3 and M4 left saturation at ff_hot_low (-37 mV and -46 mV of margin at P1). A shift that grows with temperature alone did not fit the old stack: with M4k a diode, M3's drain room is VGS4 plus the shift, and VGS4 moves from 50 mV at ff_hot_low to 232 mV at ss_cold, so a shift large enough for ff_hot_low (121 mV) left M3c 8 mV short of saturation at tt, P5. Fix: M3c and M4k take their gates from VG0, which sits at G's rest level, so d3i and D4 both sit one cascode VGS below it whatever the process, and M4k's drain N4 takes I4 and sets VB1 through RS. RS is now about 8.7 MOhm and carries 40 nA to 100 nA from MB, a 10u/4u NMOS at the NMOS unit's gate voltage with RP (rhigh, about 2.6 MOhm) in its source, so the shift, the current times RS, does not follow the resistor corner and rises with temperature. M3 keeps at least 53 mV and M4 61 mV of saturation margin over P1 to P7 at the five corners and the four crossings (schematic). M3c at 14u/1u splits the room under G, the least being 4 mV at ff_hot_low, P5. M3c at 16u/1u read -3 mV there, and 12u/1u, run together with a longer sink, took M3 to 47 mV at ff_cold, P5.

**S1 offset at VC1 = 100 mV.** With the cascode gates on VG0, N4 sits about a shift above VB1 and rises with VC1, while G stays near VG0. At P5 and P6 M4k's drain sits up to 0.15 V above M3c's, and the 1 um cascodes' drain-induced barrier lowering puts d3i 9 mV to 13 mV below D4. S1 then reads 0.32 mV (tt), 0.38 mV (ff_hot_low) and 0.54 mV (ss_hot) below the VC1 pin at VC1 = 100 mV, 0.3 % to 0.5 % of gain there, while at VC1 = 10 mV it stays within 0.20 mV at every corner (gain bench). 2 um cascodes halved d3i against D4 and cost 8 deg of core loop margin (record of attempt 2 on the core loop's DC gain). The miss stays listed.

**Level shift sink at VB1.** The sink MNX2 works at VDS = VB1, 60 mV at ff_hot_low, P1, about 2 UT, and there carries 16 % to 22 % less than MX1 adds at N4. M4 then carries about 20 nA less than 3 IG, which is the +0.20 mV S1 offset at ff_hot_low, P1 to P3. A longer sink (6u/12u) moved the shift with VC1 no less and was not kept. No NMOS sink saturates at 2 UT, so the shift current was kept small instead, which is why RS is large.

**VB1 loop after N4 became a high-impedance node.** M4's loop now integrates at N4, the drain of the cascoded I4 source and of M4k, and closes through RS and CS onto VB1. A Tian probe between N4 and RS (scratch deck, schematic) reads 86 deg to 88 deg of margin with a crossover of 3.3 MHz to 5.3 MHz at P1 and P5, tt, ss_cold, ff_cold and ff_hot_low, and 37 dB to 59 dB of DC loop gain.

**Series-composite M4.** To bring the VC1 pin current from 4.5 uA towards 2 uA without giving back M4's area, M4 was two series devices of twelve 10u/2.5u fingers each, at M3's W/L, carrying IG. S1 then sat 1.88 mV above the pin at tt (schematic), because the lower device of the stack runs in triode and its halo and short-channel terms do not add up to one 5 um device. Widening the composite by 5.5 % centred tt but left S1 between -0.78 mV and +0.56 mV over the corners. Not kept: M4 stays three times M3 at three times IG, and the VC1 pin carries 5.0 uA at VC1 = 10 mV and up to 10.3 uA at VC1 = 100 mV, where the bias replica's M4r adds a quarter of I1 (gain bench). The vc1_pin_current row lists the miss.

**Core loop DC gain.** Three attempts on this core are recorded in doc/records (core_loop_dc_gain_1.md to _3.md): the core as committed (30.3 dB at ff_hot_low, 38.6 dB at ff_cold), 2 um cascodes (40.2 dB at ff_cold but 41.0 deg of core loop margin), and regulated cascodes with a local amplifier on each cascode gate (52 dB to 63 dB, but 45.1 deg at ff_cold on the schematic, or M3 at 3 mV of margin with a shorter sense device). The row stays out of reach.

**THD bench's operating point.** At ss_cold and ff_cold Newton's method with the nodeset on G failed both gmin methods and reached the operating point by source stepping, which the other corners did not need. More nodesets (S1, X) did not help. The bench then took its operating point from a 100 us transient (optran), as the datasheet decks do, with the same THD to the third digit (0.2688 % at ss_cold, 0.3112 % at ff_cold, extracted core). That did not answer the note: signoff reads any transient operating point as ngspice's fallback, and the CI run after M27 and M28 grew still printed it for every corner and sample of the thd bench. Fix: with the circuit as it now stands, copies of the 35 thd decks of that run (five corners and 30 samples at tt, extracted core) without optran all reach the operating point by dynamic gmin stepping from the nodeset on G, with the same THD within 0.0001 % (0.2504 % at ss_cold, 0.2919 % at ff_cold, 0.3169 % in the worst sample), so the bench is back to a plain operating point. A false state would leave OUT without signal, and the bench then gives no figure.

**X offset spread from the conveyor pair and its mirror.** At P3 (10, 10) mV, 1 mV at X is 10 % of gain, and X's offset sigma read 0.518 mV at tt and 0.501 mV at ff_hot_low (gain bench, 30 samples, extracted core). M27 and M28 at 256 um2 each give 0.34 mV of it (3.9 mV um over the square root of 256, times the square root of 2). The PMOS mirror MPX and MPY at 20 um2 gives about as much again: its current error of about 0.64 % reaches X divided by M27's gm/I of about 18. At ff_hot_low one sample of 30 read 20.63 % (P3, X -0.92 mV and S1 +0.29 mV off their pins). Fix: M27 and M28 at 64u/8u, four 16 um fingers and 512 um2 each, and MPX, MPY and MPZ at 12.8u/3.2u, 41 um2 at the same W/L of 4. The larger mirror loads DX and took the bandwidth at ss_hot to 1.019 MHz on the schematic. A 95 fF load added to one node at a time in a copy of the bandwidth deck (ss_hot, schematic) showed where the bandwidth is set: on G it took 1.054 MHz to 0.790 MHz, on DX and DY to 1.039 MHz and 1.041 MHz, and on S1, X, VB1 and D4 it moved the figure by less than 0.3 %. So CC, the core loop capacitor on G, went from 5u by 5u to 4u by 4u of cap_cmim (about 25 fF), which gives the bandwidth back for 0.9 deg of core loop margin at ff_cold. Steps, on the schematic with 30 samples at each corner (gain, bandwidth and stability benches):

| change | X sigma, tt | X sigma, ff_hot_low | worst sample, tt | worst sample, ff_hot_low | bandwidth, ss_hot | core loop margin, ff_cold |
|---|---|---|---|---|---|---|
| before | 0.527 mV | 0.507 mV | 19.92 % | 17.87 % | 1.106 MHz | 49.4 deg |
| M27 and M28 at 512 um2 | 0.418 mV | 0.376 mV | 18.46 % | 15.84 % | 1.086 MHz | 49.4 deg |
| and the mirror at 41 um2 | 0.343 mV | 0.302 mV | 16.75 % | 15.71 % | 1.019 MHz | not run |
| the mirror at 30 um2 instead | 0.370 mV | 0.329 mV | 17.42 % | 15.74 % | 1.054 MHz | not run |
| mirror at 41 um2, CC at 25 fF (kept) | not run | not run | not run | not run | 1.068 MHz | 48.5 deg |
| mirror at 41 um2, CC at 18 fF | not run | not run | not run | not run | 1.089 MHz | 48.0 deg |

With the extracted core the kept change reads an X offset sigma of 0.336 mV at tt and 0.289 mV at ff_hot_low, the gain law within 13.9 % at tt and 15.5 % at ff_hot_low in every one of 30 samples (gain bench), a bandwidth of 1.042 MHz at ss_hot, a core loop margin of 46.4 deg at ff_cold and 57.5 uA of supply at tt (bandwidth, stability and supply benches, one corner each). On the schematic at tt, before CC changed, the gain spread at ratio 10 read 0.0477, M27's least current 4.69 uA and the worst THD 0.308 % over 30 samples (gain10 and thd benches, M27 and M28 change only).

**Wide Metal1 on the conveyor dummies.** With M27 and M28 in 16 um fingers the dummy at each end of their row, whose terminals were tied by a Metal1 plate over the whole finger, became wide Metal1 with more than 10 um of parallel run beside the next finger's contact column, 0.4 um away where M1.f asks 0.6 um (drc of `signoff run signoff/rhimir_core.toml`, two errors). Fix: a dummy tied sideways to the ring gets only a 0.9 um bar across its pad end, which joins its gate contact and the ends of its source and drain columns.

**Longer cascodes against the S1 offset (not kept).** In a copy of the gain deck at ff_hot_low (schematic), N4 rises from 0.464 V at P1 to 0.720 V at P5 while G falls from 0.473 V to 0.437 V, D4 goes from 0.6 mV below d3i to 11.8 mV above it, and M4's current falls by 0.64 % (4.286 uA to 4.259 uA) while M3's stays at 1.421 uA: at P1 the sink MNX2 takes less than MX1 adds. In weak inversion 0.64 % of current is about 0.25 mV of VGS, and M4's drain-induced barrier lowering from D4's 12 mV gives the rest of the 0.58 mV that S1 moves between P1 and P5. M3c and M4k at 2 um (28u/2u and 84u/2u) took the worst S1 offset from 0.309 mV to 0.259 mV at tt and from 0.374 mV to 0.316 mV at ff_hot_low, and the core loop's DC gain to 40.3 dB at ff_cold, but the core loop margin there to 39.5 deg (gain and stability benches, schematic, with CC at 25 fF). Not kept. The s1_offset row stays listed with its figure.

**Conveyor cascodes and the cancellation replica's diode in triode.** The headroom run first left out the conveyor, the cancellation replica and the OTA. With them in, at ff, 1.14 V, 85 C the cancellation replica's diode cascode MJ1c read -154 mV, the conveyor cascode MPXC -99 mV, the DX start-up cascode MIXc -85 mV and the replica pair M3s -21.5 mV, and at ss_cold MQ2 44.6 mV and MO2 47.0 mV (headroom run, schematic). Cause: MPXC's gate VBPC is set for the IBIAS unit's current density, so at M27's least current, about 2.6 uA at VC2 = 10 mV, MPX's small VSG left its cascode no room, and the cancellation replica kept the cascoded PMOS diode that the bias replica had dropped. Fix: the conveyor cascodes take their gate from vbx, set below DX by a follower MNA in strong inversion and a diode MNB in weak inversion on one source, both at 0.25 uA, so that the shift (0.11 V at ss, -40 C to 0.21 V at ff, 85 C) rises with the current and the thresholds cancel. The start-up injectors into DX and DY have no cascode. MP2 is a plain diode of 16.5 units' worth of copies, and M3s and M4s went to 8u/20u. MPXC then read -53.8 mV at ff, 1.14 V, 85 C, and -48.9 mV after the mirror grew to 41 um2, the rest of the conveyor and the cancellation replica at least 46 mV at every corner and crossing (`make headroom`, schematic). MPXC stays listed.

**M27's drain room after M27 and M28 grew.** M27's drain sits at VB2, one VGS of the diode M28 above X, so M27's VDS is M28's VGS, and at W/L 8 that VGS is lower. M27's saturation margin fell from 58.4 mV to 14.9 mV at ss_hot and from 5.4 mV to -32.4 mV at ff, 1.14 V, 85 C (headroom run, schematic), and near 2 UT of VDS M27's current follows its drain, so X's systematic offset at P3 at ff_hot_low rose from 0.36 mV to 1.35 mV (gain bench, schematic). Two ways out failed. M27 and M28 at W/L 4 with the same 512 um2 (44.8u/11.2u) kept M27 at 42.3 mV and -5.4 mV but took the bandwidth at ss_hot to 0.83 MHz. A narrower M28k, which lifts M27c's gate and so M27's drain above VB2, gave M27 its room (60.4 mV at ss_hot with 15u/2u) but took X's offset at P3 at ff_hot_low to 1.9 mV to 2.5 mV and the gain law at tt to 14.3 % with 15u/2u (gain bench, schematic). M27 stays listed with the headroom item, and the gain law in every mismatch sample holds at ff_hot_low.

## Control step bench

benches/control_step.sp steps each control pin with a 1 us linear edge in one transient from the operating point, OUT on 2 pF and no photocurrent: VC1 from 10 mV to 100 mV at 20 us and back at 220 us with VC2 at 100 mV, then VC2 from 100 mV to 10 mV at 420 us and back at 620 us with VC1 at 10 mV, and the run stops at 820 us. Each phase is 200 us, more than six times the 30 us tails seen before. For each edge it prints the distance of S1 (VC1 edges) or X (VC2 edges) from its settled value, its value at the end of the phase, 5 us after the edge ends, as a percentage of the pin's new value read after the 100 Ohm source (positive when the node is short of its settled value, negative when it has gone beyond it), and the time from the edge's end until the node last leaves a band of 1 % of that value. An edge gives no figure unless the node is within 5 mV of its pin at the edge's start and at the phase's end, as in the gain bench, and moved by less than 0.1 % of the pin over the last 40 us of the phase. The control_step row takes the largest absolute percentage of the four, at most 2 %. The stand-in tests/cases/channel_control_step.sp lags S1 and X behind their pins with chosen time constants and adds chosen deviations at each edge.

**Measurements that failed on the stand-in.** The first deck read each edge's direction and start from two `compose` vectors. `compose direction values 1 -1 -1 1` reads "1 -1" as one difference, so the vector held two elements, and a lag behind a rising VC1 read -5.8 % where the closed form gives +5.8 %. Fix: each edge's direction comes from the pin's values before and after it, and its start from step_lead and step_phase. A figure name written as `step_$edge_pct` reads the variable edge_pct; it is written `step_{$edge}_pct`. The tests were checked against seven changed copies of the deck (the reading taken at 2.5 us, the worst taken with its sign, a 2 % band, no check of the tail, S1 read for X, the percentage doubled, the settling time counted from the edge's start), and each change fails at least two tests.

**Figures.** Extracted core, `signoff sim signoff/rhimir.toml control_step --corner C --samples 0 -j 1`, one corner at a time, 16 s to 24 s each. The operating point comes from dynamic gmin stepping at every corner with no nodeset, and every node sits within 0.55 mV of its pin, except X 1.35 mV above VC2 = 10 mV at ff_hot_low, and moves by less than 0.0001 % over the last 40 us of each phase.

| edge | tt | ss_cold | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|---|
| S1 5 us after VC1 rises | 0.17 % | 12.85 % | 11.18 % | 0.02 % | 0.00 % |
| S1 5 us after VC1 falls | 1.02 % | 1.17 % | 1.99 % | 0.33 % | 0.74 % |
| X 5 us after VC2 falls | -73.51 % | -55.17 % | -67.74 % | -72.11 % | -5.05 % |
| X 5 us after VC2 rises | -0.71 % | -1.02 % | -0.77 % | -0.61 % | -0.42 % |
| S1 into 1 %, VC1 rises | 3.98 us | 12.86 us | 12.54 us | 0.72 us | 1.23 us |
| S1 into 1 %, VC1 falls | 5.12 us | 6.09 us | 8.67 us | 1.51 us | 4.49 us |
| X into 1 %, VC2 falls | 8.70 us | 8.73 us | 9.36 us | 7.46 us | 6.29 us |
| X into 1 %, VC2 rises | 3.73 us | 5.15 us | 3.66 us | 3.55 us | 2.70 us |
| control_step_max_pct | 73.51 % | 55.17 % | 67.74 % | 72.11 % | 5.05 % |

After VC2 falls, X does not lag: it is still at 49.8 mV when the edge ends and then falls past 10 mV to 3.4 mV about 5 us later before it comes back (ss_hot, waveform of the bench's deck). After VC1 rises at ss_hot, S1 is 69.5 mV when the edge ends and rises to 99.7 mV over the next 14 us. At ff_hot_low X turns sooner: it is lowest 3 us after the edge ends, 9.3 mV or 22 % of the pin below its settled 11.6 mV, and only 0.5 mV below it at 5 us, so it reads 5 % there and leaves the 1 % band for the last time 6.3 us after the edge ends. A reading at one moment can pass a node that rings through its settled value at that moment; the settling times, which the row does not judge, show such a node. The row is listed in signoff/pending.

## Model off its grid

The model bench (`signoff sim signoff/rhimir.toml model --corner C`, one corner at a time, the extracted rhimir_core in the channel and the other five leaves as schematics) now also compares the model with the whole channel at (25, 85), (60, 12), (12, 45) and (85, 30) mV, four points that no block run measures, and prints offgrid_error_max_db for the row model_offgrid (at most 0.5 dB). The model's parameters still come only from the triode, core loop and conveyor runs under benches/model; the channel deck runs after they are saved. The scratch runs named below were for diagnosis only and feed nothing.

**No parameters between the block runs.** model.blocks.point raised KeyError at any point that the runs did not hold, and the grid (model/grid.py) had its own interpolation, the core loop's terms in VC1 and the conveyor's in VC2 from its runs at VC1 = 10 mV only. That interpolation, applied to the four points, missed by 0.026 dB at tt (at (60, 12) mV), 0.025 dB at ss_hot, 0.060 dB at ff_hot_low (at (85, 30) mV), 0.013 dB at ss_cold and 0.026 dB at ff_cold. The model bench's figure at the five block-run points was 0.0023 dB to 0.0116 dB. Cause: X's offset and M27's share depend on VC1 as well, through M2's gate, which the bias replica moves with VC1. Scratch conveyor runs on a 7 by 7 grid showed this at ff_hot_low. At VC2 = 10 mV X's offset rose from 1.64 mV at VC1 = 10 mV to 1.82 mV at VC1 = 100 mV, and at VC2 = 100 mV it fell from 1.05 mV to 0.92 mV. Over the same range the share at VC2 = 10 mV went from -9.6 % to -11.0 %. The same runs showed that the core loop's share and S1's offset move by less than 0.012 % and 0.0005 mV across VC2 at every corner, so the core loop stays a function of VC1 alone. Fix: the conveyor run covers a grid of VC1 and VC2, and blocks.point interpolates between the runs (linearly in log VC at first). It still raises KeyError outside 10 mV to 100 mV. The grid now uses blocks.core_terms and blocks.conveyor_terms in place of its own interpolation. With 7 VC1 by 8 VC2 runs the figure read 0.0057 dB at tt, 0.0156 dB at ss_hot, 0.0203 dB at ff_hot_low, 0.0077 dB at ss_cold and 0.0130 dB at ff_cold.

**Chords across the Imin crossing.** The misses left were at (60, 12) mV at ff_hot_low and at (12, 45) mV at ss_hot. Scratch runs of the block decks at the four points, compared term by term with the interpolated terms, put them on the conveyor's share. Between VC2 = 10 mV and 15 mV the share bends from -10.8 % to -5.1 % (ff_hot_low), so the chord read 0.32 % low at 12 mV. Between 30 mV and 50 mV it changes sign (ss_hot), so the chord read 0.16 % high at 45 mV. Monotone cubics (PCHIP) in log VC fixed those two: 0.0088 dB at ff_hot_low and 0.0045 dB at ss_hot. They took ss_cold to 0.0224 dB and ff_cold to 0.0230 dB at (60, 12) mV, though, where they put X's offset 0.012 mV and 0.015 mV high. There, X's offset turns between 10 mV and 15 mV, just below the Imin crossing (between 15 mV and 20 mV at ff_cold), and no curve through 10, 15 and 20 mV finds the turn. A cubic spline was worse: its share missed by 0.58 % at (60, 12) mV at tt. Leaving one point out of the scratch 7 by 7 conveyor grids, using no point of the comparison, showed where the samples were too sparse. Without the 15 mV or the 20 mV column of VC2 the gain moved by up to 0.16 dB, whichever interpolation was used. Without one VC1 row it moved by at most 0.0067 dB linear and 0.0016 dB with PCHIP. Fix: PCHIP in log VC1 and log VC2, with the conveyor run at VC2 = 10, 12.5, 15, 17.5, 20, 25, 30, 40, 50, 70 and 100 mV and at VC1 = 10, 15, 20, 33.3, 50 and 100 mV, 66 runs. The 12.5 mV column lies 0.5 mV from (60, 12) mV, so the row checks mostly the interpolation in VC1 there, from the 50 mV and 100 mV runs.

**Figures.** Model bench, `signoff sim signoff/rhimir.toml model --corner C`, extracted core:

| corner | gain_error_max_db (5 points) | offgrid_error_max_db | (25, 85) | (60, 12) | (12, 45) | (85, 30) | run time |
|---|---|---|---|---|---|---|---|
| tt | 0.0033 | 0.0059 | -0.0058 | -0.0002 | +0.0017 | +0.0059 | 267 s |
| ss_cold | 0.0062 | 0.0067 | -0.0067 | +0.0001 | +0.0025 | +0.0064 | 490 s |
| ss_hot | 0.0023 | 0.0045 | -0.0028 | +0.0013 | +0.0010 | +0.0045 | 224 s |
| ff_cold | 0.0116 | 0.0123 | -0.0123 | +0.0007 | -0.0007 | +0.0073 | 268 s |
| ff_hot_low | 0.0028 | 0.0045 | -0.0035 | +0.0008 | -0.0007 | +0.0045 | 187 s |

gain_error_max_db is the same as before at every corner, because the five points are runs of the grid. What is left at (25, 85) mV and (85, 30) mV comes from the model's form, not from its interpolation. With the terms measured at those points (scratch runs, against the 7 by 8 grid), the interpolated ones move the gain by at most 0.003 dB. The -0.0123 dB at (25, 85) mV at ff_cold is of a piece with the -0.0116 dB at P1. The bench took 63 s at tt before, and the 66 conveyor runs make up most of the new time. On these parameters, `python -m model.grid` gives a worst gain error over the whole grid of 10.7 % at tt, at (100, 10) mV; the datasheet's grid table, from the conveyor's runs at VC1 = 10 mV, reads 10.9 %. At ff_cold it gives 14.9 %, where the table reads 15.2 %; the gain bench reads 14.9 % at ratio 0.1 there. Tests in tests/test_model.py cover the interpolation on known functions and the range check, the grid's completeness, that no block run sits at an off-grid point, the off-grid figure and the channel run's printed gains.

## Margins and control steps

These notes come from the review of the gain budget (cases E1 to E5 of the design review). Figures are from the benches named, one bench at one corner, with the extracted core unless a note says schematic.

**VC1 pin current from M4 and the bias replica.** M4 took three times IG from the VC1 pin and the bias replica's M4r a quarter of I1, 5 uA at VC1 = 10 mV and 10.3 uA at 100 mV, across the pin's 100 Ohm source. Fix: M4 and M4k equal to M3 and M3c at I4 = IG, and a copy of the replica's triode pair M1r1 and M1r2, M1p1 and M1p2 with its drain on the VC1 pin, which sinks at the pin what M4r returns there, because both pairs see the same VDS and gate. The pin carries 1.38 uA to 1.47 uA at every corner (gain bench).

**Source follower for VB1 (not kept).** An NMOS follower from N4 onto VB1 slews VB1 up and down within a microsecond (0.38 us to 1 % after VC1 rises, schematic, ss_hot), but its VGS follows the threshold: N4 sat 0.21 V above VB1 at ff_hot_low and 0.44 V at ss_cold, while N4 must sit near G at every corner. At ff_hot_low M4k left saturation and S1 read 1.35 mV above its pin. A resistor after the follower for the missing 0.15 V put N4 above 1 V at ss_cold.

**Servo on the level shift (not kept).** A differential pair comparing N4 with VG0 and steering the current through a follower's resistor held S1 within 0.13 mV at every corner in the operating point, but after VC1 rose at ff_hot_low the follower turned off, the pair saturated, and S1 swung 9 mV around its pin with a period near 50 us (control step deck, schematic).

**Level shift from VG0.** With RS and its temperature-rising current the shift was 0.68 V at ss_hot, and N4 rose one for one with VB1, so M4k's drain sat up to 0.36 V above M3c's and S1 read 0.66 mV below its pin at VC1 = 100 mV (ss_hot, schematic). A small copy of the replica's current into VB1 to cut the shift with VC1 held S1 within 0.25 mV but left a 50 us tail after VC1 fell, because CS then recharges through RS at each step (3.3 % at 5 us, ss_hot). Fix: MB, the level shift's source, is a follower from VG0 at about M4's current density with RP of the same rhigh as RS, so the shift is VG0 less one VGS4 and N4 sits near VG0 plus VC1 at every corner, and the copy of the replica's current (MIK, 1u/60u) goes into N4 and adds to M4's current instead. No charge on CS changes with VC1.

**Replica port shorted to an internal node.** The first MIK took its drain from a new replica port named N4, and the replica's M2r chain already had an internal node n4. SPICE names are not case sensitive, so the port joined the cancellation replica's chain to the level shift node, and the operating point settled with G at 1.2 V and S1 8.7 mV below its pin (gain bench, schematic). Fix: the port is named I4.

**Start-up with a large CS.** CS at 44u by 44u (about 2.9 pF) and CB at 1.9 pF settled every control step within 1.4 %, but the level shift's 13 nA then needed about 100 us to charge CS at power-up, and N4, G and OUT crept for that long: the start-up read 76.8 us at tt, 102.6 us at ss_hot and 112.8 us at ff_hot_low (startup bench). With CS smaller alone, VB1 lagged N4 after a step of VC1 (5.0 % at ss_hot with 26u by 26u). Fix: CB at 8u by 8u (about 0.1 pF), since M3's and M4's gate-to-bulk capacitance already holds VB1 at the core loop's frequencies, and CS at 20u by 20u (about 0.6 pF). The start-up then reads 16.5 us to 43.5 us and the control step 0.12 % to 1.37 % over the five corners, and the core loop margin 47.6 deg at ff_cold (startup, control_step and stability benches, one corner at a time).

**Cancellation after VC2 falls.** After VC2 fell from 100 mV to 10 mV at VC1 = 10 mV, X sat 67 % to 76 % of the new pin value off its settled value 5 us after the edge (control_step bench, tt, ss_cold, ss_hot). At (10, 10) mV I2 is below Imin, so the cancellation must turn off, and its diode MP2 could only charge the 396 um2 gate of MO2 and a 0.6 pF filter with the 0.31 uA of MJ1. While MO2 still returned current, M27 cut off, VB2 fell to 56 mV and X fell past its pin. Fix: MO2, MP2 and MQ2 at 2 um length and half width, 74 um2 for MO2, on the diode's gate with no filter. X then settles within 0.04 % at 5 us (ss_hot). A sink of 0.5 uA for VB2's follower instead of 1 uA took that to 2.3 %, so it stays at 1 uA.

**M27's drain room from its own level.** A narrower M28k lifts M27's drain above VB2 but leaves M28's at VB2, and X's offset at P3 grew from 1.3 mV to 3.6 mV and 4.5 mV (ff_hot_low, schematic, M28k 10u/2u and 4u/2u). Fix: M28's drain d28 is lifted above its gate VB2 by MF2, a 4u/4u follower from DY at 1 uA, so M28k and M27c, equal and on one gate, put d27i and d28 level, and both M27 and M28 run at VGS28 plus the follower's VGS less M28k's. A 1u/8u follower put M27c in triode at ss_cold (DY 0.92 V, DX 0.57 V). C2 (about 1 pF from DY to VB2) keeps the M28 loop a single pole. X's offset at P3 reads within 0.15 mV at every corner (gain bench).

**Gain spread after M4 came down to M3.** With M3 and M4 at 150 um2 each, the gain spread at ratio 10 read 0.0527 against the specification's 0.05 (gain10 bench, 30 samples at tt), and 0.0515 with the IG and I4 sources at 432 um2. Fix: M3 and M4 at 72u/2.5u with CC at 7u by 7u on G, 0.0444 and 47.0 deg of core loop margin at ff_cold. 84u/2.5u read 0.0324 but left VB1 at 30 mV at ff_hot_low, and 60u/3.5u cost 5 deg of margin (records of the S1 offset's attempts in doc/records).

**Supply current.** Three attempts are recorded in doc/records (supply_margin_1.md to _3.md). M4 at IG, Imin at 5 uA and the VREF divider at 0.4 uA gave 51.3 uA, the OTA's output source at 3 uA 50.3 uA, and G's overdrive 15 % lower 47.4 uA but 43.3 deg of core loop margin at ff_cold, or 44.8 deg and 1.16 MHz with a larger CC. The supply_margin row stays out of reach at 50.3 uA.

**Schematic edits that joined nets.** Devices added by text to a schematic joined other devices' nets where their label pins landed on existing pin positions (xschem connects coincident pins), and the PMOS symbol has its source pin at the top, so a first MIK was drawn with drain and source swapped. Fix: new devices sit apart from the old ones, and each netlist was read after the edit.

## Ambient light servo

These notes cover rhimir_ambient, the servo that removes DC photocurrent with AMB at VDD. Figures are from the benches named, one bench at one corner, with the extracted core and the other cells as schematics, unless a note says scratch. Until the note on the pair's gate, the runs had the integrator's input pair at 8u/2u; the sign-off run with the pair at 2u/1u reads within a few percent of them (datasheet, section Ambient light mode). Scratch runs are operating points and AC runs of the gain bench's deck with the servo added, on the schematic core.

**Form.** The plan's form is kept: MA, a triode NMOS on S1 beside M1, whose gate VA comes from an integrator comparing G with VG0. MA is 24u/1u, about 8.6 times M1's beta, so that it sinks 20 uA at VC1 = 10 mV with VA under 0.75 V at every corner (20 uA held at ss_cold with VA at 0.50 V, scratch). The integrator is a two-stage Miller integrator: a degenerated NMOS pair, a current division by 45 into node v1, and a second stage MN2 with CM (about 10 pF) and RZ from v1 to VA. It adds about 0.4 uA with the mode on, and with no light the channel then draws 47.3 uA at tt (ambient_supply), less than the 50.7 uA with the mode off, because G sits a few millivolts lower and M2 carries less.

**Integrator transconductance.** The corner is (gm_A / gm_1) gm_i / (2 pi CM), and gm_A / gm_1 is near 8.6 at P1, so a corner near 1.5 kHz with 10 pF needs gm_i of about 10 nS. A plain pair at tens of nA gives 0.3 uS to 1 uS and a linear range of 70 mV, which makes the servo slew for milliseconds after a step of 10 uA. Fix: RDEG, about 2.6 MOhm between the pair's sources, for a linear range near 0.3 V and a transconductance set by a resistor, and the division by 45 in the PMOS mirrors. The step from 0 to 10 uA settles in 0.51 ms to 1.19 ms (ambient_step, five corners).

**Single-stage integrator (not kept).** With VA as the integrator's capacitor node, every leakage on VA became an offset at G of leakage over gm_i: MOFF at 1u/1u leaked about 100 nA at ff and 85 C, VA stuck at 0.43 V with 20 uA at ff_hot_low, and a 1 nA change in the output devices' current between no light and 20 uA moved G by 90 mV (scratch). Fix: the Miller second stage. VA is driven by MN2 at 100 nA, so the leakage there is absorbed, and v1 moves only by VA's swing over the second stage's gain.

**Drain voltages in the division.** With a PMOS second stage, v1 sat near 0.82 V while the NMOS mirror's diode sat near 0.25 V, and MCA and MCB saw different drain voltages: G held 50 mV to 75 mV below VG0, and X left its pin by 100 mV (scratch, tt). Fix: an NMOS second stage, MN2, at the mirror diode MMD's current density, so v1 and pm sit alike.

**Second stage leakage at 85 C.** MN2 at 9u/2u leaked more than its 100 nA load with v1 near VSS at ff_hot_low, so VA could not rise above 0.43 V (scratch). Fix: MN2 at 2u/2u and MMD and MMC at 0.5u/20u, which keeps the current densities matched.

**Wind-up with no light.** Where the channel's own G is below the servo's hold point with no light, the servo would wind VA to VSS and v1 towards VDD, and a later ambient step would wait for CM to discharge. Fix: MMC 2 % wider than MMD holds G about 7 mV below VG0 (7.5 mV at tt, 12 mV at ss_cold, scratch), below the channel's own offset at P1 to P7 at every corner, so MA carries a little current in the dark and the servo stays in its linear range, and MCP clamps v1 when VA has fallen to VSS. The cost is the dark gain: 0.52 % to 0.94 % below the mode off at 10 kHz, and 2.72 % at ff_hot_low, where the channel's own offset puts G 22.5 mV above VG0 and the servo pulls it down with about 0.3 uA through MA (ambient_response). Holding G at VG0 instead gave 2.55 % there and a slower step at ss_cold, and holding it 15 mV above VG0 gave 1.74 % but left the servo unheld in the dark at ss_cold, where OUT's rest at 20 uA then moved by 348 mV (records ambient_passband_1.md to _3.md).

**The cost of MA at S1.** MA is a conductance of about IA / VC1 at S1, 1 mS at 10 uA and VC1 = 10 mV. The core loop, with its 30 dB, loses that share of the signal and of its bandwidth: with 10 uA the gain at P1 falls 8 % at tt and 12 % at ff_hot_low, so the ambient gain law reads 23.9 % there (20 % allowed); the THD reads 1.14 % at ff_hot_low (1 % allowed); the bandwidth at +20 dB falls to 0.26 MHz to 0.79 MHz and the input noise rises to 31.6 nA to 42.3 nA (ambient_gain, ambient_thd, ambient_response and ambient_noise). M3 and M4 at twice the current brought the THD to 0.76 % and the gain law to 22.6 %, but the channel then left its operating point at tt (87.2 uA) and the stability bench found no TIA crossover at ff_cold, since the bias and the trims are set for the present IG (records ambient_gain_law_3.md and ambient_thd_3.md). Raising IG only with the ambient, as the plan suggests, needs VB1 to follow through I4 and was not built.

**Corner at P6.** At VC1 = 100 mV MA needs little overdrive for 10 uA and sits near weak inversion, so the servo's loop gain is about three times lower than at P1: 100 Hz lies 21.1 dB to 28.0 dB below 10 kHz at P1 but only 10.8 dB to 19.7 dB at P6 (ambient_response). A corner twice as high met P6 at tt (20.6 dB) but not at ss_cold, and one four times as high met it at ss_cold but took the gain law at ff_hot_low to 43.5 % (records ambient_flicker_1.md to _3.md). A second-order servo, or a corner that follows VC1, was not built.

**Pair's gate on G.** With the integrator's input pair at 8u/2u, the sign-off run put the bandwidth at +20 dB at 1.128 MHz at ss_hot with the mode off, against 1.23 MHz before the servo was added, and the row bandwidth_margin (at least 1.2 MHz) failed. MNA's 16 um2 of gate sat on G, the core loop's slow node, beside CC's 75 fF; the same run without MA read 1.129 MHz, so MA's drain on S1 was not the cause. Fix: MNA and MNR at 2u/1u, 1.21 MHz at ss_hot and 47.5 deg of core loop margin at ff_cold (bandwidth and stability benches on a copy of the project), at the price of about twice the pair's random offset, which the hold point 7 mV below VG0 still covers in the typical case; no mismatch run of the servo was made.

**Benches of the mode.** The first ambient_gain deck made its lists after the first operating point, and each later .op opened a plot that hid them, so the rest figures came out empty. Fix: every vector the loops share is made in the constant plot before the first analysis. The held offsets of ambient_step and ambient_switch read tenths of a millivolt against a 5 mV bar, and the sign-off took them for a unit slip. Fix: the benches name them in as_printed. The core's own configuration includes the leaf netlists by hand, and without rhimir_ambient's its gain run found no subcircuit for the servo (second CI run). Fix: the netlist is in its include list.

**Mode off.** With AMB at VSS, VA is held at VSS by MOFF, the bias and the second stage's load are switched off, and MA leaks about 0.1 uA from S1 at ff and 85 C (less than 5 nA at tt). The gain law at ff_hot_low then reads 9.87 % against 9.65 % before the servo was added (gain bench, extracted core), and the core loop margin at ff_cold 48.4 deg (stability bench).

## Model of the ambient light servo

The model bench (`signoff sim signoff/rhimir.toml model --corner C`) now also runs rhimir_ambient alone and the whole channel with the servo on, and prints servo_corner_error_pct for the row model_servo_corner (at most 10 %). Figures here are from the model bench at tt and at ff_hot_low, extracted core in the channel and the other leaves as schematics, unless a note names a scratch run. Scratch runs fed nothing.

**What the model predicts.** The servo closes L(s) = k wi / s around the core loop, so a signal reaches G through a first-order high-pass with the corner fc = k wi / (2 pi). model/servo.py takes wi, the integrator's constant, and MA's gm_A, drain conductance gds_A and gate noise from the block run benches/model/ambient.sp, and gm1, gds1 and the core loop's gain T0 from the triode and core loop runs. k = gm_A S0' / gm1, where S0' is the core loop's share with MA's gds_A beside M1's gds1 at S1, T0' = T0 gds1 / (gds1 + gds_A). MA's terms are taken at the current it sinks in the channel, the ambient current and what M1 gives up because the integrator holds G a few mV below VG0 rather than at G's dark level. The block run holds S1 at VC1 with a source, takes IBIAS from an instance of rhimir_bias on the channel's 2 uA, and connects the bias cell's VG0. G comes from a DC loop, VG0 plus 10 MOhm times the current that MA lacks, through a filter at 0.16 uHz, so the operating point has MA at the ambient current (within 0.7 nA of 10 uA) while the .ac drives G alone. wi is 2 pi f / Im(1/H) from VA per volt of G over 100 Hz to 1 kHz, which is exact for an integrator with a finite DC gain. gm_A is MA's current over VA in the same .ac, gds_A comes from a second .ac with 1 V on S1, and VA's noise from a .noise at 316 kHz. The runs cover VC1 = 10 mV and 100 mV at 2, 5, 10 and 20 uA of ambient. The whole channel runs rhimir with AMB at VDD and 10 uA into IN at P1 and P6 (benches/model/servo_corner.sp), and its corner is the -3 dB point against the gain at 30 kHz. The two decks add about 25 s to the bench.

| 10 uA of ambient | P1, tt | P6, tt | P1, ff_hot_low | P6, ff_hot_low |
|---|---|---|---|---|
| MA's current | 10.12 uA | 10.37 uA | 10.29 uA | 10.79 uA |
| wi | 1589 /s | 1584 /s | 2345 /s | 2350 /s |
| gm_A | 85.3 uS | 227.7 uS | 65.4 uS | 196.4 uS |
| gm1 | 11.45 uS | 107.3 uS | 8.69 uS | 78.4 uS |
| gds_A, gds1 | 964 uS, 245 uS | 21.2 uS, 126 uS | 992 uS, 211 uS | 29.9 uS, 109 uS |
| core loop share S0' | 0.907 | 0.997 | 0.852 | 0.997 |
| k | 6.75 | 2.12 | 6.41 | 2.50 |
| model's corner | 1708 Hz | 534 Hz | 2394 Hz | 934 Hz |
| transistors' corner | 1725 Hz | 538 Hz | 2508 Hz | 971 Hz |
| error | 0.97 % | 0.75 % | 4.56 % | 3.90 % |

servo_corner_error_pct reads 0.973 % at tt and 4.555 % at ff_hot_low. The model bench took 320 s at tt and 192 s at ff_hot_low, against 302 s at tt before. model_agreement reads 0.0049 dB at tt and 0.0027 dB at ff_hot_low, and model_offgrid 0.0065 dB and 0.0045 dB. At tt both are the figures of a run of the bench before the servo's decks were added. The other three corners were not run. The model reads low at both points of ff_hot_low, and no run split the rest of the 4.6 % at P1, where the loaded share (0.852) weighs most.

At P1 MA sits near weak inversion (VA 0.366 V at tt), and k is 6.8 where beta_A/beta_1, about 8.6, would give more. At P6 MA is in saturation (VA 0.253 V), so its drain conductance is a fifth of I_A/VC1.

**What the model leaves out.** The integrator's own input noise and VG0's noise, which the loop shapes below a few times fc, the integrator's finite DC gain beyond its effect on wi, and MA's drain capacitance on S1. It predicts the corner only at a VC1 of the core loop and ambient runs, 10 mV and 100 mV, and between 2 uA and 20 uA. The channel's gain and bandwidth with ambient current are not in the model. In the scratch .noise run below, the current gain at 10 kHz at P1 fell from 463.9 kV/A to 419.8 kV/A of transimpedance (9.5 %) with 10 uA of ambient, where S0'/S0 accounts for 7.4 % and the high-pass for 1.4 %, and at 1 MHz it fell to 38 % of the dark gain, because gds_A takes most of the core loop's gain at S1. At P6 the gain did not move.

**Noise.** The servo adds MA's channel noise, 2 q I_A coth(VDS / 2 UT), and VA's noise through gm_A, and the noise of IG, M3 and M4, which reaches the input through S1's conductance, rises by (gds1 + gds_A) / gds1. At tt and 10 uA of ambient the model gives 4.09 pA/rtHz from MA and 116 nV/rtHz at VA, 10.7 pA/rtHz together at P1 and 26.6 pA/rtHz at P6, and a rise of 4.94 at P1 and 1.17 at P6 (model bench). A scratch .noise of the servo alone with MA at exactly 10 uA, with the current into S1's source as output, read 10.7 pA/rtHz and 25.9 pA/rtHz at 316 kHz, where the model, at 10 uA, gave 10.7 pA/rtHz and 25.9 pA/rtHz. A scratch copy of benches/model/noise_density.sp with AMB at VDD and 10 uA into IN read 37.2 nA from 1 kHz to 1 MHz at P1 and 36.9 nA at P6, against 9.19 nA and 23.0 nA with the servo off and no ambient (tt). At P1 and 1 MHz the density rose from 7.75 pA/rtHz to 35.3 pA/rtHz. If the whole dark floor passed through S1's conductance, the model would give 39.4 pA/rtHz. No run split the floor by device. Below about 10 kHz the input density rises further, because the high-pass takes gain away there.

**Operating point of the block run at a false state.** The first block run set G to VG0 plus 10 MOhm times the missing current with no bound. Newton's method settled with G at -776 V and VA at VDD, MA carrying 80 uA, a state that the loop's sign forbids but the devices' gate currents at that voltage allow. Fix: G stays within 50 mV of VG0 through a tanh of the same expression, and the run checks that MA sinks the ambient current within 1 %.

**MA's current taken as the ambient current.** With gm_A, gds_A and wi at 10 uA, the model read 3.41 % low at P6 at tt and 9.19 % low at P6 at ff_hot_low (model bench), 0.8 % from the row's limit. The integrator holds G about 7 mV to 12 mV below VG0, while the core loop's G in the dark sits elsewhere, 22 mV above VG0 at VC1 = 10 mV at ff_hot_low. At P6 M1 then gives up 0.8 uA of its dark current at ff_hot_low, and MA sinks 10.8 uA. In saturation MA's gm_A follows its current. Fix: the ambient run prints VG0 and G, and the model takes MA's terms at I_A = I_amb + I1(G dark) - I1(G servo), with M1's currents from the triode run. P6 then reads 0.75 % at tt and 3.90 % at ff_hot_low. Taking gm1 and gds1 at G's servo level as well moved P6 at ff_hot_low to 3.0 % but P1 from 4.6 % to 5.4 % (scratch, same parameters), so gm1 stays at the core loop's operating point.

**Corner without MA's conductance.** With k = gm_A S0 / gm1 from the dark core loop, the model put the corner at 1841 Hz at P1 against the transistors' 1725 Hz (+6.7 %, tt, MA at 10 uA). MA's 952 uS at S1 is four times gds1 and cuts the core loop's gain from 48 to 9.8. Fix: the share S0' with gds_A beside gds1, 1704 Hz, and 1708 Hz with MA's current as above.

**MA's noise as 4 k T gds_A.** At P6 MA is in saturation, and 4 k T gds_A gave 0.58 pA/rtHz, where the shot noise is 1.8 pA/rtHz. Fix: the weak-inversion form 2 q I_A coth(VDS / 2 UT), which is 4 k T I_A / VDS at small VDS. At P1 it gives 4.07 pA/rtHz against 3.97 pA/rtHz from 4 k T gds_A.

**MA's noise alone.** The first noise model held only MA's own noise, 4.1 pA/rtHz at P1 and 1.8 pA/rtHz at P6, while the scratch .noise of the servo alone gave 10.7 pA/rtHz and 25.9 pA/rtHz. VA carries about 116 nV/rtHz from the integrator's output stage, and gm_A passes it to S1. Fix: the block run measures VA's noise, and the model adds gm_A times it.

**Integrator constant blind to a second pole.** Im(1/H) does not see a real pole in the band, which goes into the real part, so a response with a pole at 300 Hz passed as an integrator (unit test). Fix: the phase of VA per volt of G must lie within 10 deg of -90 deg over the band. The block run reads -89.4 deg to -89.8 deg.

**Run index lost after an analysis.** ngspice keeps a vector made by let in the plot that was current, so after the .ac and .noise the printed names lost their index. Fix: the deck sets the index again after each analysis, and the .noise takes its value from the spectrum plot at 316 kHz, since a sweep of one point made no spectrum.

Tests in tests/test_model.py cover MA's current with G below its dark level, the integrator constant on known integrators (a factor of 2, the wrong sign, a flat amplifier, a pole in the band, a short or garbled sweep), MA's transconductance, the loaded share and the corner in closed form, the noise's limits, the -3 dB corner of sampled first-order high-passes within 1 %, the error and the worse of P1 and P6 in both orders, the prediction on synthetic parameters at and between the ambient runs, and the readers of both runs with missing, short and garbled input.
