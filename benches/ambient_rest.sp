OUT's rest against DC photocurrent with the ambient light mode on and off
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.include spice/rhimir.spice
.param vc1=0.01 vc2=0.1 amb_on=1
VDD vdd 0 {vdd}
.include benches/channel.inc
IPD vdd in dc 0
* AMB at VDD turns the mode on, at VSS off
VAMB amb 0 {amb_on * vdd}

* channel and load
Xdut vdd 0 ibias in vc1 vc2 out amb rhimir
COUT out 0 2p

* operating point guide, see the gain bench
.nodeset v(xdut.xamp.g)=0.6

.control
set num_threads=1
* DC photocurrent from 0 to 2 uA in 0.1 uA steps, where the channel leaves its
* held state with the mode off, then to 20 uA in 1 uA steps
compose fine values 0 0.1u 0.2u 0.3u 0.4u 0.5u 0.6u 0.7u 0.8u 0.9u 1u 1.1u 1.2u 1.3u 1.4u 1.5u 1.6u 1.7u 1.8u 1.9u 2u
compose coarse values 3u 4u 5u 6u 7u 8u 9u 10u 11u 12u 13u 14u 15u 16u 17u 18u 19u 20u
let count = length(fine) + length(coarse)
echo "point_count = $&count"
let idc_now = 0
let idc_ua = 0
let out_now = 0
let s1_offset_mv = 0
let x_offset_mv = 0
let held_count = 0
* the mode on first, then off
foreach amb 1 0
  set mode = on
  if $amb = 0
    set mode = off
    alterparam amb_on = 0
    reset
  end
  let held_count = 0
  let k = 0
  while k < count
    if k < length(fine)
      let idc_now = fine[k]
    else
      let idc_now = coarse[k - length(fine)]
    end
    alter @ipd[dc] = $&idc_now
    * each point is a fresh operating point from the nodeset
    op
    let idc_ua = idc_now * 1e6
    let out_now = v(out)
    let s1_offset_mv = (v(xdut.xamp.s1) - v(vc1)) * 1e3
    let x_offset_mv = (v(xdut.xamp.x) - v(vc2)) * 1e3
    * a point is held where S1 sits within 5 mV of the VC1 pin
    let held = 0
    if abs(s1_offset_mv) < 5
      let held = 1
      let held_count = held_count + 1
    end
    let point = k + 1
    * names end in the mode and the point, as out_v_on3
    echo "idc_ua_$mode$&point = $&idc_ua"
    echo "out_v_$mode$&point = $&out_now"
    echo "s1_offset_mv_$mode$&point = $&s1_offset_mv"
    echo "x_offset_mv_$mode$&point = $&x_offset_mv"
    echo "held_$mode$&point = $&held"
    let k = k + 1
  end
  echo "held_count_$mode = $&held_count"
end
.endc
.end
