# S1 offset, attempt 1: a level shift from VG0 with M3 and M4 at 60u/2.5u

## Change
M4 and M4k equal to M3 and M3c at I4 = IG. The level shift current comes from MB, a 2u/5u follower from VG0 with RP (170 um of rhigh) in its source, so the shift across RS is VG0 less one VGS4 instead of a temperature-rising current, and N4 sits near VG0 plus VC1. A 1u/100u PMOS copy of the bias replica's I1/4 adds to I4 and takes back the offset that remains at VC1 = 100 mV.

```
XMB ptp VG0 ps VSS sg13_lv_nmos w=2u l=5u ng=1 m=1
XRP ps VSS VSS rhigh w=0.5u l=170u m=1 b=14
XMIK I4 pf1 VDD VDD sg13_lv_pmos w=1u l=100u ng=1 m=1
XM3 d3i VB1 S1 VSS sg13_lv_nmos w=60u l=2.5u ng=6 m=1
```

## Run
`signoff sim signoff/rhimir.toml gain --corner C --samples 0` at tt and ff_hot_low with the extracted core, and at ss_cold, ss_hot and ff_cold on the schematic; `gain10 --corner tt` with 30 samples, extracted core.

## Figure
Worst S1 offset over P1 to P7: 0.046 mV (tt), 0.245 mV (ff_hot_low), 0.015 mV (ss_cold, extracted), 0.082 mV (ss_hot, schematic), 0.040 mV (ff_cold, schematic). Every corner meets 0.25 mV. The specification's gain spread at ratio 10 then read 0.0527 against 0.05 (30 samples at tt, extracted core), because M3 and M4 at 150 um2 each, without M4's former three-fold area, leave an S1 offset sigma near 0.45 mV. Not kept in this form: M3 and M4 had to grow.
