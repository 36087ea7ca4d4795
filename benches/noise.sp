Input-referred noise at +20 dB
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
