# Ambient THD, attempt 3: M3 and M4 at twice the current

## Change
IG and I4 doubled, MG1 and M41 at 72u/12u and MG2 and M42 at 24u/2u, so that M3 and M4 carry twice the current and M3's transconductance grows against the conductance that MA adds at S1.

## Run
Made with the integrator's input pair MNA and MNR at 8u/2u, before they went to 2u/1u for the core loop's bandwidth; the pair sets neither the servo's corner nor its hold point to first order. `signoff sim signoff/rhimir.toml ambient_thd --corner ff_hot_low --samples 0`, `signoff sim signoff/rhimir.toml supply --corner tt --samples 0`, `signoff sim signoff/rhimir.toml stability --corner ff_cold --samples 0`, extracted core, the other cells as schematics, on a copy of the project with the netlist changed.

## Figure
0.76 % at ff_hot_low, met, but the channel then draws 87.2 uA at tt (60 uA allowed) and the stability bench finds no TIA crossover at ff_cold: the bias, the level shift and the replica's trims are set for the present IG. Not kept; doubling M3's current only with the ambient was not built.
