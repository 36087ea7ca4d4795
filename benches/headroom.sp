Headroom of the saturated devices at the control points
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include benches/channel.inc
IPD vdd in dc 0

* amplifier, TIA and load
Xamp vdd 0 ibias in vc1 vc2 z vref iota rhimir_amp
Xtia vdd 0 z vref out iota rhimir_tia
COUT out 0 2p

* operating point guide, see the gain bench
.nodeset v(xamp.g)=0.6

.control
set num_threads=1
* saturated devices of the core, the bias replica and the IG, I4 and level shift sources,
* and the diode-connected devices, whose VDS equals their VGS and which are printed only;
* the labels follow both lists in order
set devices = ( n.xamp.xcore.xm3.nsg13_lv_nmos n.xamp.xcore.xm3c.nsg13_lv_nmos n.xamp.xcore.xm4.nsg13_lv_nmos n.xamp.xcore.xm27.nsg13_lv_nmos n.xamp.xcore.xm27c.nsg13_lv_nmos n.xamp.xrep.xm3r.nsg13_lv_nmos n.xamp.xrep.xm3rc.nsg13_lv_nmos n.xamp.xrep.xmp1.nsg13_lv_pmos n.xamp.xrep.xmq1.nsg13_lv_pmos n.xamp.xrep.xmq1c.nsg13_lv_pmos n.xamp.xrep.xmo1.nsg13_lv_pmos n.xamp.xrep.xmo1c.nsg13_lv_pmos n.xamp.xrep.xmi1.nsg13_lv_pmos n.xamp.xrep.xmi2.nsg13_lv_pmos n.xamp.xrep.xmi2c.nsg13_lv_pmos n.xamp.xbias.xmg1.nsg13_lv_pmos n.xamp.xbias.xmg2.nsg13_lv_pmos n.xamp.xbias.xm41.nsg13_lv_pmos n.xamp.xbias.xm42.nsg13_lv_pmos n.xamp.xbias.xmx1.nsg13_lv_pmos n.xamp.xbias.xmx1c.nsg13_lv_pmos n.xamp.xbias.xmx2.nsg13_lv_pmos n.xamp.xbias.xmx2c.nsg13_lv_pmos n.xamp.xbias.xmnx2.nsg13_lv_nmos n.xamp.xcore.xm4k.nsg13_lv_nmos n.xamp.xbias.xmb.nsg13_lv_nmos )
set diodes = ( n.xamp.xcore.xm28.nsg13_lv_nmos n.xamp.xcore.xm28k.nsg13_lv_nmos n.xamp.xrep.xm4r.nsg13_lv_nmos n.xamp.xrep.xm4rk.nsg13_lv_nmos )
set labels = ( core_m3 core_m3c core_m4 core_m27 core_m27c replica_m3r replica_m3rc replica_mp1 replica_mq1 replica_mq1c replica_mo1 replica_mo1c replica_mi1 replica_mi2 replica_mi2c bias_mg1 bias_mg2 bias_m41 bias_m42 bias_mx1 bias_mx1c bias_mx2 bias_mx2c bias_mnx2 core_m4k bias_mb diode_core_m28 diode_core_m28k diode_replica_m4r diode_replica_m4rk )
* device counts from the lists
let saturated = 0
foreach device $devices
  let saturated = saturated + 1
end
let count = saturated
foreach device $diodes
  let count = count + 1
end
let least = vector(count) * 0 + 1000
let triode_worst = 0
compose vc1_list values 0.01 0.01 0.01 0.0333 0.1 0.1 0.03
compose vc2_list values 0.1 0.03 0.01 0.01 0.03 0.1 0.1
let k = 0
while k < 7
  let vc1_now = vc1_list[k]
  let vc2_now = vc2_list[k]
  alterparam vc1 = $&vc1_now
  alterparam vc2 = $&vc2_now
  reset
  op
  echo "progress point $&k of 7"
  * saturation margin VDS - VDSAT of each device, least over the points
  let j = 0
  foreach device $devices $diodes
    let margin = (abs(@{$device}[vds]) - abs(@{$device}[vdss])) * 1e3
    if margin < least[j]
      let least[j] = margin
    end
    let j = j + 1
  end
  * M1 and M2 stay in triode, VDS against VGS - VT
  foreach device n.xamp.xcore.xm1a.nsg13_lv_nmos n.xamp.xcore.xm2a.nsg13_lv_nmos
    let ratio = @{$device}[vds] / (@{$device}[vgs] - @{$device}[vth])
    if ratio > triode_worst
      let triode_worst = ratio
    end
  end
  let k = k + 1
end
let overall = 1000
let j = 0
while j < count
  let index = j + 1
  let value = least[j]
  echo "margin_mv_$labels[$&index] = $&value"
  if value < overall and j < saturated
    let overall = value
  end
  let j = j + 1
end
echo "margin_min_mv = $&overall"
echo "triode_ratio_max = $&triode_worst"
.endc
.end
