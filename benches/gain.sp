Current gain against VC2/VC1 at the control points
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
* control points P1 to P7, then (100, 10) mV for the stretch row
compose vc1_list values 0.01 0.01 0.01 0.0333 0.1 0.1 0.03 0.1
compose vc2_list values 0.1 0.03 0.01 0.01 0.03 0.1 0.1 0.01
let error_max = 0
let s1_offset_max = 0
let x_offset_max = 0
let vc1_pin_max = 0
let count = 0
let k = 0
while k < 8
  let point = k + 1
  let vc1_now = vc1_list[k]
  let vc2_now = vc2_list[k]
  alterparam vc1 = $&vc1_now
  alterparam vc2 = $&vc2_now
  reset
  op
  * offsets at the drains of M1 and M2
  let s1_offset_mv = (v(xamp.s1) - v(vc1)) * 1e3
  let x_offset_mv = (v(xamp.x) - v(vc2)) * 1e3
  echo "s1_offset_mv_p$&point = $&s1_offset_mv"
  echo "x_offset_mv_p$&point = $&x_offset_mv"
  * currents out of the control pins into their sources
  let vc1_pin_ua = i(vc1) * 1e6
  let vc2_pin_ua = i(vc2) * 1e6
  echo "vc1_pin_ua_p$&point = $&vc1_pin_ua"
  echo "vc2_pin_ua_p$&point = $&vc2_pin_ua"
  * worst offsets and VC1 pin current over P1 to P7, in this plot's vectors
  if k < 7
    if abs(s1_offset_mv) > s1_offset_max
      let s1_offset_max = abs(s1_offset_mv)
    end
    if abs(x_offset_mv) > x_offset_max
      let x_offset_max = abs(x_offset_mv)
    end
    if abs(vc1_pin_ua) > vc1_pin_max
      let vc1_pin_max = abs(vc1_pin_ua)
    end
  end
  * offsets at the replica drains
  let bias_replica_offset_mv = (v(xamp.xrep.sr1) - v(vc1)) * 1e3
  let cancel_replica_offset_mv = (v(xamp.xrep.sr2) - v(vc2)) * 1e3
  echo "bias_replica_offset_mv_p$&point = $&bias_replica_offset_mv"
  echo "cancel_replica_offset_mv_p$&point = $&cancel_replica_offset_mv"
  * A point counts only where both drains and the replica drains are held, so a
  * false operating point or a replica out of headroom gives no figure. The
  * cancellation replica is cut off by design where I2 is below Imin (VC2 = 10 mV).
  let cancel_held = 1
  if vc2_now > 0.02 and abs(cancel_replica_offset_mv) > 5
    let cancel_held = 0
  end
  set held = 0
  if abs(s1_offset_mv) < 5 and abs(x_offset_mv) < 5 and abs(bias_replica_offset_mv) < 5 and cancel_held > 0
    set held = 1
  end
  ac lin 1 10k 10k
  * gain at 10 kHz against the ratio at the pins' sources
  let gain_now = mag(i(vprobe))
  let error_now = 100 * (gain_now / (vc2_now / vc1_now) - 1)
  echo "gain_p$&point = $&gain_now"
  echo "error_pct_p$&point = $&error_now"
  if k < 7
    if abs(error_now) > error_max
      let error_max = abs(error_now)
    end
    let count = count + $held
  else
    let error_r0p1 = abs(error_now)
  end
  let k = k + 1
end
if count = 7
  echo "error_max_pct = $&error_max"
  echo "error_r0p1_pct = $&error_r0p1"
  echo "s1_offset_max_mv = $&s1_offset_max"
  echo "x_offset_max_mv = $&x_offset_max"
  echo "vc1_pin_max_ua = $&vc1_pin_max"
end
.endc
.end
