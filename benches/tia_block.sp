TIA block bench: loop phase margin, bandwidth, gain, output level and distortion
* The sign-off tool supplies the corner libraries, .temp, .param vdd and the
* leaf cell rhimir_ota. Figures print as "name = value"; a failed
* measurement prints "name = failed".
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice

.param iz=4u cz=500f
.option method=gear reltol=1e-4

* supply and reference
VDD vdd 0 {vdd}
VREF ref 0 {vdd/2}

* loop gain by Tian probe between the OTA output and the feedback A end
* copy one takes the voltage injection, copy two the current injection
IBV vdd ibv dc 1u
IZV vdd inv dc {iz}
CZV inv 0 {cz}
XOTAV vdd 0 inv ref outv ibv rhimir_ota
CLV outv 0 2p
VPV av outv dc 0 ac 1
XFBV av inv 0 rhimir_tia_fb

IBI vdd ibi dc 1u
IZI vdd ini dc {iz}
CZI ini 0 {cz}
XOTAI vdd 0 ini ref outi ibi rhimir_ota
CLI outi 0 2p
VPI ai outi dc 0
IPI 0 outi dc 0 ac 1
XFBI ai ini 0 rhimir_tia_fb

* closed loop transimpedance, supply currents through ammeters
VMDD vdd vdd_tia dc 0
VMSS vss_tia 0 dc 0
IB vdd ib dc 1u
* 2 uA of 10 kHz signal for the distortion run
IZ vdd in dc {iz} ac 1 sin({iz} 2u 10k)
CZ in 0 {cz}
XTIA vdd_tia vss_tia in ref out ib rhimir_tia
CL out 0 2p

.control
set num_threads=1
set pmmin = 1000
set bwmin = 1000
set gainmin = 1000
foreach czv 50f 500f
  foreach izv 2u 4u 6.5u
    set tag = cz{$czv}_iz{$izv}
    alterparam iz = $izv
    alterparam cz = $czv
    reset
    * operating point
    op
    let out_v = v(out)
    let idd_ua = i(vmdd)*1e6
    let iss_ua = i(vmss)*1e6
    echo "tia_out_v_$tag = $&out_v"
    echo "tia_idd_ua_$tag = $&idd_ua"
    echo "tia_iss_ua_$tag = $&iss_ua"
    * own current of the amplifier, the bias input included and Iz left out
    let ota_ua = iss_ua - $izv*1e6
    echo "tia_ota_ua_$tag = $&ota_ua"
    * loop gain and closed loop response
    ac dec 40 10 1g
    let vx1 = v(outv)
    let ix1 = i(vpv)
    let vx2 = v(outi)
    let ix2 = i(vpi)
    let loop = -1/(1-1/(2*(ix1*vx2 - vx1*ix2) - vx1 - ix2))
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    let zt_db = db(v(out))
    let gain_db = loop_db[0]
    let zt0_db = zt_db[0]
    echo "tia_loop_gain_db_$tag = $&gain_db"
    if gain_db < $gainmin
      set gainmin = $&gain_db
    end
    let fc = -1
    meas ac fc when loop_db=0
    let phase = 1e30
    if fc > 0
      meas ac phase find loop_deg at=fc
    end
    if phase < 1e29
      let pm = 180 + phase
      let fc_mhz = fc/1e6
      echo "tia_fc_mhz_$tag = $&fc_mhz"
      echo "tia_pm_deg_$tag = $&pm"
      if pm < $pmmin
        set pmmin = $&pm
      end
    else
      echo "tia_pm_deg_$tag = failed"
      set pmmin = failed
    end
    let bw = -1
    meas ac bw when zt_db=zt0_db-3
    if bw > 0
      let bw_mhz = bw/1e6
      echo "tia_bw_mhz_$tag = $&bw_mhz"
      if bw_mhz < $bwmin
        set bwmin = $&bw_mhz
      end
    else
      echo "tia_bw_mhz_$tag = failed"
      set bwmin = failed
    end
    let zpk = -1
    meas ac zpk max zt_db
    if zpk > 0
      let peak_db = zpk - zt0_db
      echo "tia_peaking_db_$tag = $&peak_db"
    else
      echo "tia_peaking_db_$tag = failed"
    end
  end
end
echo "tia_pm_deg = $pmmin"
echo "tia_bw_mhz = $bwmin"
echo "tia_loop_gain_db = $gainmin"

* output swing, where the transresistance stays within 0.5 % of its value at 4 uA
alterparam iz = 4u
alterparam cz = 500f
reset
dc IZ -16u 16u 0.05u
let rt = -deriv(v(out))
let rt4 = -1
meas dc rt4 find rt at=4u
if rt4 > 0
  let ratio = rt/rt4
  let swing_high = -1
  let swing_low = -1
  meas dc swing_high find v(out) when ratio=0.995 rise=1
  meas dc swing_low find v(out) when ratio=0.995 fall=last
  let rt_kohm = rt4/1e3
  echo "tia_transresistance_kohm = $&rt_kohm"
  if swing_high > 0
    echo "tia_swing_high_v = $&swing_high"
  else
    echo "tia_swing_high_v = failed"
  end
  if swing_low > 0
    echo "tia_swing_low_v = $&swing_low"
  else
    echo "tia_swing_low_v = failed"
  end
else
  echo "tia_transresistance_kohm = failed"
end

* distortion, 2 uA at 10 kHz on 4 uA
reset
tran 20n 300u 0 20n
* fourier takes the last period, two periods after the start
fourier 10k v(out)
let thd_pct = thd11
let amplitude_mv = fourier11[1][1] * 1e3
echo "tia_amplitude_mv = $&amplitude_mv"
echo "tia_thd_pct = $&thd_pct"
.endc
.end
