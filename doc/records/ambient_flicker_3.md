# Ambient flicker, attempt 3: the servo's corner four times higher

## Change
CM at a quarter, about 2.5 pF (41u by 41u, m = 1), which raises the servo's corner four times.

```
XCM v1 nz cap_cmim w=41u l=41u m=1
```

## Run
Made with the integrator's input pair MNA and MNR at 8u/2u, before they went to 2u/1u for the core loop's bandwidth; the pair sets neither the servo's corner nor its hold point to first order. `signoff sim signoff/rhimir.toml ambient_response --corner ss_cold --samples 0`, `signoff sim signoff/rhimir.toml ambient_gain --corner ff_hot_low --samples 0`, extracted core, the other cells as schematics, on a copy of the project with the netlist changed.

## Figure
P6 reads -22.4 dB at ss_cold, met, but the ambient gain law reads 43.5 % at ff_hot_low, since the high-pass now takes a large part of the 10 kHz signal at P1. A first-order servo whose corner moves three times between P1 and P6 cannot meet both; a second-order servo or a corner that follows VC1 was not built. Not kept.
