Control pins outside their range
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

* operating point guide, see the gain bench
.nodeset v(xamp.g)=0.6

.control
set num_threads=1
* Every operating point comes from a 100 us transient from rest. At ss_cold,
* Newton with gmin and source stepping landed at random on a false state with
* S1 10.6 mV and X 39.7 mV off their pins.
option noopiter gminsteps=0 srcsteps=0
optran 0 0 0 50n 100u 0
* Results of the op are copied into vectors made here, because the vectors
* of an analysis's own plot are out of reach once the ac analysis runs.
let vc1_now = 0
let vc2_now = 0
let s1_offset_mv = 0
let x_offset_mv = 0
let s1_held = 0
let x_held = 0
let out_v = 0
let gain_now = 0

* VC1 out of range with VC2 at 10 mV and 100 mV, then VC2 out of range
foreach moved 1 2
  foreach other 10 100
    foreach pin 0 5 150 300
      if $moved = 1
        let vc1_now = $pin / 1000
        let vc2_now = $other / 1000
        set point = vc1_{$pin}mv_vc2_{$other}mv
      else
        let vc1_now = $other / 1000
        let vc2_now = $pin / 1000
        set point = vc1_{$other}mv_vc2_{$pin}mv
      end
      alterparam vc1 = $&vc1_now
      alterparam vc2 = $&vc2_now
      reset
      * reset drops the options, so they are set again
      option noopiter gminsteps=0 srcsteps=0
      optran 0 0 0 50n 100u 0
      op
      let s1_offset_mv = (v(xamp.s1) - v(vc1)) * 1e3
      let x_offset_mv = (v(xamp.x) - v(vc2)) * 1e3
      let out_v = v(out)
      * held as in the gain bench, within 5 mV of the pin
      let s1_held = 0
      let x_held = 0
      if abs(s1_offset_mv) < 5
        let s1_held = 1
      end
      if abs(x_offset_mv) < 5
        let x_held = 1
      end
      ac lin 1 10k 10k
      let gain_now = mag(i(vprobe))
      echo "gain_$point = $&gain_now"
      echo "s1_offset_mv_$point = $&s1_offset_mv"
      echo "x_offset_mv_$point = $&x_offset_mv"
      echo "s1_held_$point = $&s1_held"
      echo "x_held_$point = $&x_held"
      echo "out_v_$point = $&out_v"
    end
  end
end
.endc
.end
