Output distortion on 10 uA of ambient light, mode on
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.include spice/rhimir.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include benches/channel.inc
* 0.2 uA on 10 uA of DC photocurrent
IPD vdd in dc 10u sin(10u 0.2u 10k)

* channel and load
Xdut vdd 0 ibias in vc1 vc2 out vdd rhimir
COUT out 0 2p

* operating point guide, see the gain bench
.nodeset v(xdut.xamp.g)=0.6

.control
set num_threads=1
* Newton's method with the nodeset on G reaches the operating point by
* dynamic gmin stepping at every corner and mismatch sample. A false state
* with G near 0.95 V would leave OUT without signal, and then no figure.
save v(out)
tran 20n 300u 0 50n
* fourier takes the last period, two periods after the start
fourier 10k v(out)
let thd_pct = thd11
let amplitude_mv = fourier11[1][1] * 1e3
echo "amplitude_mv = $&amplitude_mv"
* a run cut short, or a dead output, gives no distortion figure
let t_end = time[length(time) - 1]
if t_end > 299.9u and amplitude_mv > 1
  echo "thd_pct = $&thd_pct"
end
.endc
.end
