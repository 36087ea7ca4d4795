Ambient light steps with the mode on
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.include spice/rhimir.spice
.param vc1=0.01 vc2=0.1 step=10u
VDD vdd 0 {vdd}
.include benches/channel.inc
* DC photocurrent from 0 to the step's level in 1 us at 0.3 ms
IPD vdd in dc 0 pwl(0 0 300u 0 301u {step})

* channel, mode on, and load
Xdut vdd 0 ibias in vc1 vc2 out vdd rhimir
COUT out 0 2p

* operating point guide, see the gain bench
.nodeset v(xdut.xamp.g)=0.6

.control
set num_threads=1
* Vectors live in the constant plot, made before the first analysis.
compose step_list values 10u 20u
let settle_ms = -1
let held_max = -1
let k = 0
while k < 2
  let step_now = step_list[k]
  let step_ua = step_now * 1e6
  alterparam step = $&step_now
  reset
  tran 2u 3.3m 0 2u
  let last = length(time) - 1
  * rest before the step and at the end
  meas tran out_before avg v(out) from=200u to=300u
  meas tran out_final avg v(out) from=3.2m to=3.3m
  let s1_offset_mv = (v(xdut.xamp.s1)[last] - v(vc1)[last]) * 1e3
  let x_offset_mv = (v(xdut.xamp.x)[last] - v(vc2)[last]) * 1e3
  let rest_shift_mv = (out_final - out_before) * 1e3
  echo "step_ua_$&k = $&step_ua"
  echo "end_s1_offset_mv_$&k = $&s1_offset_mv"
  echo "end_x_offset_mv_$&k = $&x_offset_mv"
  echo "rest_shift_mv_$&k = $&rest_shift_mv"
  let offset_now = abs(s1_offset_mv)
  if abs(x_offset_mv) > offset_now
    let offset_now = abs(x_offset_mv)
  end
  if offset_now > held_max
    let held_max = offset_now
  end
  * settling after 10 uA, the last time OUT leaves 5 mV about its final rest
  if k = 0
    let settle_error = abs(v(out) - out_final)
    let settle = -1
    meas tran settle when settle_error=5m fall=last
    if settle > 0 and offset_now < 5
      let settle_ms = (settle - 300u) * 1e3
    end
  end
  let k = k + 1
end
if settle_ms > 0
  echo "settle_ms = $&settle_ms"
end
echo "held_offset_max_mv = $&held_max"
.endc
.end
