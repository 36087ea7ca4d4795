# Core loop DC gain, attempt 2: 2 um cascodes

## Change
On the core of attempt 1, M3c and M4k at 2 um with the same W/L, for twice the cascode's intrinsic gain.

```
XM3c D3 K d3i VSS sg13_lv_nmos w=16u l=2u ng=2
XM4k N4 K D4 VSS sg13_lv_nmos w=48u l=2u ng=6
```

## Run
`signoff sim signoff/rhimir.toml stability --corner CORNER --schematic` on a copy of the netlists with the two lines above, at ff_cold, ss_hot and ff_hot_low.

## Figure
| corner | least core loop DC gain | core loop margin |
|---|---|---|
| ff_cold | 40.2 dB | 41.0 deg |
| ss_hot | 31.5 dB | 48.9 deg |
| ff_hot_low | 32.0 dB | 43.9 deg |

The DC gain gained 1.6 dB to 1.9 dB and met 40 dB at ff_cold only, while the larger cascode on d3i took the core loop margin below the specification's 45 deg at ff_cold and ff_hot_low. Not kept.
