Supply current at maximum gain with the ambient light mode on
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.include spice/rhimir.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include benches/channel.inc
* 0.2 uA signal, as in normal operation
IPD vdd in dc 0 sin(0 0.2u 10k)

* channel and load
Xdut vdd 0 ibias in vc1 vc2 out vdd rhimir
COUT out 0 2p

* operating point guide, see the gain bench
.nodeset v(xdut.xamp.g)=0.6

.control
set num_threads=1
save i(vdd) v(out)
tran 50n 200u 0 100n
* average over one signal period after settling
let idd = -1
meas tran idd avg i(vdd) from=100u to=200u
* a run cut short would average a part of the window only
let t_end = time[length(time) - 1]
if idd < 0 and t_end > 199.9u
  let idd_ua = -idd * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
