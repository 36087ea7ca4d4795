Whole channel tracking a control step
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.include spice/rhimir.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include benches/channel.inc
IPD vdd in dc 0 sin(0 0.2u 10k)

* channel and load
Xdut vdd 0 ibias in vc1 vc2 out 0 rhimir
COUT out 0 2p

* VC1 steps from 10 mV to 100 mV at 305 us with a 1 us edge
* The pulse overrides the fixture's DC value on the same source.
.control
set num_threads=1
alter @vc1[pulse] = [ 0.01 0.1 305u 1u 1u 1 2 ]
save v(out) v(xdut.xamp.s1) v(vc1)
tran 50n 600u 0 100n
* amplitudes over two periods before the step and two after settling
let pp_before = -1
let pp_after = -1
meas tran pp_before pp v(out) from=100u to=300u
meas tran pp_after pp v(out) from=400u to=600u
if pp_before > 0
  if pp_after > 0
    * the ratio falls from 10 to 1, so the amplitude must fall tenfold
    let tracking_error_pct = 100 * abs(pp_before / pp_after / 10 - 1)
    let amplitude_before_mv = pp_before * 500
    let amplitude_after_mv = pp_after * 500
    echo "amplitude_before_mv = $&amplitude_before_mv"
    echo "amplitude_after_mv = $&amplitude_after_mv"
    echo "tracking_error_pct = $&tracking_error_pct"
  end
end
* recovery, the last time S1 is more than 1 mV from the VC1 pin after the step
let s1_excursion = abs(v(xdut.xamp.s1) - v(vc1))
let s1_excursion_peak = -1
meas tran s1_excursion_peak max s1_excursion from=305u to=600u
if s1_excursion_peak >= 0
  if s1_excursion_peak < 1m
    echo "recovery_us = 0"
  else
    let recovery = -1
    meas tran recovery when s1_excursion=1m fall=last from=305u
    if recovery > 0
      let recovery_us = (recovery - 305u) * 1e6
      echo "recovery_us = $&recovery_us"
    end
  end
end
.endc
.end
