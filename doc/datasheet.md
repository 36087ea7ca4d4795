# rhimir receiver channel datasheet

rhimir amplifies the photocurrent of an industrial photoelectric sensor's photodiode by a gain that you set with two control voltages, and turns it into a voltage on a 2 pF load. It is built in IHP SG13G2 with sg13_lv devices, rppd and rhigh resistors and cap_cmim capacitors, and runs from 1.2 V.

Each figure in this datasheet names the run that made it and says whether it comes from the extracted core (the drawn rhimir_core, extracted, with the other leaf cells as transistor schematics and estimated wire loads), from the schematic, or from the Python model. The sign-off run is `signoff run signoff/rhimir.toml`, the run that CI makes. Its corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V, 85 C), ff_cold (1.32 V, -40 C) and ff_hot_low (ff, 1.14 V, 85 C), each with the matching resistor, capacitor and HBT corner of the kit.

## Design

Two triode devices, M1 and M2, share one gate G. The core loop holds M1's drain S1 at VC1, and a first-generation current conveyor holds M2's drain X at VC2. A signal current into S1 sets G, and M2 then carries VC2/VC1 times as much, because a triode device's transconductance is beta VDS. The conveyor's follower M27 passes M2's current through a PMOS mirror to the transimpedance stage (TIA), whose 50 kOhm rppd feedback resistor turns it into OUT.

```
                 VDD (photodiode cathode)
                  |
  IBIAS --> [rhimir_bias] --IG--> G        VG0 --> [rhimir_replica] --(I1 - IG)--> S1
                  |                |                      |
                  |                |                      +--(I2 - Imin)--> X
  IN --[rhimir_frontend: Riso]--> S1 --M3 stack--> G      |
                                   |               |      |
                                   M1 ---- G ---- M2 --- X --M27--> DX --[rhimir_conveyor]--> Z
                                   |                                                          |
                                  VSS           VC1 (M4 stack), VC2 (M28)    [rhimir_ota + rhimir_tia_fb] --> OUT (2 pF)
```

| block | what it does |
|---|---|
| rhimir_bias | mirrors IBIAS into IG (M3's current, 1.5 uA), I4 (M4's current, 4.5 uA) and the TIA's bias, makes VG0 and VREF, and makes the level-shift current (40 nA to 100 nA) that sets VB1 below N4 |
| rhimir_frontend | the input resistor Riso from IN to S1, VB1's decoupling, and RS with CS between N4 and VB1 |
| rhimir_core (drawn) | M1 and M2, the saturated pair M3 and M4 (M4 three times M3, at three times its current) with one cascode each, both cascode gates at VG0, and the equal conveyor pair M27 and M28 with their cascodes |
| rhimir_replica | the bias replica, which sets G for every VC1, and the cancellation replica, which removes M2's amplified DC current down to a floor Imin of 6 uA |
| rhimir_conveyor | the PMOS mirror from M27's drain DX to the output Z, and its start-up currents |
| rhimir_ota, rhimir_tia_fb | the two-stage Miller OTA and its feedback, Rf = 50 kOhm with Cf = 0.55 pF |

The drawn core is 88.9 um by 41.1 um. M1 and M2 are single-finger islands between dummies, M3 and M4 share a row of 10 um fingers with M3's six at the centre and M4's eighteen split evenly on both sides, M27 and M28 a second row in their 2 to 1 ratio, and a substrate tie ring runs around the cell (`make layout`, doc/rhimir_core_layout.png from scripts/layout_png.py).

![drawn core](rhimir_core_layout.png)

## Pins

| pin | direction | what to connect |
|---|---|---|
| VDD | supply | 1.14 V to 1.32 V |
| VSS | supply | ground |
| IBIAS | input | 2 uA drawn out of the pin to VSS by an external reference |
| VC1 | input | 10 mV to 100 mV, from a source of at most 100 Ohm |
| VC2 | input | 10 mV to 100 mV, from a source of at most 100 Ohm |
| IN | input | photodiode anode, up to 2 pF, cathode at VDD |
| OUT | output | VREF - Rf Iz into 2 pF, near 0.3 V at rest |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.14 V to 1.32 V |
| temperature | -40 C to 85 C |
| bias current | 2 uA |
| control voltages | 10 mV to 100 mV each, VC2/VC1 from 0.1 to 10 |
| photodiode | 2 pF with 1 GOhm of leakage, cathode at VDD |
| load | 2 pF on OUT |
| signal | 10 kHz class photocurrent, 0.2 uA amplitude at +20 dB for the THD figure |

## Normal operation

You set the gain with VC2/VC1. The table gives the current gain at the plan's control points, from the gain bench of the sign-off run (extracted core), as the current into the TIA per ampere of photocurrent at 10 kHz. Its error against VC2/VC1 is largest at the ends of the range, where the device at 100 mV has a transconductance below beta VDS as its drain end nears pinch-off, and where the loop error and S1's offset weigh most, at VC1 = 10 mV (see the model below). Drive the control pins from sources of low resistance: VC1 carries M4's 4.5 uA, so 100 Ohm moves S1 by 0.45 mV, 4.5 % of the gain at VC1 = 10 mV, and VC2 carries about 1.5 uA.

| point | VC1 (mV) | VC2 (mV) | VC2/VC1 | tt | ss_cold | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|---|---|---|---|
| P1 | 10 | 100 | 10 | 8.900 | 8.837 | 8.816 | 8.836 | 8.012 |
| P2 | 10 | 30 | 3 | 2.796 | 2.809 | 2.746 | 2.837 | 2.502 |
| P3 | 10 | 10 | 1 | 0.970 | 0.970 | 0.946 | 0.993 | 0.864 |
| P4 | 33.3 | 10 | 0.3 | 0.309 | 0.306 | 0.305 | 0.314 | 0.301 |
| P5 | 100 | 30 | 0.3 | 0.313 | 0.315 | 0.309 | 0.321 | 0.311 |
| P6 | 100 | 100 | 1 | 0.992 | 0.989 | 0.988 | 0.995 | 0.989 |
| P7 | 30 | 100 | 3.33 | 3.122 | 3.075 | 3.130 | 3.075 | 3.050 |
| (100, 10) | 100 | 10 | 0.1 | 0.109 | 0.109 | 0.107 | 0.112 | 0.108 |

The transimpedance from IN to OUT is this gain times Rf, 444 kOhm at +20 dB and tt (response bench, make plots).

## Electrical characteristics

Worst means the worst of the five corners, from the sign-off run that CI made on this design. The limits are the specification's; the last three rows are the project's own. The gain law at ff_hot_low has the least margin of the channel, 0.12 %.

| characteristic | condition | limit | worst | where | source and run |
|---|---|---|---|---|---|
| gain error against VC2/VC1 | ratios 0.3 to 10, P1 to P7 | at most 20 % | 19.9 % (11.8 % at the four locked corners, 11.0 % at tt) | ff_hot_low | extracted core, gain bench, sign-off run |
| -3 dB bandwidth | +20 dB, 2 pF photodiode | at least 1 MHz | 1.18 MHz (1.56 MHz at tt, 2.20 MHz at ff_cold) | ss_hot | extracted core, bandwidth bench, sign-off run |
| THD | 0.2 uA at 10 kHz, +20 dB | at most 1 % | 0.28 % (0.22 % at tt) | ff_cold | extracted core, thd bench, sign-off run |
| TIA phase margin | P1 to P7 | at least 55 deg | 69.0 deg | ff_hot_low | extracted core, stability bench, sign-off run |
| core loop phase margin | P1 to P7 | at least 45 deg | 47.4 deg | ff_cold | extracted core, stability bench, sign-off run |
| supply current | maximum gain, tt | at most 60 uA | 52.4 uA | tt | extracted core, supply bench, sign-off run |
| gain spread at ratio 10 | 30 mismatch samples, tt | sigma/mean at most 0.05 | 0.0298 | tt | extracted core, gain10 bench, sign-off run |
| tracking across a control step | transient | at most 20 % | 19.0 % (10.3 % at tt) | ff_hot_low | extracted core, function bench, sign-off run |
| start-up from a supply ramp | 0 V to VDD in 10 us | at most 50 us | 44.2 us | ss_hot | extracted core, startup bench, sign-off run |
| model against transistors | gain at five ratios | at most 0.5 dB | 0.012 dB | ff_cold | model and extracted core, model bench, sign-off run |
| gain error at ratio 0.1 (stretch) | (100, 10) mV | at most 20 % | 12.3 % | ff_cold | extracted core, gain bench, sign-off run |
| input noise, 1 kHz to 1 MHz (stretch) | +20 dB | at most 3 nA | 8.58 nA, missed (8.14 nA at tt) | ff_cold | extracted core, noise bench (.noise), sign-off run |
| core loop DC gain | least over P1 to P7 | at least 40 dB | 23.4 dB, missed (33.9 dB at tt) | ff_hot_low | extracted core, stability bench, sign-off run |
| M27 current in every mismatch sample | ratio 10, 30 samples, tt | at least 2.5 uA | 3.94 uA | tt sample 21 | extracted core, gain10 bench, sign-off run |
| THD in every mismatch sample | +20 dB, 30 samples, tt | at most 1 % | 0.37 % | tt sample 21 | extracted core, thd bench, sign-off run |

## Curves

The three plots below come from `make plots`, which runs the gain, response and noise_density benches of runs/datasheet.toml at the five corners (extracted core, into build/datasheet/plots) and then scripts/plot_gain.py, scripts/plot_response.py and scripts/plot_noise.py. They repeat the sign-off run's figures (the same benches and decks on the same netlists): 19.9 % worst gain error, 1.18 MHz at ss_hot, 7.61 nA to 8.58 nA of input noise.

![gain against VC2/VC1](rhimir_gain.png)

![frequency response at +20 dB](rhimir_response.png)

![input noise density at +20 dB](rhimir_noise.png)

| corner | -3 dB at +20 dB | OUT/IN at 10 kHz | input noise, 1 kHz to 1 MHz | noise density at 10 kHz |
|---|---|---|---|---|
| tt | 1.56 MHz | 444 kOhm | 8.14 nA | 20.5 pA/rtHz |
| ss_cold | 1.69 MHz | 481 kOhm | 8.48 nA | 21.6 pA/rtHz |
| ss_hot | 1.18 MHz | 489 kOhm | 7.61 nA | 19.5 pA/rtHz |
| ff_cold | 2.20 MHz | 393 kOhm | 8.58 nA | 20.6 pA/rtHz |
| ff_hot_low | 1.43 MHz | 363 kOhm | 7.74 nA | 17.5 pA/rtHz |

## Limits of use

These come from `make characterise`, which runs the input_range, dc_tolerance, control_pins and no_bias benches of runs/datasheet.toml at the five corners with the extracted core (build/datasheet/characterise). The decks take each operating point from a 100 us transient, because Newton's method at ss_cold can land on a false state with S1 and X off their pins. The gains are at P1 (10, 100) mV, P2 (10, 30) mV, P3 (10, 10) mV and P4 (33.3, 10) mV.

### Input range and output swing

The largest 10 kHz input amplitude for at most 1 % THD on OUT, and OUT's peak swing there, found in quarter-octave steps (input_range bench, scripts/input_range.py). The limit sits between two steps at most 19 % apart, because THD jumps when OUT or M27 clips.

| gain | tt | ss_cold | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|---|
| 10 | 0.67 uA, 295 mV | 0.50 uA, 239 mV | 0.46 uA, 222 mV | 0.58 uA, 227 mV | 0.72 uA, 258 mV |
| 3 | 2.03 uA, 280 mV | 1.88 uA, 286 mV | 1.68 uA, 253 mV | 1.90 uA, 239 mV | 1.91 uA, 216 mV |
| 1 | 2.46 uA, 119 mV | 3.15 uA, 166 mV | 1.75 uA, 92 mV | 3.16 uA, 139 mV | 1.32 uA, 52 mV |
| 0.3 | 6.71 uA, 104 mV | 8.78 uA, 147 mV | 5.10 uA, 87 mV | 8.61 uA, 122 mV | 5.31 uA, 73 mV |

At gains 1 and 0.3, VC2 is 10 mV, M2's current is below Imin, the cancellation is off and M27 rests on M2's own few microamperes, so the follower cuts off on the negative half wave before OUT reaches its swing. If you need a large signal at low gain, raise VC2 and VC1 together.

### DC photocurrent

The largest DC photocurrent at which OUT/IN at 10 kHz stays within 1 dB of its value with no DC current, in half-octave steps (dc_tolerance bench, scripts/dc_tolerance.py). The cancellation is open loop, so a DC photocurrent is amplified like the signal and moves M27's rest current and OUT.

| gain | tt | ss_cold | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|---|
| 10 | 0.64 uA | 0.545 uA | 0.346 uA | 0.909 uA | 0.642 uA |
| 3 | 1.82 uA | 1.64 uA | 1.29 uA | 2.57 uA | 2.57 uA |
| 1 | 4.83 uA | 5.45 uA | 2.56 uA | 8.31 uA | 3.64 uA |
| 0.3 | 15.1 uA | 20.6 uA | 8.59 uA | 29.4 uA | 11.2 uA |

Keep the ambient photocurrent below 0.35 uA at +20 dB, or lower the gain.

### Control pins outside 10 mV to 100 mV

The current gain, whether S1 and X stay within 5 mV of their pins, and OUT at rest, over the five corners (control_pins bench). Nothing is damaged in these cases; the gain law simply stops holding.

| (VC1, VC2) mV | current gain | S1 and X held | OUT at rest |
|---|---|---|---|
| (0, 10) | 0.245 to 1.53 | yes | 0.02 V to 0.31 V |
| (5, 10) | 1.4 to 1.88 | yes | 0.40 V to 0.52 V |
| (150, 10) | 0.0738 to 0.0813 | yes | 0.40 V to 0.52 V |
| (300, 10) | 0.0486 to 0.0672 | yes, S1 up to 4.2 mV off at ss_cold | 0.40 V to 0.53 V |
| (0, 100) | 0.0074 to 0.395 | X 13 mV to 47 mV low | 0.00 V to 0.01 V |
| (5, 100) | 13.3 to 16.8 | yes | 0.00 V to 0.37 V |
| (150, 100) | 0.684 to 0.72 | yes | 0.28 V to 0.44 V |
| (300, 100) | 0.451 to 0.595 | yes | 0.28 V to 0.45 V |
| (10, 0) | 1.38e-6 to 0.0981 | yes | 0.56 V to 0.66 V |
| (10, 5) | 0.449 to 0.513 | yes | 0.49 V to 0.59 V |
| (10, 150) | 11.6 to 12.8 | yes | 0.21 V to 0.42 V |
| (10, 300) | 15.1 to 19.7 | yes, X up to 3.0 mV off | 0.17 V to 0.39 V |
| (100, 0) | 6.34e-7 to 0.0127 | yes | 0.56 V to 0.66 V |
| (100, 5) | 0.0551 to 0.058 | yes | 0.49 V to 0.59 V |
| (100, 150) | 1.37 to 1.43 | yes | 0.28 V to 0.47 V |
| (100, 300) | 1.67 to 2.17 | yes | 0.29 V to 0.45 V |

With VC1 at 0 mV or 5 mV, M1 has almost no drain voltage, the amplified DC current and the gain grow, and at high VC2 OUT goes to ground. With VC2 at 0 mV the output is off. Keep VC1 at 10 mV or more.

### No bias current

A supply ramp at (10, 100) mV with IBIAS at 0 A, averaged over 200 us to 300 us (no_bias bench). "Reference off" leaves the fixture's 100 MOhm on IBIAS; "pin open" raises it to 1 TOhm.

| case | figure | tt | ss_cold | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|---|---|
| bias on | supply current | 52.4 uA | 55.6 uA | 48.8 uA | 57.3 uA | 50.8 uA |
| bias on | OUT | 0.303 V | 0.318 V | 0.226 V | 0.416 V | 0.262 V |
| bias on | current gain | 8.9 | 8.84 | 8.82 | 8.84 | 8.01 |
| reference off | supply current | 1.35 uA | 0.875 uA | 1.22 uA | 1.63 uA | 2.01 uA |
| reference off | OUT | 0.598 V | 0.570 V | 0.568 V | 0.659 V | 0.525 V |
| reference off | current gain | 2.36 | 1.23 | 1.98 | 2.15 | 1.07 |
| pin open | supply current | 1.18 uA | 0.77 uA | 1.05 uA | 1.46 uA | 1.85 uA |
| pin open | OUT | 0.597 V | 0.231 V | 0.561 V | 0.662 V | 0.322 V |
| pin open | current gain | 0.401 | 0.00529 | 0.634 | 0.352 | 0.707 |

Without the bias current the channel draws about 1 uA to 2 uA and its gain is undefined. Treat OUT as invalid until IBIAS is on and the start-up time has passed.

## The model

model/ is a Python model (numpy, scipy) of the channel. It reads like its equations, one file a concern:

| file | what it computes |
|---|---|
| model/triode.py | the triode gain law gm2/gm1 = (beta2/beta1)(VDS2/VDS1) c(VDS2)/c(VDS1) with c(VDS) = 1 - (VDS/VK)^m, and the DC current beta (VOV - n VDS/2) VDS |
| model/loop.py | the core loop's share S(f) of a current into S1, a two-pole low-pass with S0 = T0/(1+T0), f0 and Q, and the loop error 1 - S0 |
| model/gain.py | the channel's gain A = (gm2/gm1) abs(S) aX with VDS1 = VC1 + VOS1 and VDS2 = VC2 + VOS2, and its response as three two-pole sections (core loop, conveyor, TIA) |
| model/noise.py | the input noise integrated from .noise's density over 1 kHz to 1 MHz, and the SNR of a photocurrent with its own shot noise |
| model/blocks.py | the block runs that give the parameters, and the parameter file |
| model/grid.py, model/snr.py | the fine control grid and the SNR over the photocurrent range |

The parameters come from three short block runs under benches/model that the model bench makes at the same corner, on the corner's models and cells: the triode pair alone (benches/model/triode.sp, gm and current against VG and VDS), the core loop with a test current into S1 (benches/model/core_loop.sp, G's operating point, S1's offset and the gate's response at seven values of VC1), and the conveyor with a test current into X (benches/model/conveyor.sp, X's offset, its impedance, M27's share, the mirror's gain and the TIA's transimpedance). No block run drives the photodiode input. The bench then runs the whole channel's gain at P1, P2, P3, P4 and (100, 10) mV on transistors and prints model.gain_error_max_db.

### Agreement with the transistors

The model bench's figure is the largest difference between the model's gain and the whole channel's on transistors (extracted core) at P1, P2, P3, P4 and (100, 10) mV. Runs: `signoff sim signoff/rhimir.toml model --corner C` at each corner, made by `make model-grid`.

| corner | model against transistors (limit 0.5 dB) |
|---|---|
| tt | 0.0037 dB |
| ss_cold | 0.0065 dB |
| ss_hot | 0.0024 dB |
| ff_cold | 0.012 dB |
| ff_hot_low | 0.0031 dB |

### Fine control grid

`make model-grid` runs the model bench at each corner and then the model over VC1 and VC2 from 10 mV to 100 mV in 1 mV steps, 8281 points a corner, writing build/model/grid_CORNER.csv. The figures below are the model's; the core loop's terms are interpolated in VC1 between its seven block-run points, and the conveyor's in VC2 between its seven points at VC1 = 10 mV.

| corner | worst gain error, ratios 0.3 to 10 | worst gain error, whole grid | points over 20 % | bandwidth at (10, 100) mV | least bandwidth, whole grid |
|---|---|---|---|---|---|
| tt | -11.0 % at (10, 100) mV | -11.0 % at (10, 100) mV | 0 | 1.64 MHz | 0.56 MHz at (10, 10) mV |
| ss_cold | -11.7 % at (10, 100) mV | -11.7 % at (10, 100) mV | 0 | 1.76 MHz | 0.82 MHz at (10, 10) mV |
| ss_hot | -11.9 % at (10, 100) mV | -11.9 % at (10, 100) mV | 0 | 1.23 MHz | 0.39 MHz at (10, 10) mV |
| ff_cold | -11.8 % at (10, 100) mV | 12.4 % at (100, 10) mV | 0 | 2.31 MHz | 0.87 MHz at (10, 10) mV |
| ff_hot_low | -19.9 % at (10, 100) mV | -19.9 % at (10, 100) mV | 0 | 1.49 MHz | 0.40 MHz at (10, 10) mV |

The model's bandwidth at +20 dB reads 4 % to 5 % above the bandwidth bench's (1.56 MHz at tt, 1.18 MHz at ss_hot, extracted core, sign-off run), so read its bandwidths as estimates. Where VC2 is low, M27 carries only M2's own current, 2.6 uA at VC2 = 10 mV against 6 uA above Imin, and the conveyor mirror's pole falls. The model then puts the bandwidth at unity gain, (10, 10) mV, at 0.39 MHz to 0.87 MHz. No transistor bench measures the bandwidth away from +20 dB, and the specification asks for none.

![model grid](model_grid_error.png)

The map is doc/model_grid_error.png, made by `scripts/plot_model_grid.py doc/model_grid_error.png build/model/grid_*.csv` from the model-grid run. Blue is gain below VC2/VC1. At ff_hot_low the band at VC1 = 10 mV is the core loop's error, 6.3 % there, with S1 1.4 mV above VC1 (model bench), because M3 and M4 lose saturation at ff, 1.14 V and 85 C.

### Signal-to-noise ratio

`make model-snr` runs the model bench at each corner, then the whole channel's .noise at five gains (benches/model/noise_density.sp, extracted core), and the model integrates the input-referred density over 1 kHz to 1 MHz (model/noise.py, 0.4 % to 3 % below ngspice's own total, which sums each device's part). The SNR is that of a photocurrent of amplitude Ip with a mean of Ip, as a modulated emitter gives, with its own shot noise: 20 log10((Ip/sqrt(2)) / sqrt(In^2 + 2 q Ip B)). The largest amplitude is taken as the one that puts a 2 uA peak into the TIA, M27's signal margin. Results are in build/model/snr_CORNER.csv.

| VC2/VC1 | input noise tt | ss_cold | ss_hot | ff_cold | ff_hot_low | Ip for 0 dB, tt | Ip for 20 dB, tt | largest Ip and its SNR, tt |
|---|---|---|---|---|---|---|---|---|
| 10 | 8.1 nA | 8.4 nA | 7.6 nA | 8.6 nA | 7.7 nA | 11 nA | 115 nA | 0.2 uA, 24.8 dB |
| 3 | 8.9 nA | 9.2 nA | 8.3 nA | 9.3 nA | 8.7 nA | 13 nA | 126 nA | 0.67 uA, 34.5 dB |
| 1 | 14.6 nA | 14.2 nA | 15.4 nA | 13.8 nA | 16.4 nA | 21 nA | 207 nA | 2 uA, 39.7 dB |
| 0.3 | 38.1 nA | 37.1 nA | 40.4 nA | 35.1 nA | 39.9 nA | 54 nA | 540 nA | 6.7 uA, 41.8 dB |
| 0.1 | 105 nA | 103 nA | 113 nA | 95 nA | 109 nA | 149 nA | 1.49 uA | 20 uA, 42.6 dB |

At low gain the TIA's own noise, referred through the small current gain, sets the floor. Use the highest gain that the signal allows.

## Changes from the original 0.35 um design

rhimir takes its technique from "Voltage-controlled current amplifier based on a resistive mirror in CMOS technology" (master's thesis, University of Montenegro, 2016; the original 0.35 um design). These are the changes and their reasons.

| topic | original 0.35 um design | rhimir | why |
|---|---|---|---|
| supply | 1.3 V (section 5.1) | 1.2 V, 1.14 V to 1.32 V | the kit's sg13_lv devices and the sensor's supply. At 1.14 V the stack under G (M1 at up to 100 mV, M3 and one cascode M3c) has no room for the second cascode of the wide-swing mirrors, so M3 has one cascode and M4's drain is lifted by a level shift (design notes, core bias) |
| currents | IB = 10 uA, about 300 uA from the supply at maximum gain (section 5.3), no photodiode capacitance at the input | 2 uA bias, IG 1.5 uA and I4 4.5 uA, 52.4 uA at maximum gain (supply bench, tt, extracted core, sign-off run), with a 2 pF photodiode | the sensor's current budget of 60 uA. The bandwidth falls from the original's 129 MHz to 1.18 MHz to 2.20 MHz at +20 dB, set by the core loop with the photodiode on S1, the conveyor's mirror and the TIA (model) |
| replica ratio | replica mirror at 1:0.25 and a 1:2 conveyor mirror, so half of the amplified DC current stays in the output stage, k = 0.5 (section 3, figure 3.3, equations 3.5 and 3.6) | bias replica at a quarter of M1, mirrored four times into S1, and cancellation replica at a sixteenth of M2, mirrored sixteen times into X, which leaves a fixed floor Imin = 6 uA in M27 | at ratio 10 half of M2's 30 uA would take 15 uA through M27 and 0.75 V across Rf. A fixed floor keeps M27's rest current and OUT's level the same at every gain. The cost is an open-loop cancellation whose mismatch moves M27's rest current (rows M27 current and THD in every mismatch sample) |
| triode headroom | M1 and M2 of 60/0.35 in the ohmic region, taken as identical (section 3, equations 3.1 to 3.4; table 5.1) | M1 and M2 of two 1.4/1 fingers at about 0.23 V of overdrive and VDS up to 100 mV | the small devices keep S1's capacitance and M1's current low at 2 uA of bias. At 100 mV the drain end nears pinch-off, and gm falls 4.1 % below beta VDS at tt (model, triode run). With S1 sitting 0.58 mV above VC1 (5.5 %, of which 0.45 mV is M4's 4.5 uA across the control source's 100 Ohm), the loop error (2.0 %) and the conveyor (0.4 %), that makes the -11.0 % gain error at P1 (model bench, tt). The model carries this compression, which the original ratio law (equation 3.4) leaves out |

## Open items

The open items stand in signoff/pending, which CI prints on every run. As they stand:

| item | figure | status |
|---|---|---|
| core loop DC gain, at least 40 dB (project's row) | 23.4 dB at ff_hot_low, 30.5 dB at ss_hot, 38.4 dB at ff_cold (sign-off run) | out of reach after three recorded attempts: with one cascode under 1.14 V the resistance at G is set by M3 and M3c. The gain law that it protects holds |
| saturation margin of 50 mV for every biased device (project's item) | level shift sink MNX2 0.7 mV at ss_hot and 38 mV at tt, replica cascodes MI2c 3.9 mV, MQ1c 7.2 mV and M3rc 17 mV at ss_cold, and at ff, 1.14 V, 85 C M3 -37 mV and M4 -46 mV (`make headroom`, schematic) | out of reach after three recorded attempts |
| input noise, at most 3 nA (stretch) | 7.61 nA to 8.58 nA (sign-off run) | out of reach after three recorded attempts: M1, M3 and M4 alone give about 4.4 nA. It gates nothing |

The headroom figures at ff, 1.14 V, 85 C are outside the locked corners, and the gain law there holds with 0.12 % to spare.
