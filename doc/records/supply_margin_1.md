# Supply margin, attempt 1: M4 at IG, Imin and the VREF divider cut

## Change
M4 and its source at IG instead of three times IG (the VC1 pin change), Imin from 6 uA to 5 uA (MJ1 and MJ2 at 5u/8u), and the VREF divider RA and RB from 20 um to 65 um of rhigh, 0.4 uA instead of 1.3 uA. The follower MF2 for VB2 adds 1 uA; its sink at 0.5 uA took the settling of X after VC2 falls from 0.04 % to 2.3 % (control_step bench, ss_hot), so it stays at 1 uA.

```
XMJ1 pd2 IBIAS VDD VDD sg13_lv_pmos w=5u l=8u ng=1 m=1
XRA VDD VREF VSS rhigh w=0.5u l=65u m=1 b=7
XM41 f1 VBPF VDD VDD sg13_lv_pmos w=36u l=12u ng=6 m=1
XMF2S VB2 nbx VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
```

## Run
`signoff sim signoff/rhimir.toml supply --corner tt --samples 0`, extracted core, the other cells as schematics.

## Figure
Supply current at maximum gain, tt: 51.34 uA against 48 uA (57.5 uA before the change). Kept.
