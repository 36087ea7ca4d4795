# rhimir

rhimir is the receiver channel for the photodiode of an industrial photoelectric sensor, in IHP SG13G2 (sg13_lv devices, rppd, rhigh and cap_cmim) on a 1.2 V supply. A resistive current mirror amplifies the photocurrent by VC2/VC1, set by two control voltages between 10 mV and 100 mV, and a transimpedance stage turns the amplified current into a voltage on a 2 pF load.

The two triode devices M1 and M2 share one gate G. A flipped voltage follower (M1 with the common-gate pair M3 and M4) holds M1's drain S1 at VC1, and a first-generation current conveyor (M27 and M28) holds M2's drain X at VC2, so the signal current is copied in the ratio of the two drain voltages. M3 and M4 each have one cascode, M3c and M4k, whose gates sit at VG0, the rest level of G, so that both drains sit one cascode VGS below it at every corner and M3 stays saturated. M4k's drain N4 takes M4's current I4 and sets their common gate VB1 through RS, whose level-shift current comes from VG0 less one VGS4, so that N4 sits near VG0 plus VC1 at every corner, level with G. M4 equals M3 and carries IG, so the VC1 pin carries only IG, and a copy of the bias replica's triode pair sinks at the pin what the replica returns there. M27 and M28 are equal, 512 um2 each, and carry equal currents; M28's drain sits above its gate VB2 by a follower from DY, so both keep drain room. A bias replica sets G to a fixed overdrive for every VC1, a cancellation replica removes the amplified DC current of M2 down to a 5 uA floor Imin, and the conveyor's PMOS mirror delivers M27's current to the TIA. With AMB at VDD, the ambient light servo rhimir_ambient removes DC photocurrent up to 20 uA: a third triode device MA on S1 beside M1 sinks it, its gate driven by a slow integrator that holds G near VG0.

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
                                   |
  AMB --> [rhimir_ambient: integrator, G against VG0] --VA--> MA (drain S1, source VSS)
```

## Results

Every figure below comes from the sign-off run `signoff run signoff/rhimir.toml` that CI makes, run on a clean clone at the commit that continued the bias sink linearly below 0 V, or from `signoff sim signoff/rhimir.toml BENCH --corner C`, one bench and one corner at a time, which runs the same decks on the same netlists with the same seeds as the sign-off run `signoff run signoff/rhimir.toml` that CI makes, with the extracted rhimir_core in the channel and the other six leaf cells as transistor schematics with estimated wire loads. Worst means the worst of the five corners tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V, 85 C), ff_cold (1.32 V, -40 C) and ff_hot_low (ff, 1.14 V, 85 C), with the matching resistor and capacitor corners. The model row compares the Python model with the same transistors. The full table, with each corner, the characterisation runs, the model's records and the changes from the original design, is in the datasheet, doc/datasheet.md.

| row | limit | worst (extracted core) | where |
|---|---|---|---|
| gain within VC2/VC1, ratios 0.3 to 10 | at most 20 % | 9.81 % | ff_hot_low |
| bandwidth at +20 dB with 2 pF | at least 1 MHz | 1.21 MHz | ss_hot |
| THD, 0.2 uA at 10 kHz, +20 dB | at most 1 % | 0.30 % | ff_cold |
| TIA phase margin | at least 55 deg | 65.1 deg | ff_hot_low |
| core loop phase margin | at least 45 deg | 47.5 deg | ff_cold |
| supply current at maximum gain | at most 60 uA | 50.7 uA | tt only |
| gain spread at ratio 10, 30 mismatch samples | sigma/mean at most 0.05 | 0.0447 | tt only |
| function, tracking across a control step | at most 20 % | 10.0 % | ff_hot_low |
| start-up, from the end of a 10 us supply ramp until OUT stays within 5 mV | at most 50 us | 41.7 us | ss_hot |
| model against transistors, gain at five ratios | at most 0.5 dB | 0.0122 dB | ff_cold |
| stretch: gain at ratio 0.1 | at most 20 % | 15.3 % | ff_cold |
| stretch: input noise, 1 kHz to 1 MHz | at most 3 nA | 9.60 nA (missed, out of reach) | ff_cold |
| gain law in every one of 30 mismatch samples | at most 20 % | 17.9 % | ff_hot_low |
| X offset sigma at (10, 10) mV, 30 samples | at most 0.35 mV | 0.322 mV (0.316 mV at tt) | ff_hot_low |
| S1 against the VC1 pin, P1 to P7 | at most 0.25 mV | 0.405 mV (missed, out of reach; 0.096 mV at the other corners) | ff_hot_low |
| current out of the VC1 pin, P1 to P7 | at most 2 uA | 1.48 uA | ff_hot_low |
| core loop DC gain, least over P1 to P7 | at least 40 dB | 29.9 dB (missed, out of reach) | ss_hot |
| M27 current in every mismatch sample | at least 2.5 uA | 2.85 uA | tt only |
| THD in every mismatch sample | at most 1 % | 0.335 % | tt only |
| stretch: gain within 10 % of VC2/VC1 | at most 10 % | 9.81 % | ff_hot_low |
| settling 5 us after a 1 us step of VC1 or VC2, both ways | at most 2 % | 1.39 % | ff_hot_low |
| X against the VC2 pin at P3, no mismatch | within 0.5 mV | 0.148 mV | ss_cold |
| bandwidth margin at +20 dB | at least 1.2 MHz | 1.21 MHz | ss_hot |
| supply margin at maximum gain | at most 48 uA | 50.7 uA (missed, out of reach) | tt only |
| model against transistors at four points off its block runs | at most 0.5 dB | 0.0115 dB | ff_cold |
| the same start-up at ss and -40 C, 1.14 V and 1.32 V | at most 50 us | 26.6 us | ss_cold, 1.14 V |

The ambient light mode's rows, with AMB at VDD (benches ambient_*, same runs):

| row | limit | worst (extracted core) | where |
|---|---|---|---|
| gain within VC2/VC1, P1 to P7, no light and 10 uA | at most 20 % | 24.0 % (missed, out of reach; 20.0 % at ss_hot) | ff_hot_low |
| OUT's rest at 20 uA against no light, P1 and P3 | within 50 mV | 24.9 mV | ff_hot_low |
| THD, 0.2 uA at 10 kHz on 10 uA, +20 dB | at most 1 % | 1.16 % (missed, out of reach) | ff_hot_low |
| 100 Hz against 10 kHz on 10 uA, P1 and P6 | at most -20 dB | -10.7 dB at P6 (missed, out of reach; -21.0 dB at P1) | ss_cold |
| 10 kHz gain, mode on against off, no light | within 1 % | 2.80 % (missed, out of reach) | ff_hot_low |
| settling after 0 to 10 uA | at most 2 ms | 1.20 ms | ss_cold |
| S1 and X held after steps to 10 uA and 20 uA | within 5 mV | 0.36 mV | ff_hot_low |
| S1 and X held under 10 uA after start-up and AMB off and on | within 5 mV | 0.36 mV | ff_hot_low |
| supply current at maximum gain, no light | at most 60 uA | 47.2 uA | tt only |
| stretch: bandwidth at +20 dB on 10 uA | at least 1 MHz | 0.29 MHz (missed) | ss_hot |
| stretch: input noise on 10 uA | at most 12 nA | 42.3 nA (missed) | ss_hot |
| model against transistors, servo corner at P1 and P6 with 10 uA | at most 10 % | 4.62 % | ff_hot_low |

The rows from the gain law in every mismatch sample down are the project's own. The mismatch rows of the gain law and the X offset run at tt and ff_hot_low, the other mismatch rows at tt only. The drawn core has its own sign-off, `signoff run signoff/rhimir_core.toml`: zero DRC errors, an LVS match, and the gain law with the extracted core in the channel at the four locked corners. Both configurations carry planted faults, patches in tests/faults that a copy of the project is built with: a Via1 left out of the core's layout (caught by LVS), the conveyor's output mirror doubled (caught by the gain law, and the gain that the model prints doubles with it), the OTA's Miller capacitor at a quarter of its area (caught by the TIA phase margin) and the servo integrator's inputs swapped (caught by the ambient rest row, where no held operating point is found). The open items, with their reasons, are listed in signoff/pending, and CI prints that list on every run.

The gain error is largest at P1 (10, 100) mV. Its terms there, from the gain bench's pin and offset figures and the model bench's split (extracted core):

| term at P1 | tt | ff_hot_low |
|---|---|---|
| VC1 pin current across the 100 Ohm source (1.43 uA, 1.48 uA) | -1.41 % | -1.46 % |
| S1 against the VC1 pin (+0.01 mV, +0.40 mV) | -0.12 % | -3.83 % |
| VC2 pin current and X against the VC2 pin (6.38 uA and -0.06 mV, 7.26 uA and +0.07 mV) | +0.58 % | +0.80 % |
| triode compression at VDS2 = 100 mV (rest of the model's mirror ratio) | -4.18 % | -2.76 % |
| core loop error (model's loop share) | -2.04 % | -2.96 % |
| conveyor (model's conveyor gain) | -0.00 % | +0.04 % |
| gain error, gain bench | -6.99 % | -9.81 % |

The terms multiply, and their product differs from the bench by the model's 0.0048 dB.

![rhimir_core layout](doc/rhimir_core_layout.png)

The drawn core is 90.80 um by 55.85 um. From the bottom, M3 and M4, six 12 um fingers each, share one row between dummies with every finger an island of its own, as D B A A B B A A B B A A B D (A is M3, B M4), so that both have the row's centre as centroid and M3's S1 and d3i buses stay the shorter. The middle band holds the conveyor cascodes M27c and M28k as D AA BB BB AA D, M1 and M2 as single-finger islands, and the cascodes M3c and M4k, two 7 um fingers each, as D K C C K D. The top row holds M27 and M28, four 16 um fingers each, as D AA BB BB AA D, with the VB2 port on their gate strap's drop at the left. A substrate tie ring runs around the cell.

## Ports

| port | direction | range and meaning |
|---|---|---|
| VDD, VSS | supply | 1.14 V to 1.32 V, -40 C to 85 C |
| IBIAS | input | 2 uA drawn out of the pin to VSS by an external reference |
| VC1, VC2 | input | 10 mV to 100 mV from a source of at most 100 Ohm |
| IN | input | photodiode anode, 2 pF, cathode at VDD |
| OUT | output | VREF - Rf Iz into 2 pF, near 0.3 V at rest with Iz = Imin |
| AMB | input | ambient light mode, on at VDD, off at VSS |

The channel tolerates only a small DC photocurrent at high gain, because the cancellation is open loop: at ratio 10, 0.32 uA to 0.91 uA of DC photocurrent over the corners moves the gain by 1 dB (datasheet, limits of use).

## Using the project

You need the kit under PDK_ROOT, xschem, ngspice 45, Magic, netgen, KLayout with its Python module, Python 3 with numpy, scipy and matplotlib (CI makes them in build/venv, which the model bench uses), and the `signoff` command, which is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. While rows or parts stand in signoff/pending, the verdict is SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make` | netlists the leaf schematics and runs the function bench at the typical corner, printing its figures |
| `make test` | netlists, draws the core, runs the measurement tests with pytest, measures LU.b and the wide-metal space on the core, prints signoff/pending and runs `signoff run` on each configuration in signoff/ (what CI calls) |
| `make layout` | runs layout/rhimir_core.tcl in Magic and writes build/layout/rhimir_core.gds |
| `make rules` | measures LU.b and the wide-metal space rules on the drawn core with scripts/kit_rules.py |
| `make layout-png` | renders doc/rhimir_core_layout.png from the built GDS |
| `make headroom` | the saturation margin of every biased device over P1 to P7, at the locked corners and the crossings, on the schematic, run outside CI |
| `make crossings` | the gain, stability and start-up benches at the corner crossings of runs/crossings.toml, with the extracted core, run outside CI |
| `make low-gmin` | the start-up bench at ss_cold with gmin = 1e-15 and the extracted core, run outside CI |
| `make tia-block` | the TIA block bench (OTA and feedback network alone) at the four corners |
| `make characterise` | the input range, DC photocurrent, control pin and no-bias benches of runs/datasheet.toml at the five corners with the extracted core, run outside CI |
| `make plots` | the gain, response, noise density, ambient rest and ambient curve runs of runs/datasheet.toml at the five corners and the datasheet's five plots, drawn at tt |
| `make model-grid` | the model bench at each corner, then the model's gain error and bandwidth over VC1 and VC2 in 1 mV steps, written to build/model/grid_CORNER.csv, run outside CI |
| `make model-snr` | the model bench at each corner, then the channel's .noise at five gains and the model's SNR over the photocurrent range, written to build/model/snr_CORNER.csv, run outside CI |

A single bench at a single corner runs with `signoff sim signoff/rhimir.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | the six leaf cells: rhimir_bias, rhimir_frontend, rhimir_core, rhimir_replica, rhimir_conveyor, rhimir_ota |
| layout/ | the Magic Tcl script that draws rhimir_core |
| scripts/ | the project's own rule measurement and the layout picture |
| spice/ | the hand-written levels above them: rhimir_amp, rhimir_tia_fb, rhimir_tia, rhimir |
| benches/ | ngspice decks, one for each figure, and their shared fixture channel.inc |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| runs/ | configurations of the runs made outside CI |
| model/ | the Python model: triode gain law, core loop, gain and response, noise, block runs, the model bench, the grid and the SNR |
| tests/ | tests of the benches' measurements on ideal stand-in circuits, of the model's fits and readers on known signals, of the rule script on small layouts, and the planted faults |
| doc/ | the datasheet, design notes, the design review table and the plots |
