# S1 offset, attempt 3: M3 and M4 at 72u/2.5u with the shift and trim retuned

## Change
M3 and M4 at 72u/2.5u (180 um2 each), RP at 140 um so that the shift is a little larger, and the trim MIK at 1u/60u.

```
XM3 d3i VB1 S1 VSS sg13_lv_nmos w=72u l=2.5u ng=6 m=1
XRP ps VSS VSS rhigh w=0.5u l=140u m=1 b=14
XMIK I4 pf1 VDD VDD sg13_lv_pmos w=1u l=60u ng=1 m=1
```

## Run
`signoff sim signoff/rhimir.toml gain --corner C --samples 0` at ff_hot_low, ss_cold, tt and ss_hot, `gain10 --corner tt` with 30 samples and `stability --corner ff_cold`, extracted core.

## Figure
Worst S1 offset over P1 to P7: 0.418 mV at ff_hot_low (P3, VC1 = 10 mV), 0.062 mV at ss_cold, 0.024 mV at tt, 0.052 mV at ss_hot. Gain spread 0.0444, core loop margin 47.0 deg at ff_cold. At ff_hot_low VB1 is about 45 mV at VC1 = 10 mV, where MNX2 sinks less than MX1 adds at N4 and M4 carries that difference on top of IG, which a larger shift does not change (0.411 mV with MIK at 100 um). Kept: the row stays listed with this figure. An NMOS sink does not saturate at 1.5 UT, so a level shift whose current is sunk at VB1 leaves this error.
