Gain law and output rest with the ambient light mode on
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.param vc1=0.01 vc2=0.1 ambient=0
VDD vdd 0 {vdd}
.include benches/channel.inc
* DC photocurrent under the 10 kHz signal
IPD vdd in dc {ambient} ac 1
* mode on
VAMB amb 0 {vdd}

* amplifier, gain probe, TIA and load
Xamp vdd 0 ibias in vc1 vc2 z vref iota amb rhimir_amp
VPROBE z zin 0
Xtia vdd 0 zin vref out iota rhimir_tia
COUT out 0 2p

* operating point guide, see the gain bench
.nodeset v(xamp.g)=0.6

.control
set num_threads=1
* Vectors live in the constant plot, made before the first analysis, since
* each operating point opens a new plot that hides the ones before.
* control points P1 to P7, each with no light and with 10 uA
compose vc1_list values 0.01 0.01 0.01 0.0333 0.1 0.1 0.03
compose vc2_list values 0.1 0.03 0.01 0.01 0.03 0.1 0.1
compose ambient_list values 0 10u
compose rest_vc2 values 0.1 0.01
let error_max = 0
let count = 0
let shift_max = 0
let rest_count = 0
let out_dark = 0
let k = 0
while k < 7
  let point = k + 1
  let vc1_now = vc1_list[k]
  let vc2_now = vc2_list[k]
  alterparam vc1 = $&vc1_now
  alterparam vc2 = $&vc2_now
  let j = 0
  while j < 2
    let ambient_now = ambient_list[j]
    alterparam ambient = $&ambient_now
    reset
    op
    * held drains and servo
    let s1_offset_mv = (v(xamp.s1) - v(vc1)) * 1e3
    let x_offset_mv = (v(xamp.x) - v(vc2)) * 1e3
    let servo_mv = (v(xamp.g) - v(xamp.vg0)) * 1e3
    if j = 0
      echo "dark_s1_offset_mv_p$&point = $&s1_offset_mv"
      echo "dark_x_offset_mv_p$&point = $&x_offset_mv"
      echo "dark_g_to_vg0_mv_p$&point = $&servo_mv"
    else
      echo "lit_s1_offset_mv_p$&point = $&s1_offset_mv"
      echo "lit_x_offset_mv_p$&point = $&x_offset_mv"
      echo "lit_g_to_vg0_mv_p$&point = $&servo_mv"
    end
    * A point counts only where both drains are held and G is back near VG0,
    * so a false operating point or a servo at its rail gives no figure.
    set held = 0
    if abs(s1_offset_mv) < 5 and abs(x_offset_mv) < 5 and abs(servo_mv) < 50
      set held = 1
    end
    ac lin 1 10k 10k
    let gain_now = mag(i(vprobe))
    let error_now = 100 * (gain_now / (vc2_now / vc1_now) - 1)
    if j = 0
      echo "dark_gain_p$&point = $&gain_now"
      echo "dark_error_pct_p$&point = $&error_now"
    else
      echo "lit_gain_p$&point = $&gain_now"
      echo "lit_error_pct_p$&point = $&error_now"
    end
    if abs(error_now) > error_max
      let error_max = abs(error_now)
    end
    let count = count + $held
    let j = j + 1
  end
  let k = k + 1
end
if count = 14
  echo "error_max_pct = $&error_max"
end

* output rest at 20 uA against no light, P1 and P3
let k = 0
alterparam vc1 = 0.01
while k < 2
  let point = 2 * k + 1
  let vc2_now = rest_vc2[k]
  alterparam vc2 = $&vc2_now
  alterparam ambient = 0
  reset
  op
  let out_dark = v(out)
  alterparam ambient = 20u
  reset
  op
  let s1_offset_mv = (v(xamp.s1) - v(vc1)) * 1e3
  let x_offset_mv = (v(xamp.x) - v(vc2)) * 1e3
  let shift_mv = (v(out) - out_dark) * 1e3
  echo "rest_dark_v_p$&point = $&out_dark"
  echo "rest_shift_mv_p$&point = $&shift_mv"
  echo "rest_s1_offset_mv_p$&point = $&s1_offset_mv"
  echo "rest_x_offset_mv_p$&point = $&x_offset_mv"
  if abs(s1_offset_mv) < 5 and abs(x_offset_mv) < 5
    let rest_count = rest_count + 1
  end
  if abs(shift_mv) > shift_max
    let shift_max = abs(shift_mv)
  end
  let k = k + 1
end
if rest_count = 2
  echo "rest_shift_max_mv = $&shift_max"
end
.endc
.end
