# S1 offset, attempt 2: M3 and M4 at 84u/2.5u

## Change
Attempt 1 with M3 and M4 at 84u/2.5u (210 um2 each), the IG and I4 sources at 36u/12u, CC at 7u by 7u, Imin at 5 uA.

```
XM3 d3i VB1 S1 VSS sg13_lv_nmos w=84u l=2.5u ng=6 m=1
XM4 D4 VB1 VC1 VSS sg13_lv_nmos w=84u l=2.5u ng=6 m=1
```

## Run
`signoff sim signoff/rhimir.toml gain --corner ff_hot_low --samples 0` and `gain10 --corner tt` with 30 samples, extracted core.

## Figure
Gain spread 0.0324 (met), but at ff_hot_low VB1 fell to 30 mV at VC1 = 10 mV, where the level shift sink MNX2 carries about 60 % of its current, N4 sat at 0.263 V against G at 0.443 V, M4k left saturation and D4 fell 54 mV below d3i: S1 read 1.455 mV above its pin and the gain law 18.5 % there. M3 and M4 at 60u/3.5u (the same area, a higher VGS) read 0.206 mV at ff_hot_low and a spread of 0.0464, but the core loop margin fell to 42.0 deg at ff_cold. Not kept.
