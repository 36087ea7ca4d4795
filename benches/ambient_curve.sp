Frequency response with the ambient light mode
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.include spice/rhimir.spice
.param vc1=0.01 vc2=0.1 amb_on=1
VDD vdd 0 {vdd}
.include benches/channel.inc
IPD vdd in dc 0 ac 1
* AMB at VDD turns the mode on, at VSS off
VAMB amb 0 {amb_on * vdd}

* channel and load
Xdut vdd 0 ibias in vc1 vc2 out amb rhimir
COUT out 0 2p

* operating point guide, see the gain bench
.nodeset v(xdut.xamp.g)=0.6

.control
set num_threads=1
* cases: the mode on with 10 uA at P1 and at P6, the mode off in the dark at P1
compose vc1_list values 0.01 0.1 0.01
compose vc2_list values 0.1 0.1 0.1
compose amb_list values 1 1 0
compose idc_list values 10u 10u 0
let k = 0
let s1_offset_mv = 0
let idc_now = 0
foreach name on_p1 on_p6 off_p1
  let vc1_now = vc1_list[k]
  let vc2_now = vc2_list[k]
  let amb_now = amb_list[k]
  let idc_now = idc_list[k]
  alterparam vc1 = $&vc1_now
  alterparam vc2 = $&vc2_now
  alterparam amb_on = $&amb_now
  reset
  alter @ipd[dc] = $&idc_now
  op
  * the curve counts only where S1 sits within 5 mV of the VC1 pin
  let s1_offset_mv = (v(xdut.xamp.s1) - v(vc1)) * 1e3
  let held = 0
  if abs(s1_offset_mv) < 5
    let held = 1
  end
  echo "s1_offset_mv_$name = $&s1_offset_mv"
  echo "held_$name = $&held"
  ac dec 20 10 10meg
  * transimpedance in dB Ohm, written for the plot
  let zt_db = db(v(out))
  wrdata ambient_curve_{$name}.txt zt_db
  * mid-band transimpedance at 100 kHz and the corners on either side
  let zt = mag(v(out))
  let zt_100k = -1
  meas ac zt_100k find zt at=100k
  if zt_100k > 0
    let zt_100k_kohm = zt_100k / 1e3
    echo "zt_100k_kohm_$name = $&zt_100k_kohm"
    let zt_ref = zt_100k * 0.70711
    let f_high = -1
    meas ac f_high when zt=zt_ref fall=last
    if f_high > 0
      let f3db_mhz = f_high / 1e6
      echo "f3db_mhz_$name = $&f3db_mhz"
    end
    * the servo's high-pass, where the mode is on
    if amb_now > 0
      let f_low = -1
      meas ac f_low when zt=zt_ref rise=1
      if f_low > 0
        let highpass_hz = f_low
        echo "highpass_hz_$name = $&highpass_hz"
      end
    end
    * transimpedance at 10 Hz against mid-band
    let zt_10 = zt[0]
    let low_db = 20 * log10(zt_10 / zt_100k)
    echo "low_db_$name = $&low_db"
  end
  let k = k + 1
end
.endc
.end
