# Supply margin, attempt 3: G's overdrive 15 % lower

## Change
On top of attempts 1 and 2, the VG0 generator's rppd R0 from 16 um to 13.6 um, which sets G's rest overdrive about 15 % lower and with it I1 and I2 = VC2/VC1 I1. Then the same with the core loop capacitor CC from 7 um to 8.5 um on a side to buy back the core loop margin.

```
XR0 VG0 vd VSS rppd w=0.5u l=13.6u m=1 b=16
XCC IG VSS cap_cmim w=8.5u l=8.5u m=1
```

## Run
`signoff sim signoff/rhimir.toml supply --corner tt --samples 0`, `stability --corner ff_cold` and `bandwidth --corner ss_hot`, extracted core, the other cells as schematics.

## Figure
| change | supply, tt | core loop margin, ff_cold | bandwidth, ss_hot |
|---|---|---|---|
| R0 13.6 um | 47.44 uA | 43.3 deg | 1.305 MHz |
| R0 13.6 um and CC 8.5 um | about 47.4 uA | 44.8 deg | 1.159 MHz |

The supply row is met but the specification's core loop margin of 45 deg is not, and the capacitor that restores the margin takes the bandwidth below the 1.2 MHz of the bandwidth margin row. Bandwidth at P1 and core loop margin at P5 trade through G's overdrive and CC, so the supply cannot fall by I1 and I2 without a compensation that follows VC1. Not kept.
