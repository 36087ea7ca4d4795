# Ambient passband, attempt 3: G held 15 mV above VG0

## Change
MMC 11 % narrower than MMD (0.445u/20u), so that the servo holds G about 15 mV above VG0 and MA takes almost no current in the dark where the channel's own offset is below that.

```
XMMC v1 pm VSS VSS sg13_lv_nmos w=0.445u l=20u ng=1 m=1
```

## Run
Made with the integrator's input pair MNA and MNR at 8u/2u, before they went to 2u/1u for the core loop's bandwidth; the pair sets neither the servo's corner nor its hold point to first order. `signoff sim signoff/rhimir.toml ambient_response --corner ff_hot_low --samples 0`, `signoff sim signoff/rhimir.toml ambient_gain --corner ss_cold --samples 0`, extracted core, the other cells as schematics, on a copy of the project with the netlist changed.

## Figure
1.74 % at ff_hot_low, still missed, and the servo no longer holds in the dark at ss_cold, so OUT's rest at 20 uA moves 348 mV from its dark value there (ambient_range at most 50 mV). The dark hold point cannot sit above the channel's own offset at one corner and below it at another. Not kept.
