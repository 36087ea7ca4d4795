Design review
=============

The plan of the channel was reviewed before any circuit was drawn, and its faults DR1 to DR12 were fixed in the plan. A second reading of the plan added the cases SR1 to SR3. This table keeps each case, its severity, the fix or the reason for none, the bench or run that covers it, and that run's result now.

Unless a row says otherwise, the result is from the schematic sign-off run ``signoff run signoff/rhimir.toml`` at the four corners tt, ss_cold, ss_hot and ff_cold. No layout is drawn yet, so no result here is from an extracted core. The crossings (ss at 1.32 V and -40 C, ff at 1.14 V and 85 C, slow passives with fast transistors and the reverse) come from ``make crossings``, and the lowered-gmin start-up from ``make low-gmin``, both run once outside CI.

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
     - gain bench: P1 -7.8 %, P5 +6.8 %, P7 -6.2 % at worst (ff_cold). thd: 0.31 % at worst (ff_cold).
   * - DR2
     - Offsets of 0.6 mV to 15 mV at S1 and X, because the diode sides' drains sat 0.2 V from the other sides'.
     - serious
     - Identical cascodes whose gates come from diodes stacked on M4 and M28, so M3's drain sits at VB1 and M27's at VB2. The first cut's followers oscillated and were removed (design notes).
     - gain bench diagnostics, worst over P1 to P7: S1 - VC1 0.84 mV at ss_cold (at VC1 = 100 mV), under 0.04 mV elsewhere. X - VC2 at most 0.38 mV (ss_hot).
   * - DR3
     - Loop error of 7 % to 100 % at P1 to P3, because RG was a few MOhm.
     - serious
     - Two cascodes on M3 (M3c, M3cc) and a cascoded IG source.
     - stability bench: core loop DC gain at least 49.7 dB (ss_hot). gain bench: P3 within 3.4 %.
   * - DR4
     - Bandwidth 0.7 MHz to 0.97 MHz at ss_hot, because CG counted only the gates of M1 and M2.
     - serious
     - M3cc keeps M3's drain off G, M3cc is a single 10 um finger, M1 and M2 are 1 um long, IG is 1.5 uA.
     - bandwidth bench: 1.25 MHz at ss_hot on the schematic. Core loop crossover at P1 1.86 MHz (ss_hot). Not yet run on an extracted core (SR3).
   * - DR5
     - Gain spread sigma 5.5 % at ratio 10, because M4 was a quarter of M3.
     - serious
     - M4 identical to M3 and run at I4 = IG. IG and I4 sources at 192 um2.
     - gain_mismatch row: sigma/mean 0.037 over 30 samples at tt.
   * - DR6
     - Gain 10 % low at VC2 = 10 mV, because M27 carried only 0.52 uA.
     - serious
     - The replica returns I2 - Imin, clipped at zero. Imin is 6 uA (raised for SR1).
     - gain bench: P3 and P4 within 5.7 % (ff_cold).
   * - DR7
     - A drain difference of 0.75 mV at VC1 = 10 mV cuts M27 off in the THD test.
     - serious
     - Each replica drain is held by its own conveyor pair, with stacked-diode cascodes as in the core, sized at 20u/8u for drain room at ff and 85 C. See SR1 for the mismatch budget.
     - thd at every corner: 0.31 % at worst. gain10 mismatch run: M27 at least 3.4 uA.
   * - DR8
     - A conveyor stays at zero current for milliseconds at ss_cold.
     - serious
     - Each conveyor gets a start-up current that never turns off and is balanced between its two sides, so it leaves no offset: 0.25 uA into DX with 0.125 uA into DY, and IG/4 or Imin/16 into both sides of each replica. This departs from the plan's injector that turns off, because a balanced injector needs no sense circuit and cannot be left on by a mistimed threshold.
     - startup bench: 46.9 us at ss_cold with every conveyor live. Low-gmin run at ss_cold: 46.9 us, every conveyor live.
   * - DR9
     - The channel saturates for 1 us to 2 us after a control step while VB1's decoupling recharges.
     - minor
     - VB1 is decoupled with 1.9 pF and recharged by I4 through the M4 diode.
     - function bench: recovery 1.06 us to 1.21 us. tracking error 7.6 % at worst (ff_cold), 5.5 % at tt.
   * - DR10
     - Noise near 6 nA from the replica and IG.
     - minor
     - The IG and I4 gates and the replica output mirrors are low-pass filtered with rhigh and cap_cmim. IG is not degenerated yet.
     - noise bench (stretch): 8.2 nA to 8.96 nA against 3 nA, missed. Listed in signoff/pending.
   * - DR11
     - The OTA's second-stage pole falls to 8 MHz when Iz flows.
     - minor
     - The OTA's NMOS driver carries a fixed 4 uA plus Iz, so its current follows Iz.
     - stability bench: TIA phase margin at least 72.3 deg (ff_cold).
   * - DR12
     - The supply table counted Iz twice.
     - minor
     - Recounted by simulation.
     - supply bench: 49.4 uA at tt.
   * - SR1
     - Mismatch in the open-loop cancellation starves M27, and no row sees it.
     - serious
     - Held: the first 30-sample run gave 1.3 uA in M27. IG and I4 sources, replica mirrors and subtractions four times larger, M27 and M28 at 96 um2 and 48 um2, Imin 6 uA. Two rows of the project's own: M27's current and THD in every mismatch sample.
     - follower_current_mismatch: at least 3.4 uA against 2.5 uA. thd_mismatch: at most 0.54 % against 1 %.
   * - SR2
     - The start-up bench passes when a conveyor never starts, because it settles on OUT's own final value, and it runs only the easy VC2 = 100 mV.
     - serious
     - Held for the plan's bench. The bench runs (10, 100) mV and (10, 10) mV and gives no figure unless Iz exceeds 1 uA, X lies within 3 mV of VC2, the bias replica's drain within 3 mV of VC1, and (at VC2 = 100 mV) the cancellation replica's drain within 3 mV of VC2.
     - startup bench: every conveyor live at every corner, crossing and the low-gmin run. The bench's tests plant each dead branch and see the figure disappear.
   * - SR3
     - The gain row is judged on the schematic core, not the extracted one, and 60 fF of extracted wiring on G would take ss_hot below 1 MHz.
     - serious
     - Not built yet. The core is not drawn. A configuration of kind analog that puts the extracted rhimir_core into the whole channel for the gain, bandwidth and both stability rows at every corner is listed in signoff/pending.
     - none yet
   * - C1
     - Core loop phase margin at the crossing ff, 1.14 V, 85 C.
     - minor
     - None yet. The margin is set by the weak-inversion M3 against the S1 offset (design notes).
     - crossing run: 41.9 deg against 45. Listed in signoff/pending.

The crossing run's other results: gain error 5.1 % to 7.5 %, TIA phase margin at least 69.1 deg, core loop phase margin at least 48.4 deg at the other three crossings, start-up 14.6 us to 33.8 us with every conveyor live.
