# Supply margin, attempt 2: the OTA's output source at 3 uA

## Change
On top of attempt 1, the OTA's output source MSOURCE from eight to six 1 um fingers, so the driver MDRIVE carries 3 uA plus Iz instead of 4 uA plus Iz.

```
XMSOURCE OUT DP VDD VDD sg13_lv_pmos w=6u l=1u ng=6 m=1
```

## Run
`signoff sim signoff/rhimir.toml supply --corner tt --samples 0`, `stability` at ff_hot_low and ss_cold, `bandwidth` at ss_hot, `thd` at ff_cold and ss_hot, extracted core, the other cells as schematics.

## Figure
Supply current at maximum gain, tt: 50.31 uA against 48 uA. TIA margin 65.2 deg at ff_hot_low (72.1 deg before) and 81.4 deg at ss_cold, bandwidth 1.232 MHz at ss_hot (1.267 MHz before), THD 0.30 % at ff_cold and 0.19 % at ss_hot. Kept.
