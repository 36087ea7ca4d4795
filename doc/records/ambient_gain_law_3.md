# Ambient gain law, attempt 3: M3 and M4 at twice the current

## Change
IG and I4 doubled, MG1 and M41 at 72u/12u and MG2 and M42 at 24u/2u, so that M3 and M4 carry twice the current and M3's transconductance grows against the conductance that MA adds at S1.

## Run
Made with the integrator's input pair MNA and MNR at 8u/2u, before they went to 2u/1u for the core loop's bandwidth; the pair sets neither the servo's corner nor its hold point to first order. `signoff sim signoff/rhimir.toml ambient_gain --corner ff_hot_low --samples 0`, `signoff sim signoff/rhimir.toml ambient_thd --corner ff_hot_low --samples 0`, `signoff sim signoff/rhimir.toml supply --corner tt --samples 0`, `signoff sim signoff/rhimir.toml stability --corner ff_cold --samples 0`, extracted core, the other cells as schematics, on a copy of the project with the netlist changed.

## Figure
22.6 % at ff_hot_low. M3's transconductance doubles but the resistance at G halves, so the core loop's gain against S1's conductance barely moves. The change also leaves the channel without its operating point at tt (supply 87.2 uA) and the stability bench finds no TIA crossover at ff_cold. Missed, not kept. Raising IG only with the ambient, as the plan suggests, needs VB1 to follow through I4 and was not built.
