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
| rhimir_bias | mirrors IBIAS into IG (M3's current, 1.5 uA), I4 (M4's current, also 1.5 uA) and the TIA's bias, makes VG0 and VREF, and makes the level-shift current, VG0 less one VGS4 across RP, that sets VB1 below N4 |
| rhimir_frontend | the input resistor Riso from IN to S1, VB1's decoupling (0.1 pF), and RS with CS (0.6 pF) between N4 and VB1 |
| rhimir_core (drawn) | M1 and M2, the equal saturated pair M3 and M4 (72u/2.5u each, at IG) with one cascode each, both cascode gates at VG0, and the equal conveyor pair M27 and M28 (512 um2 each) with their cascodes, M28's drain d28 lifted above its gate VB2 |
| rhimir_replica | the bias replica, which sets G for every VC1, the cancellation replica, which removes M2's amplified DC current down to a floor Imin of 5 uA, the copy of the replica's triode pair that sinks the replica's current at the VC1 pin, and the trim of M4's current |
| rhimir_conveyor | the PMOS mirror from M27's drain DX to the output Z (41 um2 a device), its cascodes with their gate a level shift below DX, its start-up currents, and the follower from DY that sets VB2 |
| rhimir_ota, rhimir_tia_fb | the two-stage Miller OTA and its feedback, Rf = 50 kOhm with Cf = 0.55 pF |
| rhimir_ambient | the ambient light servo: MA, a triode sink on S1 beside M1, and the slow integrator that drives its gate from G against VG0 (section Ambient light mode) |

The drawn core is 90.80 um by 55.85 um. M3 and M4 share a row of six 12 um fingers each, every finger an island, as D B A A B B A A B B A A B D, M1 and M2 are single-finger islands between dummies beside the cascode row D K C C K D of M3c and M4k and the conveyor cascodes M27c and M28k as D AA BB BB AA D, M27 and M28 fill the top row with four 16 um fingers each as D AA BB BB AA D, and a substrate tie ring runs around the cell (`make layout`, doc/rhimir_core_layout.png from scripts/layout_png.py).

![drawn core](rhimir_core_layout.png)

## Pins

| pin | direction | what to connect |
|---|---|---|
| VDD | supply | 1.14 V to 1.32 V |
| VSS | supply | ground |
| IBIAS | input | 2 uA drawn out of the pin to VSS by an external reference |
| VC1 | input | 10 mV to 100 mV, from a source of at most 100 Ohm |
| VC2 | input | 10 mV to 100 mV, from a source of at most 100 Ohm |
| IN | input | photodiode anode, 2 pF, cathode at VDD |
| OUT | output | VREF - Rf Iz into 2 pF, near 0.3 V at rest |
| AMB | input | ambient light mode, on at VDD, off at VSS |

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

You set the gain with VC2/VC1. The table gives the current gain at the plan's control points, from the gain bench, `signoff sim signoff/rhimir.toml gain --corner C` at each corner (extracted core, the sign-off run's deck), as the current into the TIA per ampere of photocurrent at 10 kHz. Its error against VC2/VC1 is largest at the ends of the range, where the device at 100 mV has a transconductance below beta VDS as its drain end nears pinch-off, and where the loop error and S1's offset weigh most, at VC1 = 10 mV (see the model below). Drive the control pins from sources of low resistance: VC1 carries 1.38 uA to 1.48 uA at VC1 = 10 mV, M4's current IG (the bias replica's return is sunk at the pin by a copy of its triode pair), so 100 Ohm moves S1 by about 0.15 mV, 1.5 % of the gain at VC1 = 10 mV. VC2 carries M28's current, 2.2 uA to 7.3 uA over the points and corners (gain bench).

| point | VC1 (mV) | VC2 (mV) | VC2/VC1 | tt | ss_cold | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|---|---|---|---|
| P1 | 10 | 100 | 10 | 9.301 | 9.167 | 9.294 | 9.165 | 9.019 |
| P2 | 10 | 30 | 3 | 2.929 | 2.932 | 2.889 | 2.955 | 2.815 |
| P3 | 10 | 10 | 1 | 1.024 | 1.031 | 1.000 | 1.051 | 0.979 |
| P4 | 33.3 | 10 | 0.3 | 0.318 | 0.319 | 0.312 | 0.325 | 0.316 |
| P5 | 100 | 30 | 0.3 | 0.317 | 0.320 | 0.312 | 0.324 | 0.316 |
| P6 | 100 | 100 | 1 | 1.002 | 1.000 | 1.000 | 1.003 | 1.003 |
| P7 | 30 | 100 | 3.33 | 3.183 | 3.133 | 3.203 | 3.126 | 3.191 |
| (100, 10) | 100 | 10 | 0.1 | 0.111 | 0.112 | 0.108 | 0.115 | 0.110 |

The transimpedance from IN to OUT is this gain times Rf, 456 kOhm at +20 dB and tt (response bench, make plots).

## Electrical characteristics

Worst means the worst of the five corners, with the ambient light mode off, from the sign-off run that CI makes (`signoff run signoff/rhimir.toml` on a clean clone at the commit that continued the bias sink linearly below 0 V) or, where the row gives a figure at tt, from `signoff sim signoff/rhimir.toml BENCH --corner C`, one bench and one corner at a time, with the same decks, netlists and seeds (extracted core). The rows from the gain error in every mismatch sample down are the project's own, and the rows above them are the specification's.

| characteristic | condition | limit | worst | where | source and run |
|---|---|---|---|---|---|
| gain error against VC2/VC1 | ratios 0.3 to 10, P1 to P7 | at most 20 % | 9.81 % (7.0 % at tt, 8.3 % at the locked corners) | ff_hot_low | extracted core, gain bench |
| -3 dB bandwidth | +20 dB, 2 pF photodiode | at least 1 MHz | 1.21 MHz (1.63 MHz at tt, 2.29 MHz at ff_cold) | ss_hot | extracted core, bandwidth bench |
| THD | 0.2 uA at 10 kHz, +20 dB | at most 1 % | 0.30 % (0.25 % at tt) | ff_cold | extracted core, thd bench |
| TIA phase margin | P1 to P7 | at least 55 deg | 65.1 deg | ff_hot_low | extracted core, stability bench |
| core loop phase margin | P1 to P7 | at least 45 deg | 47.5 deg (50.6 deg at tt) | ff_cold | extracted core, stability bench |
| supply current | maximum gain, tt | at most 60 uA | 50.7 uA | tt | extracted core, supply bench |
| gain spread at ratio 10 | 30 mismatch samples, tt | sigma/mean at most 0.05 | 0.0447 | tt | extracted core, gain10 bench |
| tracking across a control step | transient | at most 20 % | 10.0 % (7.1 % at tt), recovery 1.07 us to 2.34 us before the servo was added | ff_hot_low | extracted core, function bench |
| start-up from a supply ramp | 0 V to VDD in 10 us, from the end of the ramp until OUT stays within 5 mV of its operating point | at most 50 us | 41.7 us (28.3 us at tt) | ss_hot | extracted core, startup bench |
| model against transistors | gain at five ratios | at most 0.5 dB | 0.0122 dB | ff_cold | model and extracted core, model bench |
| gain error at ratio 0.1 (stretch) | (100, 10) mV | at most 20 % | 15.3 % | ff_cold | extracted core, gain bench |
| input noise, 1 kHz to 1 MHz (stretch) | +20 dB | at most 3 nA | 9.60 nA, missed (9.19 nA at tt) | ff_cold | extracted core, noise bench |
| gain error in every mismatch sample | P1 to P7, 30 samples, tt and ff_hot_low | at most 20 % | 17.9 % | ff_hot_low sample 28 | extracted core, gain bench |
| X offset sigma | P3 (10, 10) mV, 30 samples, tt and ff_hot_low | at most 0.35 mV | 0.322 mV (0.316 mV at tt) | ff_hot_low | extracted core, gain bench |
| S1 against the VC1 pin | P1 to P7 | at most 0.25 mV | 0.405 mV, missed (at most 0.096 mV at the other corners) | ff_hot_low, VC1 = 10 mV | extracted core, gain bench |
| current out of the VC1 pin | P1 to P7 | at most 2 uA | 1.48 uA | ff_hot_low | extracted core, gain bench |
| core loop DC gain | least over P1 to P7 | at least 40 dB | 29.9 dB, missed (33.6 dB at tt) | ss_hot | extracted core, stability bench |
| M27 current in every mismatch sample | ratio 10, 30 samples, tt | at least 2.5 uA | 2.85 uA | tt sample 3 | extracted core, gain10 bench |
| THD in every mismatch sample | +20 dB, 30 samples, tt | at most 1 % | 0.335 % | tt sample 11 | extracted core, thd bench |
| gain error within 10 % (stretch) | ratios 0.3 to 10, P1 to P7 | at most 10 % | 9.81 % | ff_hot_low | extracted core, gain bench |
| settling after a control step | 1 us step of VC1 or VC2, both ways, read 5 us after the edge | at most 2 % of the new pin value | 1.39 % (0.44 % at tt), 1 % reached within 9 us | ff_hot_low | extracted core, control_step bench |
| X against the VC2 pin | P3 (10, 10) mV, no mismatch | within 0.5 mV | 0.148 mV | ss_cold | extracted core, gain bench |
| bandwidth margin | +20 dB | at least 1.2 MHz | 1.21 MHz | ss_hot | extracted core, bandwidth bench |
| supply margin | maximum gain, tt | at most 48 uA | 50.7 uA, missed | tt | extracted core, supply bench |
| model off its block runs | gain at (25, 85), (60, 12), (12, 45), (85, 30) mV | at most 0.5 dB | 0.0115 dB | ff_cold | model and extracted core, model bench |
| start-up at ss and -40 C | 0 V to 1.14 V and to 1.32 V in 10 us, measured as the start-up row above | at most 50 us | 26.6 us (25.7 us at 1.32 V) | ss_cold, 1.14 V | extracted core, startup bench |

### Gain error at P1

P1 (10, 100) mV carries the largest gain error. Its terms, from the gain bench's pin currents and offsets against the pins and the model bench's split of the rest (model and extracted core, `signoff sim signoff/rhimir.toml model --corner C`):

| term at P1 | tt | ff_hot_low |
|---|---|---|
| VC1 pin current across the 100 Ohm source (1.43 uA, 1.48 uA) | -1.41 % | -1.46 % |
| S1 against the VC1 pin (+0.01 mV, +0.40 mV) | -0.12 % | -3.83 % |
| VC2 pin current and X against the VC2 pin (6.38 uA and -0.06 mV, 7.26 uA and +0.07 mV) | +0.58 % | +0.80 % |
| triode compression at VDS2 = 100 mV (rest of the model's mirror ratio) | -4.18 % | -2.76 % |
| core loop error (model's loop share) | -2.04 % | -2.96 % |
| conveyor (model's conveyor gain) | -0.00 % | +0.04 % |
| gain error, gain bench | -6.99 % | -9.81 % |

The terms multiply, and their product differs from the gain bench by the model's 0.0048 dB. The VC1 pin term is the one that moves with your source: with a 10 Ohm source it falls to about 0.5 %.

## Curves

The figures of this section come from runs made before the margins work (M4 three times M3, Imin at 6 uA, the old VB1 level shift) and were not made again for the present circuit; read them as that circuit's.

The three plots below come from `make plots`, which runs the gain, response and noise_density benches of runs/datasheet.toml at the five corners (extracted core, into build/datasheet/plots) and then scripts/plot_gain.py, scripts/plot_response.py and scripts/plot_noise.py. The gain and response benches repeat the gain and bandwidth benches' figures (10.7 % worst gain error, 1.04 MHz at ss_hot), and the noise_density bench's totals lie within 0.2 % of the noise bench's.

![gain against VC2/VC1](rhimir_gain.png)

![frequency response at +20 dB](rhimir_response.png)

![input noise density at +20 dB](rhimir_noise.png)

| corner | -3 dB at +20 dB | OUT/IN at 10 kHz | input noise, 1 kHz to 1 MHz | noise density at 10 kHz |
|---|---|---|---|---|
| tt | 1.36 MHz | 456 kOhm | 8.24 nA | 20.6 pA/rtHz |
| ss_cold | 1.49 MHz | 486 kOhm | 8.50 nA | 21.6 pA/rtHz |
| ss_hot | 1.04 MHz | 509 kOhm | 7.78 nA | 19.6 pA/rtHz |
| ff_cold | 1.86 MHz | 398 kOhm | 8.63 nA | 20.6 pA/rtHz |
| ff_hot_low | 1.21 MHz | 406 kOhm | 8.10 nA | 17.6 pA/rtHz |

## Limits of use

The figures of this section come from runs made before the margins work (M4 three times M3, Imin at 6 uA, the old VB1 level shift) and were not made again for the present circuit; read them as that circuit's.

These come from `make characterise`, which runs the input_range, dc_tolerance, control_pins and no_bias benches of runs/datasheet.toml at the five corners with the extracted core (build/datasheet/characterise). The decks take each operating point from a 100 us transient, because Newton's method at ss_cold can land on a false state with S1 and X off their pins. The gains are at P1 (10, 100) mV, P2 (10, 30) mV, P3 (10, 10) mV and P4 (33.3, 10) mV.

### Input range and output swing

The largest 10 kHz input amplitude for at most 1 % THD on OUT, and OUT's peak swing there, found in quarter-octave steps (input_range bench, scripts/input_range.py). The limit sits between two steps at most 19 % apart, because THD jumps when OUT or M27 clips.

| gain | tt | ss_cold | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|---|
| 10 | 0.60 uA, 270 mV | 0.51 uA, 248 mV | 0.38 uA, 192 mV | 0.58 uA, 232 mV | 0.50 uA, 201 mV |
| 3 | 1.95 uA, 278 mV | 1.68 uA, 259 mV | 1.54 uA, 243 mV | 1.74 uA, 223 mV | 1.38 uA, 173 mV |
| 1 | 2.38 uA, 119 mV | 2.89 uA, 158 mV | 2.01 uA, 109 mV | 2.83 uA, 129 mV | 2.25 uA, 97 mV |
| 0.3 | 6.94 uA, 110 mV | 9.20 uA, 160 mV | 5.78 uA, 99 mV | 8.99 uA, 130 mV | 5.15 uA, 73 mV |

At gains 1 and 0.3, VC2 is 10 mV, M2's current is below Imin, the cancellation is off and M27 rests on M2's own few microamperes, so the follower cuts off on the negative half wave before OUT reaches its swing. If you need a large signal at low gain, raise VC2 and VC1 together.

### DC photocurrent

The largest DC photocurrent at which OUT/IN at 10 kHz stays within 1 dB of its value with no DC current, in half-octave steps (dc_tolerance bench, scripts/dc_tolerance.py). The cancellation is open loop, so a DC photocurrent is amplified like the signal and moves M27's rest current and OUT.

| gain | tt | ss_cold | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|---|
| 10 | 0.458 uA | 0.456 uA | 0.322 uA | 0.91 uA | 0.453 uA |
| 3 | 1.82 uA | 1.29 uA | 1.29 uA | 2.57 uA | 1.83 uA |
| 1 | 5.07 uA | 5.32 uA | 2.56 uA | 7.66 uA | 3.14 uA |
| 0.3 | 15.0 uA | 20.6 uA | 8.94 uA | 29.0 uA | 10.9 uA |

Keep the ambient photocurrent below 0.32 uA at +20 dB, or lower the gain.

### Control pins outside 10 mV to 100 mV

The current gain, whether S1 and X stay within 5 mV of their pins, and OUT at rest, over the five corners (control_pins bench). Nothing is damaged in these cases; the gain law simply stops holding.

| (VC1, VC2) mV | current gain | S1 and X held | OUT at rest |
|---|---|---|---|
| (0, 10) | 0.222 to 0.776 | yes, S1 up to 2.1 mV off at ss_hot | 0.00 V to 0.28 V |
| (5, 10) | 1.69 to 1.95 | yes | 0.40 V to 0.52 V |
| (150, 10) | 0.0744 to 0.0831 | yes | 0.40 V to 0.53 V |
| (300, 10) | 0.052 to 0.0695 | no, S1 21 mV (ff_hot_low) to 76 mV (ss_cold) below its pin | 0.40 V to 0.52 V |
| (0, 100) | 0.0167 to 0.0691 | no, X 10 mV to 32 mV low | 0.00 V to 0.01 V |
| (5, 100) | 16.2 to 17.4 | yes | 0.00 V to 0.35 V |
| (150, 100) | 0.69 to 0.723 | yes | 0.28 V to 0.44 V |
| (300, 100) | 0.476 to 0.605 | no, S1 21 mV to 76 mV below its pin | 0.25 V to 0.43 V |
| (10, 0) | 3.08e-6 to 0.19 | yes, X up to 4.2 mV off at ff_hot_low | 0.54 V to 0.66 V |
| (10, 5) | 0.479 to 0.523 | yes | 0.49 V to 0.59 V |
| (10, 150) | 12.4 to 13.4 | yes | 0.15 V to 0.41 V |
| (10, 300) | 15.3 to 21.0 | yes | 0.05 V to 0.37 V |
| (100, 0) | 3.47e-7 to 0.0232 | yes, X up to 4.5 mV off at ff_hot_low | 0.54 V to 0.66 V |
| (100, 5) | 0.0525 to 0.0596 | yes | 0.49 V to 0.60 V |
| (100, 150) | 1.38 to 1.44 | yes | 0.29 V to 0.47 V |
| (100, 300) | 1.67 to 2.20 | yes | 0.30 V to 0.45 V |

With VC1 at 0 mV or 5 mV, M1 has almost no drain voltage, the amplified DC current and the gain grow, and at high VC2 OUT goes to ground. With VC2 at 0 mV the output is off. At VC1 = 300 mV, N4, which sits a level shift above VB1, leaves the I4 source no room, and S1 falls 21 mV to 76 mV below its pin. Keep VC1 between 10 mV and 150 mV.

### No bias current

A supply ramp at (10, 100) mV with IBIAS at 0 A, averaged over 200 us to 300 us (no_bias bench). "Reference off" leaves the fixture's 100 MOhm on IBIAS; "pin open" raises it to 1 TOhm.

| case | figure | tt | ss_cold | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|---|---|
| bias on | supply current | 57.5 uA | 59.4 uA | 54.6 uA | 61.8 uA | 59.1 uA |
| bias on | OUT | 0.285 V | 0.302 V | 0.197 V | 0.405 V | 0.207 V |
| bias on | current gain | 9.13 | 8.93 | 9.17 | 8.95 | 8.95 |
| reference off | supply current | 1.35 uA | 0.922 uA | 1.22 uA | 1.67 uA | 2.08 uA |
| reference off | OUT | 0.599 V | 0.570 V | 0.567 V | 0.659 V | 0.525 V |
| reference off | current gain | 1.32 | 1.64 | 1.13 | 1.93 | 0.993 |
| pin open | supply current | 1.19 uA | 1.01 uA | 1.07 uA | 1.48 uA | 1.91 uA |
| pin open | OUT | 0.598 V | 0.245 V | 0.561 V | 0.663 V | 0.339 V |
| pin open | current gain | 0.428 | 7.56 | 0.530 | 0.512 | 0.797 |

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
| model/servo.py | the ambient light servo's high-pass corner fc = k wi / (2 pi), with k = gm_A S0' / gm1 and the integrator's constant wi, and the noise that MA and VA add at S1 |

The parameters come from three short block runs under benches/model that the model bench makes at the same corner, on the corner's models and cells: the triode pair alone (benches/model/triode.sp, gm and current against VG and VDS), the core loop with a test current into S1 (benches/model/core_loop.sp, G's operating point, S1's offset and the gate's response at seven values of VC1), and the conveyor with a test current into X (benches/model/conveyor.sp, X's offset, its impedance, M27's share, the mirror's gain and the TIA's transimpedance). No block run drives the photodiode input. The bench then runs the whole channel's gain at P1, P2, P3, P4 and (100, 10) mV on transistors and prints model.gain_error_max_db.

For the ambient light mode the bench also runs rhimir_ambient alone (benches/model/ambient.sp, with S1 held at VC1 and G set so that MA sinks the ambient current, at VC1 = 10 mV and 100 mV and 2 uA to 20 uA), predicts the servo's corner with 10 uA at P1 and P6, and compares it with the -3 dB point of the whole channel with AMB at VDD (benches/model/servo_corner.sp). It prints model.servo_corner_error_pct, judged by the project's row model_servo_corner at most 10 %: 0.44 % to 4.62 % over the five corners, worst at ff_hot_low, in the sign-off run. While the model was built, the bench read 0.97 % at tt (1708 Hz against 1725 Hz at P1, 534 Hz against 538 Hz at P6) and 4.56 % at ff_hot_low (2394 Hz against 2508 Hz at P1), with the servo's input pair at 8u/2u. The model also gives the noise that the mode adds at tt with 10 uA: 10.7 pA/rtHz from MA and VA at P1 and 26.6 pA/rtHz at P6, and a rise of the IG, M3 and M4 noise by 4.94 at P1 and 1.17 at P6. At P6 most of the added noise is VA's 116 nV/rtHz passed on by MA's transconductance (design notes, model of the ambient light servo).

### Agreement with the transistors

The model bench's figure is the largest difference between the model's gain and the whole channel's on transistors (extracted core) at P1, P2, P3, P4 and (100, 10) mV. Runs: `signoff sim signoff/rhimir.toml model --corner C` at each corner, made by `make model-grid`.

| corner | model against transistors at the five block-run points (limit 0.5 dB) | at the four points off the block runs (limit 0.5 dB) |
|---|---|---|
| tt | 0.0048 dB | 0.0065 dB |
| ss_cold | 0.0070 dB | 0.0064 dB |
| ss_hot | 0.0022 dB | 0.0037 dB |
| ff_cold | 0.0122 dB | 0.0115 dB |
| ff_hot_low | 0.0026 dB | 0.0045 dB |

### Fine control grid

The table below is from the model-grid run before the margins work. `make model-grid` on the present circuit reads no point over 20 % at any corner, with a worst gain error over the whole grid of 10.7 % at tt, 12.4 % at ss_cold, 8.1 % at ss_hot, 15.3 % at ff_cold and 10.0 % at ff_hot_low, all at VC1 = 100 mV and VC2 near 10 mV, and a least bandwidth of 0.81 MHz, 1.14 MHz, 0.54 MHz, 1.26 MHz and 0.53 MHz at (10, 10) mV (model, extracted core in the block runs).

`make model-grid` runs the model bench at each corner and then the model over VC1 and VC2 from 10 mV to 100 mV in 1 mV steps, 8281 points a corner, writing build/model/grid_CORNER.csv. The figures below are the model's; the core loop's terms are interpolated in VC1 between its seven block-run points, and the conveyor's in VC2 between its seven points at VC1 = 10 mV.

| corner | worst gain error, ratios 0.3 to 10 | worst gain error, whole grid | points over 20 % | bandwidth at (10, 100) mV | least bandwidth, whole grid |
|---|---|---|---|---|---|
| tt | -8.7 % at (10, 100) mV | 10.9 % at (100, 10) mV | 0 | 1.45 MHz | 0.39 MHz at (10, 10) mV |
| ss_cold | -10.7 % at (10, 100) mV | 12.1 % at (100, 10) mV | 0 | 1.58 MHz | 0.60 MHz at (10, 10) mV |
| ss_hot | -8.3 % at (10, 100) mV | -8.3 % at (10, 100) mV | 0 | 1.09 MHz | 0.28 MHz at (10, 10) mV |
| ff_cold | -10.6 % at (10, 100) mV | 15.2 % at (100, 10) mV | 0 | 2.01 MHz | 0.62 MHz at (10, 10) mV |
| ff_hot_low | -10.5 % at (10, 100) mV | -10.5 % at (10, 100) mV | 0 | 1.28 MHz | 0.38 MHz at (10, 10) mV |

The model's bandwidth at +20 dB reads 5 % to 8 % above the bandwidth bench's (1.36 MHz at tt, 1.04 MHz at ss_hot, extracted core), so read its bandwidths as estimates. Where VC2 is low, M27 carries only M2's own current, 2.6 uA at VC2 = 10 mV against 6 uA above Imin, and the conveyor mirror's pole falls. The model then puts the bandwidth at unity gain, (10, 10) mV, at 0.28 MHz to 0.62 MHz. No transistor bench measures the bandwidth away from +20 dB, and the specification asks for none.

![model grid](model_grid_error.png)

The map is doc/model_grid_error.png, made by `scripts/plot_model_grid.py doc/model_grid_error.png build/model/grid_*.csv` from the model-grid run. Blue is gain below VC2/VC1. The band at VC1 = 10 mV is where the VC1 pin's current, S1's offset and the core loop's error weigh most (terms at P1 above), and red at (100, 10) mV is the conveyor and X's offset at VC2 = 10 mV.

### Signal-to-noise ratio

The figures of this section come from runs made before the margins work (M4 three times M3, Imin at 6 uA, the old VB1 level shift) and were not made again for the present circuit; read them as that circuit's.

`make model-snr` runs the model bench at each corner, then the whole channel's .noise at five gains (benches/model/noise_density.sp, extracted core), and the model integrates the input-referred density over 1 kHz to 1 MHz (model/noise.py, 0.2 % to 3.7 % below ngspice's own total, which sums each device's part). The SNR is that of a photocurrent of amplitude Ip with a mean of Ip, as a modulated emitter gives, with its own shot noise: 20 log10((Ip/sqrt(2)) / sqrt(In^2 + 2 q Ip B)). The largest amplitude is taken as the one that puts a 2 uA peak into the TIA, M27's signal margin. Results are in build/model/snr_CORNER.csv.

| VC2/VC1 | input noise tt | ss_cold | ss_hot | ff_cold | ff_hot_low | Ip for 0 dB, tt | Ip for 20 dB, tt | largest Ip and its SNR, tt |
|---|---|---|---|---|---|---|---|---|
| 10 | 8.2 nA | 8.5 nA | 7.7 nA | 8.6 nA | 8.0 nA | 12 nA | 116 nA | 0.2 uA, 24.7 dB |
| 3 | 8.7 nA | 9.0 nA | 8.1 nA | 9.1 nA | 8.4 nA | 12 nA | 123 nA | 0.67 uA, 34.7 dB |
| 1 | 11.8 nA | 11.2 nA | 12.7 nA | 11.2 nA | 12.2 nA | 17 nA | 167 nA | 2 uA, 41.5 dB |
| 0.3 | 28.0 nA | 25.1 nA | 31.4 nA | 24.6 nA | 27.5 nA | 40 nA | 396 nA | 6.7 uA, 44.5 dB |
| 0.1 | 76 nA | 67 nA | 87 nA | 65 nA | 74 nA | 107 nA | 1.07 uA | 20 uA, 45.4 dB |

At low gain the TIA's own noise, referred through the small current gain, sets the floor. Use the highest gain that the signal allows.

## Ambient light mode

Under daylight or lamps the photodiode carries microamperes of DC photocurrent beneath the signal. With the mode off the channel amplifies that DC like the signal: at +20 dB, 0.6 uA takes OUT to ground. With AMB at VDD, rhimir_ambient removes the DC photocurrent before it is amplified, so OUT keeps its rest up to 20 uA. The gain law under 10 uA holds at tt, ss_cold and ff_cold and is missed at ss_hot and ff_hot_low (below).

The servo is a third triode device, MA (24u/1u), on S1 beside M1. Ambient current lifts G above VG0, the gate level that the bias replica sets. A slow integrator compares G with VG0 and raises MA's gate VA until MA carries the ambient current and G is back near VG0, so M2's current, M27's rest and OUT return to their no-light values. For the signal, the servo is a high-pass, near 1.6 kHz with 10 uA of ambient at VC1 = 10 mV and lower with less ambient. The integrator is a degenerated NMOS pair whose current is divided by 45 into a two-stage Miller integrator with about 10 pF. It draws about 0.4 uA. With AMB at VSS its bias is switched off and VA is held at VSS, and the channel is the one of the other sections.

The servo holds G a few millivolts below VG0, so that MA carries a little current with no light and the integrator never winds to its rail. OUT's rest with the mode on and no light is therefore not the rest with the mode off: 0.414 V against 0.350 V at P1, tt.

### Operation

Leave AMB at VDD wherever ambient light reaches the photodiode. After a step of ambient from 0 to 10 uA OUT settles within 5 mV of its final level under the light in at most 1.2 ms. After AMB is switched on under 10 uA, S1 and X are held again within 2.5 ms (the ambient_switch bench checks the held state then, and did not measure a settling time). With the mode off, keep the DC photocurrent within the limits of section Limits of use, DC photocurrent.

### Characteristics with the mode on

Each figure is the worst over the five corners in the sign-off run that CI makes (`signoff run signoff/rhimir.toml`, extracted core), unless the row says otherwise.

| figure | limit | worst | where | bench |
|---|---|---|---|---|
| gain within VC2/VC1, P1 to P7, no light and 10 uA | at most 20 % | 24.0 % (missed; 20.0 % at ss_hot, also missed, and 14.6 % to 15.8 % at the other corners) | ff_hot_low, P1, 10 uA | ambient_gain |
| OUT's rest at 20 uA against no light, P1 and P3, S1 and X held | within 50 mV | 24.9 mV | ff_hot_low | ambient_gain |
| THD, 0.2 uA at 10 kHz on 10 uA, +20 dB | at most 1 % | 1.16 % (missed; 0.31 % to 0.39 % at the other corners) | ff_hot_low | ambient_thd |
| 100 Hz against 10 kHz on 10 uA, P1 and P6 | at most -20 dB | -10.7 dB at P6 (missed; -19.6 dB at best, ff_hot_low); at P1 -21.0 dB to -27.9 dB | ss_cold | ambient_response |
| 10 kHz gain, mode on against off, no light, P1 and P6 | within 1 % | 2.80 % (missed; 0.52 % to 0.94 % at the other corners) | ff_hot_low, P1 | ambient_response |
| OUT within 5 mV of its final level after 0 to 10 uA, P1 | at most 2 ms | 1.20 ms (0.52 ms to 1.20 ms) | ss_cold | ambient_step |
| S1 and X held 3 ms after 0 to 10 uA and 0 to 20 uA, P1 | within 5 mV | 0.36 mV | ff_hot_low | ambient_step |
| S1 and X held under 10 uA after a supply ramp and after AMB off and on, P1 | within 5 mV | 0.36 mV | ff_hot_low | ambient_switch |
| supply current at maximum gain, no light | at most 60 uA | 47.2 uA | tt only | ambient_supply |
| stretch: bandwidth at +20 dB on 10 uA, against 30 kHz | at least 1 MHz | 0.29 MHz (missed; 0.29 MHz to 0.89 MHz) | ss_hot | ambient_response |
| stretch: input noise, 1 kHz to 1 MHz, +20 dB, 10 uA, without the photocurrent's own shot noise | at most 12 nA | 42.3 nA (missed; 31.6 nA to 42.3 nA) | ss_hot | ambient_noise |

The four missed rows stand in signoff/pending with three recorded attempts each (doc/records, ambient_*). They share one cause. Anything that sinks a current IA from a node held at VC1 is a conductance of about IA / VC1 there, 1 mS at 10 uA and VC1 = 10 mV against M1's 0.15 mS, and the core loop, with about 30 dB of gain, loses that share of the signal: the gain at P1 falls 8 % at tt and 12 % at ff_hot_low with 10 uA (ambient_gain, -7.7 % to -15.8 % at tt and -12.1 % to -24.0 % at ff_hot_low), and S1 and X follow the signal more. At VC1 = 100 mV every cost is about ten times smaller. At P6 the servo's corner is about three times lower than at P1, because MA needs little overdrive there and sits near weak inversion, so 100 Hz lamp flicker is taken down by only 11 dB to 20 dB. With no light the servo pulls G down by the channel's own offset, 22.5 mV at ff_hot_low, which costs 2.8 % of gain at P1 there.

### Curves

Both curves were made with the servo's input pair at 8u/2u, before it went to 2u/1u, which moves neither OUT's rest nor the servo's corner to first order. OUT's rest against DC photocurrent at VC1 = 10 mV, VC2 = 100 mV, with the mode on and off, run ambient_rest of runs/datasheet.toml at tt, extracted core (`signoff sim runs/datasheet.toml ambient_rest --corner tt --out build/datasheet/plots`, scripts/plot_ambient_rest.py). With the mode on OUT stays between 0.414 V and 0.407 V from 0 to 20 uA with S1 held at all 39 points. With the mode off OUT reaches ground near 0.8 uA.

![OUT's rest against DC photocurrent](ambient_rest.png)

Transimpedance from 10 Hz to 10 MHz with the mode on at 10 uA at P1 and P6, and with the mode off and no light at P1, run ambient_curve of runs/datasheet.toml at tt, extracted core (`signoff sim runs/datasheet.toml ambient_curve --corner tt --out build/datasheet/plots`, scripts/plot_ambient_response.py). The high-pass sits at 1.65 kHz at P1 and 0.54 kHz at P6, and the -3 dB bandwidth at P1 falls from 1.53 MHz to 0.44 MHz with 10 uA.

![transimpedance with the ambient light mode](ambient_response.png)

### Limits of the mode

| figure | value | run |
|---|---|---|
| largest DC photocurrent held, P1 | 20 uA at every corner, S1 and X within 0.4 mV of their pins (ambient_gain at 20 uA, ambient_step), VA at most 0.50 V (ss_cold, scratch operating point) | ambient_gain, ambient_step, extracted core |
| input noise added at VC1 = 10 mV, +20 dB, 10 uA | 31.6 nA to 42.3 nA in all against 8.7 nA to 9.6 nA with the mode off and no light | ambient_noise and noise benches, extracted core |
| input noise at VC1 = 100 mV (P6), 10 uA | 36.9 nA against 23.0 nA with the mode off and no light, at tt; the model puts most of the added noise on VA's 116 nV/rtHz passed on by MA | a scratch copy of benches/model/noise_density.sp with AMB at VDD, tt only, made while the model was built; model bench |
| high-pass corner against ambient, P1, tt | 93 Hz with no light, 581 Hz at 1 uA, 1.65 kHz at 10 uA | ambient_curve runs at tt, extracted core |

The largest ambient at each corner was not searched beyond 20 uA, and the noise at VC1 = 100 mV was run at tt only, outside the sign-off.

## Changes from the original 0.35 um design

rhimir takes its technique from "Voltage-controlled current amplifier based on a resistive mirror in CMOS technology" (master's thesis, University of Montenegro, 2016; the original 0.35 um design). These are the changes and their reasons.

| topic | original 0.35 um design | rhimir | why |
|---|---|---|---|
| supply | 1.3 V (section 5.1) | 1.2 V, 1.14 V to 1.32 V | the kit's sg13_lv devices and the sensor's supply. At 1.14 V the stack under G (M1 at up to 100 mV, M3 and one cascode M3c) has no room for the second cascode of the wide-swing mirrors, so M3 has one cascode and M4's drain is lifted by a level shift (design notes, core bias) |
| currents | IB = 10 uA, about 300 uA from the supply at maximum gain (section 5.3), no photodiode capacitance at the input | 2 uA bias, IG and I4 1.5 uA each, 50.7 uA at maximum gain (supply bench, tt, extracted core), with a 2 pF photodiode | the sensor's current budget of 60 uA. The bandwidth falls from the original's 129 MHz to 1.21 MHz (ss_hot) to 2.29 MHz (ff_cold) at +20 dB (bandwidth bench, extracted core), set by the core loop with the photodiode on S1, the conveyor's mirror and the TIA (model) |
| replica ratio | replica mirror at 1:0.25 and a 1:2 conveyor mirror, so half of the amplified DC current stays in the output stage, k = 0.5 (section 3, figure 3.3, equations 3.5 and 3.6) | bias replica at a quarter of M1, mirrored four times into S1, and cancellation replica at a sixteenth of M2, mirrored sixteen times into X, which leaves a fixed floor Imin = 5 uA in M27 | at ratio 10 half of M2's 30 uA would take 15 uA through M27 and 0.75 V across Rf. A fixed floor keeps M27's rest current and OUT's level the same at every gain. The cost is an open-loop cancellation whose mismatch moves M27's rest current (rows M27 current and THD in every mismatch sample) |
| triode headroom | M1 and M2 of 60/0.35 in the ohmic region, taken as identical (section 3, equations 3.1 to 3.4; table 5.1) | M1 and M2 of two 1.4/1 fingers at about 0.23 V of overdrive and VDS up to 100 mV | the small devices keep S1's capacitance and M1's current low at 2 uA of bias. At 100 mV the drain end nears pinch-off, and the triode compression takes 4.18 % off the mirror ratio at P1 at tt once the pin and offset terms are divided out (model bench). With the VC1 pin's 1.43 uA across the control source's 100 Ohm (-1.41 %), S1's offset (-0.12 %), the VC2 side (+0.58 %), the core loop error (-2.04 %) and the conveyor, that makes the -6.99 % gain error at P1 (gain bench and model bench, tt, terms at P1 above). The model carries this compression, which the original ratio law (equation 3.4) leaves out |

## Open items

The open items stand in signoff/pending, which CI prints on every run. As they stand:

| item | figure | status |
|---|---|---|
| core loop DC gain, at least 40 dB (project's row) | 29.9 dB at ss_hot, 30.3 dB at ff_hot_low, 38.6 dB at ff_cold (stability bench, extracted core) | out of reach after three recorded attempts (doc/records): with one cascode under 1.14 V the resistance at G is set by M3 and M3c |
| S1 within 0.25 mV of the VC1 pin (project's row) | 0.405 mV at ff_hot_low with VC1 = 10 mV, at most 0.096 mV at the other corners (gain bench, extracted core) | out of reach after three recorded attempts (doc/records): the level shift sink at VB1, about 45 mV there, takes less than its copy adds at N4 |
| supply at most 48 uA (project's row) | 50.7 uA at tt (supply bench, extracted core) | out of reach after three recorded attempts (doc/records): less I1 and I2 costs the core loop margin that the specification sets |
| saturation margin of 50 mV for every biased device of the six leaves (project's item) | worst MNX2 -90.0 mV, M4k -78.3 mV and MF2S -68.8 mV at ff, 1.14 V, 85 C. The full list is in signoff/pending (`make headroom`, schematic) | open: the sinks at VB1 and VB2 and M4k's drain at the hot fast corner |
| input noise, at most 3 nA (stretch) | 8.73 nA to 9.60 nA (noise bench, extracted core) | out of reach after three recorded attempts: M1, M3 and M4 alone give about 4.4 nA. It gates nothing |
| ambient gain law, THD, flicker at P6 and passband (project's rows) | 24.0 %, 1.16 %, -10.7 dB and 2.80 % (section Ambient light mode) | out of reach after three recorded attempts each (doc/records): the conductance of MA at S1 against the core loop's gain |
| ambient bandwidth and noise (stretch) | 0.29 MHz and 42.3 nA (section Ambient light mode) | missed, as the plan foresees for a sink on a node held at 10 mV. They gate nothing |