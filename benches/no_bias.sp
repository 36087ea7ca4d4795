Channel without its bias current
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 pwl(0 0 10u {vdd})
.include benches/channel.inc
* 20 nA at 10 kHz, small at every gain
IPD vdd in dc 0 sin(0 20n 10k)

* amplifier, gain probe, TIA and load
Xamp vdd 0 ibias in vc1 vc2 z vref iota 0 rhimir_amp
VPROBE z zin 0
Xtia vdd 0 zin vref out iota rhimir_tia
COUT out 0 2p

.control
set num_threads=1
save i(vdd) i(vprobe) v(out) v(ibias)
* Results go into vectors made here, because the vectors of a transient's
* own plot are out of reach once the next case resets the circuit.
let count = 0
let idd_ua = 0
let out_v = 0
let iz_ua = 0
let gain_now = 0
let ibias_v = 0
let t_end = 0

* the bias current as it should be, the reference off with its 100 MOhm, and the pin open
foreach number 1 2 3
  set case = bias
  if $number > 1
    set case = reference_off
    alterparam ibias_ua = 0
  end
  reset
  if $number > 2
    set case = open
    alter @rbias[resistance] = 1e12
  end
  * supply ramp from zero, as at power-up
  tran 50n 300u 0 100n uic
  let t_end = time[length(time) - 1]
  if t_end < 299.9u
    echo "no_bias: transient stopped at $&t_end s"
    quit 1
  end
  * levels averaged over the last signal period
  meas tran idd_average avg i(vdd) from=200u to=300u
  meas tran out_average avg v(out) from=200u to=300u
  meas tran iz_average avg i(vprobe) from=200u to=300u
  meas tran ibias_average avg v(ibias) from=200u to=300u
  let idd_ua = -idd_average * 1e6
  let out_v = out_average
  let iz_ua = iz_average * 1e6
  let ibias_v = ibias_average
  * current gain from the fundamental of the probe current, fourier names its results by its call count
  fourier 10k i(vprobe)
  let count = count + 1
  set tag = "$&count"
  let gain_now = fourier{$tag}1[1][1] / 20n
  echo "idd_ua_$case = $&idd_ua"
  echo "out_v_$case = $&out_v"
  echo "iz_ua_$case = $&iz_ua"
  echo "ibias_v_$case = $&ibias_v"
  echo "gain_$case = $&gain_now"
end
.endc
.end
