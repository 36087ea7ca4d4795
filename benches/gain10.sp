Current gain at ratio 10 for the mismatch run
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include benches/channel.inc
IPD vdd in dc 0 ac 1

* amplifier, gain probe, TIA and load
Xamp vdd 0 ibias in vc1 vc2 z vref iota 0 rhimir_amp
VPROBE z zin 0
Xtia vdd 0 zin vref out iota rhimir_tia
COUT out 0 2p

* operating point guide
* The .op at ss_cold can settle with G near 0.95 V, a state that a supply ramp never reaches.
.nodeset v(xamp.g)=0.6

.control
set num_threads=1
op
* M27's own current, the follower's share of M2's current
* The drawn core's devices are renumbered, so the current is read from the
* conveyor's diode and start-up source, which together feed DX.
let i27_ua = (abs(@n.xamp.xconv.xmpx.nsg13_lv_pmos[ids]) + abs(@n.xamp.xconv.xmix.nsg13_lv_pmos[ids])) * 1e6
let iz_ua = i(vprobe) * 1e6
let s1_offset_mv = (v(xamp.s1) - v(vc1)) * 1e3
let x_offset_mv = (v(xamp.x) - v(vc2)) * 1e3
echo "iz_ua = $&iz_ua"
echo "i27_ua = $&i27_ua"
echo "s1_offset_mv = $&s1_offset_mv"
echo "x_offset_mv = $&x_offset_mv"
ac lin 1 10k 10k
let gain = mag(i(vprobe))
echo "gain = $&gain"
.endc
.end
