DC photocurrent tolerance at four gains
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.param vc1=0.01 vc2=0.1 idc=0
VDD vdd 0 {vdd}
.include benches/channel.inc
IPD vdd in dc {idc} ac 1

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
* gains 10, 3, 1 and 0.3 at the control points P1 to P4
compose vc1_list values 0.01 0.01 0.01 0.0333
compose vc2_list values 0.1 0.03 0.01 0.01
echo "ratio step idc_a transimpedance_ohm current_gain s1_offset_mv x_offset_mv" > dc_tolerance.txt
let k = 0
let step = 0
let deviation_db = 0
let zt_zero = 1
let idc_now = 0
* Results of the op are copied into vectors made here, because the vectors
* of an analysis's own plot are out of reach once the ac analysis runs.
let s1_offset_mv = 0
let x_offset_mv = 0
foreach ratio 10 3 1 0.3
  let vc1_now = vc1_list[k]
  let vc2_now = vc2_list[k]
  alterparam vc1 = $&vc1_now
  alterparam vc2 = $&vc2_now
  alterparam idc = 0
  reset
  * reset drops the options, so they are set again
  option noopiter gminsteps=0 srcsteps=0
  optran 0 0 0 50n 100u 0
  let step = 0
  let deviation_db = 0
  * DC current from zero, then 20 nA upwards in half-octave steps
  * The sweep stops at the first step past 1 dB, which the post script interpolates.
  while step < 24 and deviation_db < 1
    let idc_now = 0
    if step > 0
      let idc_now = 20n * 2 ^ ((step - 1) / 2)
    end
    alter @ipd[dc] = $&idc_now
    op
    let s1_offset_mv = (v(xamp.s1) - v(vc1)) * 1e3
    let x_offset_mv = (v(xamp.x) - v(vc2)) * 1e3
    ac lin 1 10k 10k
    let zt_now = mag(v(out))
    let gain_now = mag(i(vprobe))
    echo "$ratio $&step $&idc_now $&zt_now $&gain_now $&s1_offset_mv $&x_offset_mv" >> dc_tolerance.txt
    if step = 0
      let zt_zero = zt_now
    end
    let deviation_db = abs(20 * log10(zt_now / zt_zero))
    let step = step + 1
  end
  let k = k + 1
end
.endc
.end
