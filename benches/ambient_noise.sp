Input-referred noise at +20 dB on 10 uA of ambient light, mode on
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.include spice/rhimir.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include benches/channel.inc
* The photocurrent source is noiseless, so its own shot noise is not in the figure.
IPD vdd in dc 10u ac 1

* channel and load
Xdut vdd 0 ibias in vc1 vc2 out vdd rhimir
COUT out 0 2p

* operating point guide, see the gain bench
.nodeset v(xdut.xamp.g)=0.6

.control
set num_threads=1
op
* the default sparse solver, KLU breaks .noise
noise v(out) IPD dec 20 1k 1meg 1
* noise2 holds the totals integrated over the sweep
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
echo "out_rms_uv = $&out_rms_uv"
echo "in_rms_na = $&in_rms_na"
.endc
.end
