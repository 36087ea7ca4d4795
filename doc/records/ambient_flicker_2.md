# Ambient flicker, attempt 2: the servo's corner doubled

## Change
CM halved to about 5 pF (41u by 41u, m = 2), which doubles the servo's corner.

```
XCM v1 nz cap_cmim w=41u l=41u m=2
```

## Run
Made with the integrator's input pair MNA and MNR at 8u/2u, before they went to 2u/1u for the core loop's bandwidth; the pair sets neither the servo's corner nor its hold point to first order. `signoff sim signoff/rhimir.toml ambient_response --corner tt --samples 0`, `signoff sim signoff/rhimir.toml ambient_response --corner ss_cold --samples 0`, `signoff sim signoff/rhimir.toml ambient_gain --corner ff_hot_low --samples 0`, extracted core, the other cells as schematics, on a copy of the project with the netlist changed.

## Figure
P6 reads -20.6 dB at tt, met, and -16.5 dB at ss_cold, missed. The higher corner costs gain at 10 kHz at P1: the ambient gain law reads 29.0 % at ff_hot_low (23.9 % as built). Missed, not kept.
