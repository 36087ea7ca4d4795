# Core loop DC gain, attempt 3: regulated cascodes

## Change
On the core of attempt 1, a local amplifier on each cascode gate: an NMOS Ma3 senses d3i and drives M3c's gate, Ma4 senses D4 and drives M4k's gate, each loaded by a 0.25 uA PMOS source from IBIAS, with a capacitor Ck on each gate to slow the local loop below the core loop's crossover.

```
XM3c D3 k3 d3i VSS sg13_lv_nmos w=14u l=1u ng=2
XM4k N4 k4 D4 VSS sg13_lv_nmos w=42u l=1u ng=6
XMa3 k3 d3i VSS VSS sg13_lv_nmos w=0.5u l={la}
XMa4 k4 D4 VSS VSS sg13_lv_nmos w=0.5u l={la}
XPa3 k3 IBIAS VDD VDD sg13_lv_pmos w=2u l=4u
XPa4 k4 IBIAS VDD VDD sg13_lv_pmos w=2u l=4u
Ck3 k3 VSS {ck}
Ck4 k4 VSS {ck}
```

## Run
`signoff sim signoff/rhimir.toml stability --corner CORNER --schematic` on a copy of the netlists with the lines above, and an operating-point deck at P1 to P7 for the saturation margins.

## Figure
| Ma length, Ck | corner | least core loop DC gain | core loop margin |
|---|---|---|---|
| 8 um, none | ff_cold | 63.1 dB | 37.5 deg |
| 8 um, 1 pF | ff_cold | 63.1 dB | 45.1 deg |
| 8 um, 1 pF | ff_hot_low | 52.4 dB | 46.2 deg |
| 8 um, 1 pF | tt | 59.5 dB | 49.2 deg |
| 4 um, 1 pF | ff_cold | 62.7 dB | 47.4 deg |
| 4 um, 1 pF | ff_hot_low | 52.0 dB | 47.6 deg |

The local loops raise the DC gain past 50 dB at every corner run and hold d3i within 0.4 mV of D4. They cost the core loop margin: without Ck the margin at ff_cold was 37.5 deg with 0.25 uA and negative with 0.75 uA in Ma. With Ma 8 um long the margin at ff_cold is 45.1 deg on the schematic, and the extracted core has taken about 2 deg more at that corner. With Ma 4 um long d3i sits one VGS of Ma above VSS, which leaves M3 3 mV of saturation margin at ff_hot_low, P5. The attempt also needs two 1 pF capacitors and a second redraw of the core. Not kept.
