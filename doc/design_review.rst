Design review
=============

The plan of the channel was reviewed before any circuit was drawn, and its faults DR1 to DR12 were fixed in the plan. A second reading of the plan added the cases SR1 to SR3. The first transistor-level channel was then reviewed as a designer would (R1 to R5), and the change that answered R1 to R4 was reviewed again with only the specification, the plan, the design notes and the change to hand, which gave the cases CR1 to CR7. The failing cases of CR1 to CR7 are from the schematic of the change as it was first reviewed. The channel with the drawn core was then reviewed again with its gain error split into its terms, which gave the cases D1 to D5. The review of the gain budget gave the cases E1 to E5. The results of DR1 to D5 are those of the sign-off run before the work on E1 to E5, except DR9, which is brought up to date; the rows E1 to E5 carry the runs of that work, one bench at one corner with ``signoff sim``, extracted core unless a row says otherwise. This table keeps each case, its severity, the fix or the reason for none, the bench or run that covers it, and that run's result now.

Unless a row says otherwise, the result is from the sign-off run ``signoff run signoff/rhimir.toml``, which CI makes, with the extracted rhimir_core in the channel and the other leaf cells as schematics, at the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot_low (ff, 1.14 V, 85 C). The crossings (ss at 1.32 V and -40 C, ff at 1.14 V and 85 C, slow passives with fast transistors and the reverse) come from ``make crossings`` and the lowered-gmin start-up from ``make low-gmin``, both with the extracted core and run once outside CI. Saturation margins come from ``make headroom``, which runs on the schematic because it reads device parameters by their schematic names.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and its result now
   * - DR1
     - gm2/gm1 10 % to 15 % off VC2/VC1 at P1, P5 and P7, and 0.7 % HD2, because the overdrive was 0.18 V.
     - serious
     - VG0 is a diode near its zero-temperature-coefficient current plus an rppd drop of a copy of IBIAS, which does not follow beta. beta(M1) = beta(M2) = 1.1 mA/V2.
     - gain bench: P1 -10.68 % (ss_cold), P5 +7.78 %, P7 -7.18 % (ff_cold) at the four locked corners, P1 -10.51 % at ff_hot_low. thd: 0.29 % at worst (ff_cold).
   * - DR2
     - Offsets of 0.6 mV to 15 mV at S1 and X, because the diode sides' drains sat 0.2 V from the other sides'.
     - serious
     - Identical cascodes whose gates come from diodes stacked on M4 and M28, so M3's drain sits at VB1 and M27's at VB2. The first cut's followers oscillated and were removed (design notes).
     - gain bench diagnostics, worst over P1 to P7: S1 - VC1 at most 0.20 mV at VC1 = 10 mV at every corner, and up to 0.55 mV at VC1 = 100 mV (ss_hot, D1). X - VC2 at most 0.17 mV at the locked corners and 1.52 mV at ff_hot_low (P4, see D3).
   * - DR3
     - Loop error of 7 % to 100 % at P1 to P3, because RG was a few MOhm.
     - serious
     - First two cascodes on M3 (M3c, M3cc) and a cascoded IG source. Since R1 one cascode M3c, with M3 held in saturation by the level-shifted M4 diode.
     - stability bench: core loop DC gain at least 29.8 dB at the locked corners (ss_hot) and 30.3 dB at ff_hot_low, down from 49.7 dB with two cascodes (see R1). gain bench: P3 within 2.5 % at the locked corners.
   * - DR4
     - Bandwidth 0.7 MHz to 0.97 MHz at ss_hot, because CG counted only the gates of M1 and M2.
     - serious
     - M3c keeps M3's drain off G, M3c is two 7 um fingers, M1 and M2 are 1 um long, IG is 1.5 uA. CC adds about 25 fF on G for the core loop's margin (R2, cut from 40 fF for D3).
     - bandwidth bench: 1.04 MHz at ss_hot with the extracted core and CC. Core loop crossover at P1 1.62 MHz (ss_hot, stability bench).
   * - DR5
     - Gain spread sigma 5.5 % at ratio 10, because M4 was a quarter of M3.
     - serious
     - M4 at M3's current density and I4 in proportion. With M4 identical to M3 (I4 = IG) the S1 offset sigma was 0.45 mV on the extracted core and the spread 0.0498. M4 is now three times M3 at I4 = 3 IG = 4.5 uA: M4 sits outside the core loop and can grow where M3 cannot (design notes, M4 three times M3). This change departs from the plan's fix and was checked by the sign-off run, not by a separate review. Its costs: 3 uA more supply current, and M4's current across the VC1 source's 100 Ohm, 0.45 mV at S1.
     - gain_mismatch row: sigma/mean 0.0304 over 30 samples at tt with the extracted core, against 0.05. S1 offset sigma 0.249 mV (gain bench, 30 samples at tt).
   * - DR6
     - Gain 10 % low at VC2 = 10 mV, because M27 carried only 0.52 uA.
     - serious
     - The replica returns I2 - Imin, clipped at zero. Imin is 6 uA (raised for SR1).
     - gain bench: P3 and P4 within 7.2 % at the locked corners (P4, ff_cold).
   * - DR7
     - A drain difference of 0.75 mV at VC1 = 10 mV cuts M27 off in the THD test.
     - serious
     - Each replica drain is held by its own conveyor pair with one cascode level. The bias replica's pair is 14u/11u since R1 and R3. See SR1 for the mismatch budget.
     - thd at every corner: 0.29 % at worst. gain10 mismatch run on the extracted core: M27 at least 4.24 uA (SR1).
   * - DR8
     - A conveyor stays at zero current for milliseconds at ss_cold.
     - serious
     - Each conveyor gets a start-up current that never turns off and is balanced between its two sides, so it leaves no offset: 0.25 uA into DX with 0.125 uA into DY, and IG/4 or Imin/16 into both sides of each replica. This departs from the plan's injector that turns off, because a balanced injector needs no sense circuit and cannot be left on by a mistimed threshold.
     - startup bench: 40.4 us at worst (ss_hot), 26.4 us at ss_cold, every conveyor live. Low-gmin run at ss_cold with the extracted core: 26.5 us, every conveyor live.
   * - DR9
     - The channel saturates for 1 us to 2 us after a control step while VB1's decoupling recharges.
     - minor
     - VB1 is decoupled with about 0.1 pF and follows N4 through CS (about 0.6 pF), recharged by I4 through the M4 diode (E2).
     - function bench: recovery 1.07 us (ss_cold) to 2.34 us (ss_hot) since VB1's decoupling and CS were cut (E2); it read 1.7 us to 15.5 us before. Tracking error 9.8 % at worst (ff_hot_low), 7.1 % at tt. control_step bench: within 1.37 % of the new pin value 5 us after every edge at every corner.
   * - DR10
     - Noise near 6 nA from the replica and IG. Measured on the extracted core the noise was 9.13 nA at tt, and the replica is not its first source.
     - minor
     - The IG and I4 gates and the replica output mirrors are low-pass filtered with rhigh and cap_cmim. IG is not degenerated. Per device at tt with the extracted core, IG's source MG1 gives 21.8 % of the noise power, the I4 source M41 14.7 %, M3 13.2 %, M4 12.4 %, the replica's five largest devices 22 % and M1 5.3 %, because IG's, I4's and M3's noise reach the input multiplied by gds1/gm3, about 5.7. Three attempts are recorded in the design notes (input noise): IG and I4 at 1.75 uA (9.15 nA worst, not kept for its start-up and mismatch costs), degenerated IG and I4 sources (7.71 nA at tt, but the gain bench finds no operating point at ss_cold), and that with a slower replica filter (7.65 nA at tt, same failure). M1, M3 and M4 alone give about 4.4 nA even with IG at the smallest I1, so 3 nA is out of reach in this channel.
     - noise bench (stretch): 7.78 nA to 8.63 nA against 3 nA (8.59 nA to 9.50 nA before M4 went to three times M3), missed and out of reach after three recorded attempts. Listed in signoff/pending.
   * - DR11
     - The OTA's second-stage pole falls to 8 MHz when Iz flows.
     - minor
     - The OTA's NMOS driver carries a fixed 4 uA plus Iz, so its current follows Iz.
     - stability bench: TIA phase margin at least 69.2 deg (ff_hot_low).
   * - DR12
     - The supply table counted Iz twice.
     - minor
     - Recounted by simulation.
     - supply bench: 57.5 uA at tt.
   * - SR1
     - Mismatch in the open-loop cancellation starves M27, and no row sees it.
     - serious
     - Held: the first 30-sample run gave 1.3 uA in M27. IG and I4 sources, replica mirrors and subtractions four times larger, M27 and M28 at 96 um2 and 48 um2, Imin 6 uA. Two rows of the project's own: M27's current and THD in every mismatch sample.
     - On the extracted core, follower_current_mismatch reads 4.24 uA against 2.5 uA and thd_mismatch 0.32 % against 1 %, both met. Before that change they read 2.01 uA and 3.67 %; the attempts are in the design notes.
   * - SR2
     - The start-up bench passes when a conveyor never starts, because it settles on OUT's own final value, and it runs only the easy VC2 = 100 mV.
     - serious
     - Held for the plan's bench. The bench runs (10, 100) mV and (10, 10) mV and gives no figure unless Iz exceeds 1 uA, X lies within 3 mV of VC2, the bias replica's drain within 3 mV of VC1, and (at VC2 = 100 mV) the cancellation replica's drain within 3 mV of VC2.
     - startup bench: every conveyor live at every corner, crossing and the low-gmin run, with the extracted core. The bench's tests plant each dead branch and see the figure disappear.
   * - SR3
     - The gain row is judged on the schematic core, not the extracted one, and 60 fF of extracted wiring on G would take ss_hot below 1 MHz.
     - serious
     - The core is drawn. signoff/rhimir_core.toml holds the extracted core in the channel to the gain law with DRC and LVS, and every row of signoff/rhimir.toml runs with the extracted core.
     - ``signoff run signoff/rhimir_core.toml``: zero DRC errors, LVS match, gain law 10.7 % at worst (ss_cold, gain bench). bandwidth 1.04 MHz at ss_hot (bandwidth bench).
   * - C1
     - Core loop phase margin at the crossing ff, 1.14 V, 85 C.
     - minor
     - Closed by R2: without M3cc and with CC on G the margin holds there, and ff_hot_low is a fifth corner of the sign-off.
     - stability bench: 47.7 deg at ff_hot_low and 46.4 deg at ff_cold with the extracted core.
   * - R1
     - M3cc in triode at (100, 10) and (100, 100) mV (-63 mV of margin at tt), and M3 at 1.8 UT of VDS at ff, 1.14 V, 85 C, because three stacked devices do not fit between VC1 = 100 mV and G.
     - serious
     - One cascode M3c, and one cascode level in both replicas. M4's drain D4 was lifted above VB1 by about 40 nA through RS (1.1 MOhm), so M3 and M4 ran about 55 mV deeper into saturation with level drains. Since D1 the cascode gates sit at VG0 and RS sets VB1 below N4. M3c and M4k at 8u/1u at the time, the replica pair at 14u/11u, the replica's PMOS diode without its cascode, wider output cascodes. Attempts that failed are in the design notes: M3 and M4 in moderate inversion (core loop margin down to 14 deg), a higher G (12 % of bandwidth for 15 mV), a 2 um M3c.
     - ``make headroom`` (schematic), least over P1 to P7: M3 keeps at least 53.7 mV and M4 61.0 mV at every corner and crossing (ff_cold), since the cascode gates moved to VG0 (D1). In the core M27 reads 14.9 mV at ss_hot and -32.4 mV at ff, 1.14 V, 85 C (D3), M3c 3.9 mV and M4k 29.5 mV there. Misses, listed in signoff/pending with the rest of the six leaves: the level shift's sink MNX2 and copies MX1, MX2 and MX1c, and the I4 cascode M42, down to -112.7 mV at ss_hot. The CI row core_loop_dc_gain (at least 40 dB) sees the cost: 29.8 dB at ss_hot, 30.3 dB at ff_hot_low, a listed miss.
   * - R2
     - Core loop margin 47.6 deg at ss_hot and 41.9 deg at ff, 1.14 V, 85 C, which 17 fF on d3i or d3c would take below 45 deg.
     - serious
     - M3cc and its node d3c are gone, M3c is narrow, and CC (5u by 5u cap_cmim, about 40 fF, and 4u by 4u, about 25 fF, since D3) on G lowers the crossover at VC1 = 100 mV. The extracted d3i carries 9.1 fF. M3c does not share diffusion with M3, because its 4 um fingers against M3's 10 um break Gat.d (design notes).
     - stability bench with the extracted core: at least 46.4 deg (ff_cold). ff_hot_low runs in CI as a fifth corner. The cost is bandwidth, 1.04 MHz at ss_hot, with CC at about 25 fF since D3.
   * - R3
     - At ss_cold, (100, 100) mV, the bias replica's drain 18.7 mV below VC1 and M27 at 2.75 uA, because the replica's diode stack reached 1.084 V at 1.14 V.
     - serious
     - One cascode level in the replica and resized pair and cascodes (R1). The gain bench counts a point only where the bias replica's drain is within 5 mV of VC1 and, where I2 exceeds Imin (VC2 above 10 mV), the cancellation replica's drain within 5 mV of VC2.
     - gain bench: bias replica drain within 2.19 mV of VC1 at the locked corners (ss_cold, P5) and 1.56 mV at ff_hot_low, every point counted. The bench's tests plant replica drains 5.5 mV off.
   * - R4
     - Start-up 46.9 us at ss_cold against 50 us, set by the IG and I4 gate filter (1.8 MOhm with 5.0 pF, of which 2.7 pF is MG1's and M41's gate).
     - minor
     - The replica's IG/4 copies take the filtered gate VBPF, so their settling cancels IG's in S1. The replica's output filter is then the slow node, so RF1 was halved and CF1 cut to 0.15 pF. The IG filter is unchanged, and the noise at tt moved from 8.68 nA to 9.1 nA. The design note that counted 1.9 pF is corrected.
     - startup bench: 40.4 us at worst (ss_hot) and 26.4 us at ss_cold, 21.4 us to 38.9 us at the crossings, 26.5 us in the low-gmin run.
   * - R5
     - Noise 8.68 nA at (10, 100) mV, tt, against the 3 nA stretch row.
     - stretch
     - Out of reach after three recorded attempts (design notes, input noise). DR10's row above is corrected: IG's and I4's sources, M3 and M4 give 62 % of the noise power on the extracted core.
     - noise bench: 7.78 nA to 8.63 nA. Listed in signoff/pending.
   * - CR1
     - At ff, 1.14 V, 85 C, P1, the gain error reads -18.2 % and 7 of 30 mismatch samples exceed 20 % (gain10, seed 1), because the level shift falls to 34 mV there (rhigh is low at bcs and 85 C) and M3 and M4 leave saturation.
     - serious
     - None in this change. A doubled RS fixed the point (-9 %) but left M42, MX1c and M3c 120 mV to 177 mV short at ss_cold. A shift that grows with temperature, or a shorter K stack, is the way on.
     - gain bench at ff_hot_low: 10.51 % with the extracted core after the level shift and cascode change of D1. The gain_law_mismatch row runs 30 samples at tt and ff_hot_low: 15.52 % at worst.
   * - CR2
     - The core loop's DC gain fell 14 dB to 23 dB at every corner (33.4 dB at tt against 56.0 dB).
     - serious
     - None in this change, see R1. The gain law holds.
     - core_loop_dc_gain row, a listed miss.
   * - CR3
     - Core loop margin 46.6 deg at ff_cold, and 44.0 deg with 10 fF more on d3i.
     - serious
     - CC on G (R2). The extracted d3i is part of the run.
     - stability bench: 46.4 deg at ff_cold with the extracted core, with CC at about 25 fF since D3.
   * - CR4
     - The sink MNX2 sits in triode at low VB1 (-70 mV of margin at ff, 1.14 V, 85 C), 11 % short of MX1, 0.19 mV of S1 offset there.
     - minor
     - None: in weak inversion the sink needs about 4 UT whatever its size, and VB1 is one VGS4 above VC1. Listed.
     - headroom run, listed in signoff/pending.
   * - CR5
     - The bias replica's drain offset rose from 1.1 mV to 2.6 mV at ff, 1.14 V, 85 C, P1.
     - minor
     - The replica was resized afterwards (R1, R3).
     - gain bench: 1.56 mV at ff_hot_low.
   * - CR6
     - The headroom run missed its own 50 mV at every corner, and signoff/pending did not list it, while it still listed the closed crossing at 41.9 deg.
     - minor
     - The replica's cascoded diode is gone, and the remaining misses are listed. The crossing's row is removed.
     - headroom run, signoff/pending.
   * - CR7
     - Gain spread and noise eroded slightly (sigma/mean 0.0369 to 0.0396, noise 8.68 nA to 9.02 nA on the schematic).
     - minor
     - Recorded. On the extracted core the gain spread reads 0.0304 (DR5).
     - gain_mismatch and noise rows.
   * - D1
     - Gain error -19.9 % at ff, 1.14 V, 85 C, P1, and 4 of 10 mismatch samples over 20 % there, because the level shift fell to 34 mV at the bcs resistor corner and M3 and M4 left saturation, and the 1 um cascodes saw unequal drains.
     - serious
     - The cascode gates M3c and M4k on VG0, so d3i and D4 sit one cascode VGS below G's rest level at every corner. M4k's drain N4 takes I4 and sets VB1 through RS (about 8.7 MOhm), which carries 40 nA to 100 nA from MB and RP, a current that rises with temperature and does not follow the resistor corner. The cascode row is drawn common-centroid, D KK C KK C KK D.
     - gain bench at ff_hot_low: P1 -10.51 %, gain law 10.51 %. gain_law_mismatch row: every one of 30 samples within 13.90 % at tt and 15.52 % at ff_hot_low. S1 within 0.20 mV of the VC1 pin at VC1 = 10 mV at every corner, but 0.32 mV to 0.54 mV off at VC1 = 100 mV (s1_offset row, listed in signoff/pending). ``make headroom``: M3 at least 53.7 mV and M4 61.0 mV at every corner and crossing (schematic). Longer cascodes (2 um) did not hold the core loop's margin (design notes).
   * - D2
     - The VC1 pin carries 4.9 uA to 5.3 uA, which its 100 Ohm source turns into -4.6 % to -5.0 % of gain at P1 to P3.
     - serious
     - Not fixed. A series-composite M4 at M3's W/L carrying IG left S1 1.88 mV off its pin at tt, and 5.5 % wider between -0.78 mV and +0.56 mV over the corners (design notes, series-composite M4). M4 stays three times M3 at three times IG.
     - gain bench: the VC1 pin carries 4.9 uA to 5.2 uA at VC1 = 10 mV and up to 10.3 uA at VC1 = 100 mV (ss_cold), a listed miss (vc1_pin_current). S1 offset sigma 0.249 mV at tt and 0.245 mV at ff_hot_low (gain bench, 30 samples).
   * - D3
     - X's offset sigma 1.03 mV to 1.10 mV at ff, 1.14 V, 85 C, so P3 spreads from -30.4 % to +2.5 %, because M28 was half of M27 and the PMOS mirror 2 to 1.
     - serious
     - M28 equal to M27 at equal current, both 64u/8u (512 um2), interdigitated D A BB AA BB A D, the conveyor mirror MPX, MPY and MPZ at 12.8u/3.2u (41 um2), and CC on G cut to about 25 fF to give back the bandwidth that the larger mirror took (design notes, X offset spread).
     - gain bench, 30 samples: X offset sigma at P3 0.336 mV at tt and 0.289 mV at ff_hot_low (x_offset_mismatch row, at most 0.35 mV), every sample's gain law within 13.90 % and 15.52 %. bandwidth 1.042 MHz at ss_hot, core loop margin 46.4 deg at ff_cold. The cost is M27's drain room, which M28's VGS sets: 14.9 mV at ss_hot and -32.4 mV at ff, 1.14 V, 85 C (headroom run), and X's systematic offset at P3 there, 1.35 mV against 0.36 mV before (gain bench, schematic).
   * - D4
     - The headroom run left out the conveyor, the cancellation replica and the OTA, and MJ1c (-154 mV), MPXC (-99 mV) and MIXc (-85 mV) sat in deep triode at ff, 1.14 V, 85 C.
     - serious
     - Every biased device of the six leaves is in the headroom run. The conveyor cascodes take their gate from vbx, a level shift below DX set by a follower and a weak-inversion diode on one source, and the DX and DY start-up injectors lost their cascodes. MP2 is a plain diode, as in the bias replica.
     - ``make headroom`` (schematic): MPXC -48.9 mV at ff, 1.14 V, 85 C, the rest of the conveyor and the cancellation replica above 46 mV. What remains below 50 mV is listed in signoff/pending with its figure (headroom).
   * - D5
     - out_of_reach of core_loop_dc_gain named sentences, not files, and the spec check printed an error line.
     - serious
     - Three committed records, doc/records/core_loop_dc_gain_1.md to _3.md, each with the change, the run and its figure.
     - stability bench: 29.8 dB (ss_hot) to 38.6 dB (ff_cold), out of reach and listed in signoff/pending. The spec check reads the three files.
   * - E1
     - The VC1 pin carries 4.9 uA to 5.3 uA at VC1 = 10 mV, -4.8 % of gain at P1, and up to 10.3 uA at VC1 = 100 mV, where the bias replica's M4r returns a quarter of I1.
     - serious
     - M4 and M4k equal to M3 and M3c at I4 = IG, and a copy of the replica's triode pair (M1p1, M1p2) on the VC1 pin, which sinks there what M4r returns. The level shift current is VG0 less one VGS4 across RP, so N4 sits near VG0 plus VC1, and a small copy of the replica's current trims M4's at VC1 = 100 mV. M3 and M4 went to 72u/2.5u and the IG and I4 sources to 432 um2 for the gain spread, with CC at about 75 fF (design notes, margins and control steps).
     - gain bench: VC1 pin 1.38 uA to 1.47 uA at every corner, S1 within 0.095 mV of its pin at tt, ss_cold, ss_hot and ff_cold and 0.418 mV at ff_hot_low (s1_offset listed, three records). Gain law 9.6 % at worst (ff_hot_low), 8.3 % at the locked corners. gain10 bench: gain spread 0.0447 over 30 samples at tt (0.0527 with M3 and M4 at 150 um2), M27 at least 2.87 uA. Gain law in every one of 30 samples: 14.8 % at tt and 17.7 % at ff_hot_low.
   * - E2
     - After VC1 steps from 10 mV to 100 mV, S1 lags its pin by 30.7 mV at 1 us and by 1 mV until 15.5 us (ss_hot); after VC2 falls to 10 mV, X is 57 % to 76 % of the new pin value off 5 us after the edge.
     - serious
     - VB1's decoupling CB cut to about 0.1 pF and CS to about 0.6 pF, so that VB1 moves with N4 and the shift's charge stays on CS. The cancellation's output mirror MO2 at 2 um on its diode's gate without a filter, so it turns off within microseconds when VC2 falls.
     - control_step bench: 0.12 % (ff_cold) to 1.37 % (ff_hot_low) 5 us after each edge, both pins and both directions, at the five corners. function bench: recovery 1.07 us (ss_cold) to 2.34 us (ss_hot), tracking error 9.8 % at worst (ff_hot_low).
   * - E3
     - N4 rises one for one with VC1 and sits 0.41 V to 0.66 V above VB1, leaving M42 47 mV and MX1c 75 mV of VDS at ss_hot, P5; the documents said the shift does not follow the resistor corner.
     - serious
     - The level shift current comes from MB, a follower from VG0 at about M4's current density, with RP of the same rhigh as RS, so the shift is VG0 less one VGS4 and N4 sits near VG0 plus VC1. The README no longer says that the shift ignores the resistor corner.
     - ``make headroom`` (schematic): M41 and M42 above 50 mV at every corner and crossing, MX1c 28.2 mV at ss_hot; the sinks MNX2 and MF2S fall below 50 mV where VB1 and VB2 are low, and M4k reads -78.3 mV at ff, 1.14 V, 85 C with VC1 = 10 mV, all listed in signoff/pending.
   * - E4
     - M27's VDS is M28's VGS, 108 mV and 93 mV at ff_hot_low, P3, against a VDSAT near 137 mV, and X sits 1.35 mV above its pin there, hidden by X's higher impedance.
     - serious
     - M28's drain d28 is lifted above its gate VB2 by a 4u/4u follower from DY at 1 uA, with about 1 pF from DY to VB2, so that M27c and M28k on one gate put d27i and d28 level and both devices gain drain room. The layout draws M27 and M28 D AA BB BB AA D.
     - gain bench: X against the VC2 pin at P3 within 0.15 mV at every corner (x_offset_p3). X offset sigma over 30 samples: 0.316 mV at tt and 0.322 mV at ff_hot_low.
   * - E5
     - model_agreement compares the model only at the conveyor block run's own points.
     - serious
     - The model bench also predicts the gain at (25, 85), (60, 12), (12, 45) and (85, 30) mV, which no block run measures, and compares it with the channel on transistors. The conveyor block run covers a grid of VC1 and VC2, and the model interpolates between the runs.
     - model bench: model_offgrid 0.0037 dB to 0.0115 dB (ff_cold) and model_agreement 0.0022 dB to 0.0122 dB (ff_cold) at the five corners, from `make model-grid`.
   * - F1
     - Start-up 62.9 us at ss_cold once the bias sink cannot pull IBIAS below VSS.
     - serious
     - RF on VBPF cut to about 150 kOhm.
     - startup bench: 41.7 us at worst (ss_hot), 26.6 us at ss_cold.

The other cases of that review held: the new loop of M4, RS, CS and VB1 keeps 97 deg to 134 deg of margin at six corners and both ends of VC1, control steps recover within 1.2 us to 2.1 us (1.07 us to 2.34 us in the function bench after the work on E2), start-up holds at every corner and crossing also with gmin lowered, and a DC photocurrent of 0.5 uA adds at most 0.15 mV at S1.

The crossing run's results with the extracted core after the work on E1 to E5 (``make crossings``): gain error 8.00 % at ss, 1.32 V, -40 C, 9.60 % at ff, 1.14 V, 85 C, 6.61 % with slow passives and 8.57 % with fast passives, TIA phase margin at least 65.2 deg, core loop phase margin at least 46.3 deg (fast passives), start-up 23.9 us to 42.6 us. The lowered-gmin start-up at ss_cold (``make low-gmin``, extracted core) reads 24.0 us. Before that work, and run after M27, M28 and the conveyor mirror grew: gain error 10.37 % at ss, 1.32 V, -40 C, 10.51 % at ff, 1.14 V, 85 C, 7.25 % with slow passives and 10.18 % with fast passives, TIA phase margin at least 69.2 deg, core loop phase margin at least 46.3 deg (fast passives), start-up 21.4 us to 38.9 us with every conveyor live. The lowered-gmin start-up at ss_cold (``make low-gmin``, extracted core) reads 26.5 us with every conveyor live.
