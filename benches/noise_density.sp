Input noise density at +20 dB for the datasheet
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.include spice/rhimir.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include benches/channel.inc
IPD vdd in dc 0 ac 1

* channel and load
Xdut vdd 0 ibias in vc1 vc2 out 0 rhimir
COUT out 0 2p

* operating point guide, see the gain bench
.nodeset v(xdut.xamp.g)=0.6

.control
set num_threads=1
* Every operating point comes from a 100 us transient from rest. At ss_cold,
* Newton with gmin and source stepping landed at random on a false state with
* S1 10.6 mV and X 39.7 mV off their pins.
option noopiter gminsteps=0 srcsteps=0
optran 0 0 0 50n 100u 0
op
* the default sparse solver, KLU breaks .noise
noise v(out) IPD dec 20 1k 1meg 1
* noise1 holds the spectra, written for the plot in A and V per root hertz
setplot noise1
wrdata noise_density.txt inoise_spectrum onoise_spectrum
* meas does not serve a noise plot, so the densities are read at the sweep's
* points 20 and 40, which are 10 kHz and 100 kHz with 20 points a decade from 1 kHz
if abs(frequency[20] / 10k - 1) < 1e-6 and abs(frequency[40] / 100k - 1) < 1e-6
  let in_density_10k_pa = inoise_spectrum[20] * 1e12
  let in_density_100k_pa = inoise_spectrum[40] * 1e12
  echo "in_density_10k_pa = $&in_density_10k_pa"
  echo "in_density_100k_pa = $&in_density_100k_pa"
end
* noise2 holds the totals integrated over the sweep
setplot noise2
let in_rms_na = inoise_total * 1e9
echo "in_rms_na = $&in_rms_na"
.endc
.end
