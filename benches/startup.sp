Start-up from a supply ramp
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.include spice/rhimir.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 pwl(0 0 10u {vdd})
.include benches/channel.inc
IPD vdd in dc 0

* channel and load
Xdut vdd 0 ibias in vc1 vc2 out 0 rhimir
COUT out 0 2p


.control
set num_threads=1
* the easy case (10, 100) mV and the slow one (10, 10) mV
compose vc2_list values 0.1 0.01
let settle_max = 0
let runs = 0
let k = 0
while k < 2
  let point = k + 1
  let vc2_now = vc2_list[k]
  alterparam vc2 = $&vc2_now
  reset
  * supply ramp from zero
  tran 20n 150u 0 50n uic
  let last = length(time) - 1
  let out_final = v(out)[last]
  echo "out_final_v_$&point = $&out_final"
  * The live operating point is proved by what each conveyor holds. A dead main
  * conveyor leaves OUT at VREF and lets X drift from VC2, and a dead replica
  * conveyor lets its drain drift from its control pin.
  let iz_ua = (v(xdut.vref)[last] - out_final) / 50e3 * 1e6
  let x_offset_mv = (v(xdut.xamp.x)[last] - v(vc2)[last]) * 1e3
  let bias_replica_offset_mv = (v(xdut.xamp.xrep.sr1)[last] - v(vc1)[last]) * 1e3
  let cancel_replica_offset_mv = (v(xdut.xamp.xrep.sr2)[last] - v(vc2)[last]) * 1e3
  echo "iz_estimate_ua_$&point = $&iz_ua"
  echo "x_offset_mv_$&point = $&x_offset_mv"
  echo "bias_replica_offset_mv_$&point = $&bias_replica_offset_mv"
  echo "cancel_replica_offset_mv_$&point = $&cancel_replica_offset_mv"
  let alive = 1
  if iz_ua < 1
    let alive = 0
  end
  if abs(x_offset_mv) > 3
    let alive = 0
  end
  if abs(bias_replica_offset_mv) > 3
    let alive = 0
  end
  * the cancellation replica is cut off by design when I2 is below Imin
  if point = 1
    if abs(cancel_replica_offset_mv) > 3
      let alive = 0
    end
  end
  if alive = 0
    echo "startup_conveyor_dead_$&point = 1"
  end
  * settling, the last time OUT leaves a 5 mV band around its final value
  let settle_error = abs(v(out) - out_final)
  let settle = -1
  meas tran settle when settle_error=5m fall=last
  if settle > 0
    if alive = 1
      let settle_now = (settle - 10u) * 1e6
      echo "settle_us_$&point = $&settle_now"
      if settle_now > settle_max
        let settle_max = settle_now
      end
      let runs = runs + 1
    end
  end
  let k = k + 1
end
if runs = 2
  echo "settle_us = $&settle_max"
end
.endc
.end
