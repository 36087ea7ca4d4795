# Ambient THD, attempt 2: G held at VG0

## Change
MMC as wide as MMD (0.50u/20u), so that the servo holds G near VG0 (about 2.5 mV below at tt) and MA takes less current in the dark.

```
XMMC v1 pm VSS VSS sg13_lv_nmos w=0.50u l=20u ng=1 m=1
```

## Run
Made with the integrator's input pair MNA and MNR at 8u/2u, before they went to 2u/1u for the core loop's bandwidth; the pair sets neither the servo's corner nor its hold point to first order. `signoff sim signoff/rhimir.toml ambient_thd --corner ff_hot_low --samples 0`, extracted core, the other cells as schematics, on a copy of the project with the netlist changed.

## Figure
1.08 % at ff_hot_low. Missed, not kept.
