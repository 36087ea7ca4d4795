# Core loop DC gain, attempt 1: M3 back in saturation

## Change
The cascode gates of M3c and M4k moved from the diode M4k to VG0, and M4k's drain N4 takes I4 and sets VB1 through RS (8.7 MOhm of rhigh) with a level-shift current from a difference of two NMOS gate voltages (MB and RP in rhimir_bias). M3c is 14u/1u and M4k 42u/1u. This is the committed core.

```
XM3c D3 K d3i VSS sg13_lv_nmos w=14u l=1u ng=2
XM4k N4 K D4 VSS sg13_lv_nmos w=42u l=1u ng=6
Xcore S1 G G VB1 VG0 D4 VC1 X VC2 DX DY VSS I4 rhimir_core
```

## Run
`signoff sim signoff/rhimir.toml stability --corner ff_hot_low` and `--corner ff_cold`, extracted core, the other cells as schematics.

## Figure
| corner | least core loop DC gain | core loop margin |
|---|---|---|
| ff_cold | 38.6 dB | 47.3 deg |
| ff_hot_low | 30.3 dB | 48.2 deg |

M3 keeps at least 53 mV and M4 at least 61 mV of saturation margin over P1 to P7 at the five corners and the four crossings (operating-point run, schematic), and the least DC gain rose from 23.4 dB to 30.3 dB at ff_hot_low. The row asks 40 dB. The resistance at G is set by M3 and its 1 um cascode, whose intrinsic gains in the kit's models are about 25 each, and at VC1 = 10 mV only gm3/(gm3 + gds1), about 12 %, of M1's gate drive reaches G.
