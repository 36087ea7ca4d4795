Response of the ambient light mode, flicker, passband and bandwidth
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.param vc1=0.01 vc2=0.1 ambient=10u mode=1
VDD vdd 0 {vdd}
.include benches/channel.inc
* DC photocurrent under the signal
IPD vdd in dc {ambient} ac 1
* mode on at 1, off at 0
VAMB amb 0 {vdd*mode}

* amplifier, TIA and load
Xamp vdd 0 ibias in vc1 vc2 z vref iota amb rhimir_amp
Xtia vdd 0 z vref out iota rhimir_tia
COUT out 0 2p

* operating point guide, see the gain bench
.nodeset v(xamp.g)=0.6

.control
set num_threads=1
* Vectors live in the constant plot, made before the first analysis.
* P1 (10, 100) mV and P6 (100, 100) mV
compose vc1_list values 0.01 0.1
let flicker_max = -1000
let passband_max = 0
let held_count = 0
let f3db_mhz = 0
let z_on = 0
let z_off = 0
let k = 0
while k < 2
  let point = 5 * k + 1
  let vc1_now = vc1_list[k]
  alterparam vc1 = $&vc1_now
  * mode on, 10 uA
  alterparam mode = 1
  alterparam ambient = 10u
  reset
  op
  let s1_offset_mv = (v(xamp.s1) - v(vc1)) * 1e3
  let x_offset_mv = (v(xamp.x) - v(vc2)) * 1e3
  echo "lit_s1_offset_mv_p$&point = $&s1_offset_mv"
  echo "lit_x_offset_mv_p$&point = $&x_offset_mv"
  if abs(s1_offset_mv) < 5 and abs(x_offset_mv) < 5
    let held_count = held_count + 1
  end
  ac dec 40 10 100meg
  let zt = mag(v(out))
  meas ac z100 find zt at=100
  meas ac z10k find zt at=10k
  meas ac z30k find zt at=30k
  * 100 Hz flicker against the 10 kHz signal
  let flicker_db = 20 * log10(z100 / z10k)
  echo "flicker_db_p$&point = $&flicker_db"
  if flicker_db > flicker_max
    let flicker_max = flicker_db
  end
  * the servo's share of the loss at 10 kHz, against the flat band at 30 kHz
  let highpass_loss_pct = 100 * (1 - z10k / z30k)
  echo "highpass_loss_pct_p$&point = $&highpass_loss_pct"
  * bandwidth at +20 dB, against the flat band at 30 kHz
  if point = 1
    let z_ref = z30k * 0.70711
    meas ac f3 when zt=z_ref fall=last
    let f3db_mhz = f3 / 1e6
    echo "lit_f3db_mhz = $&f3db_mhz"
  end
  * 10 kHz gain with no light, mode on and mode off
  alterparam ambient = 0
  reset
  op
  ac lin 1 10k 10k
  let z_on = mag(v(out))
  alterparam mode = 0
  reset
  op
  ac lin 1 10k 10k
  let z_off = mag(v(out))
  let passband_pct = 100 * (z_on / z_off - 1)
  echo "passband_pct_p$&point = $&passband_pct"
  if abs(passband_pct) > passband_max
    let passband_max = abs(passband_pct)
  end
  let k = k + 1
end
if held_count = 2
  echo "flicker_max_db = $&flicker_max"
  echo "passband_max_pct = $&passband_max"
  echo "f3db_mhz = $&f3db_mhz"
end
.endc
.end
