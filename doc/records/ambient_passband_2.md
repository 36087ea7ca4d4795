# Ambient passband, attempt 2: G held at VG0

## Change
MMC as wide as MMD (0.50u/20u), so that the servo holds G near VG0 (about 2.5 mV below at tt) and MA takes less current in the dark.

```
XMMC v1 pm VSS VSS sg13_lv_nmos w=0.50u l=20u ng=1 m=1
```

## Run
Made with the integrator's input pair MNA and MNR at 8u/2u, before they went to 2u/1u for the core loop's bandwidth; the pair sets neither the servo's corner nor its hold point to first order. `signoff sim signoff/rhimir.toml ambient_response --corner ff_hot_low --samples 0`, `signoff sim signoff/rhimir.toml ambient_gain --corner ss_cold --samples 0`, `signoff sim signoff/rhimir.toml ambient_step --corner ss_cold --samples 0`, extracted core, the other cells as schematics, on a copy of the project with the netlist changed.

## Figure
2.55 % at ff_hot_low. At ss_cold the dark state is then held by the clamp on v1 rather than the servo (G is 6.6 mV below VG0 with the mode off), the rest shift at 20 uA reads 13.5 mV (7.7 mV as built) and the settling 1.52 ms (1.19 ms). Missed, not kept.
