Start-up and mode switching under 10 uA of ambient light
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.include spice/rhimir.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 pwl(0 0 10u {vdd})
.include benches/channel.inc
IPD vdd in dc 10u
* AMB follows the supply, falls at 2.5 ms and rises again at 3.5 ms
VAMB amb 0 pwl(0 0 10u {vdd} 2.5m {vdd} 2.501m 0 3.5m 0 3.501m {vdd})

* channel and load
Xdut vdd 0 ibias in vc1 vc2 out amb rhimir
COUT out 0 2p

* The time step collapsed where the servo's inverter switches as AMB falls, at
* ss_cold, ss_hot and ff_cold, with ngspice's default charge tolerance of 10 fC.
* At 0.1 fC every corner runs.
.option chgtol=1e-16

.control
set num_threads=1
* supply ramp from zero
tran 2u 6m 0 2u uic
* held after start-up, before the mode goes off
meas tran s1_start find v(xdut.xamp.s1) at=2.49m
meas tran x_start find v(xdut.xamp.x) at=2.49m
* with the mode off, 10 uA is beyond the channel's range at P1
meas tran s1_off find v(xdut.xamp.s1) at=3.49m
meas tran out_off find v(out) at=3.49m
* held again after the mode comes back
let last = length(time) - 1
let start_s1_mv = (s1_start - v(vc1)[last]) * 1e3
let start_x_mv = (x_start - v(vc2)[last]) * 1e3
let off_s1_mv = (s1_off - v(vc1)[last]) * 1e3
let end_s1_mv = (v(xdut.xamp.s1)[last] - v(vc1)[last]) * 1e3
let end_x_mv = (v(xdut.xamp.x)[last] - v(vc2)[last]) * 1e3
echo "start_s1_offset_mv = $&start_s1_mv"
echo "start_x_offset_mv = $&start_x_mv"
echo "off_s1_offset_mv = $&off_s1_mv"
echo "off_out_v = $&out_off"
echo "end_s1_offset_mv = $&end_s1_mv"
echo "end_x_offset_mv = $&end_x_mv"
let worst = abs(start_s1_mv)
if abs(start_x_mv) > worst
  let worst = abs(start_x_mv)
end
if abs(end_s1_mv) > worst
  let worst = abs(end_s1_mv)
end
if abs(end_x_mv) > worst
  let worst = abs(end_x_mv)
end
echo "held_offset_max_mv = $&worst"
.endc
.end
