Headroom of the biased devices at the control points
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include benches/channel.inc
IPD vdd in dc 0

* amplifier, TIA and load
Xamp vdd 0 ibias in vc1 vc2 z vref iota 0 rhimir_amp
Xtia vdd 0 z vref out iota rhimir_tia
COUT out 0 2p

* operating point guide, see the gain bench
.nodeset v(xamp.g)=0.6

.control
set num_threads=1
* Every biased device of the six leaves (rhimir_frontend has none), by leaf and type,
* with the names of the netlists under build/netlist. A label is the leaf and the
* device name, lower case.
* - saturated devices: margin VDS - VDSAT, least over P1 to P7, judged in margin_min_mv
* - the cancellation's return path: judged the same where it conducts, and printed
*   apart with the label prefix cutoff_ where it is cut off by design (see below)
* - diode-connected devices, whose VDS equals their VGS: printed with the label prefix
*   diode_ and not judged
* - triode devices (M1, M2 and their replica copies): VDS against VGS - VT, the worst
*   ratio in triode_ratio_max
* Each margin is followed by a line naming the point where it falls.
set devices = ( )
set labels = ( )
set diodes = ( )
set diode_labels = ( )
set triodes = ( )
set returns = ( )
set return_labels = ( )
* bias generator
foreach name mpb mpbc mpn mg1 mg2 m41 m42 mo1 mo2 mv1 mv2 mx1 mx1c mx2 mx2c
  set devices = ( $devices n.xamp.xbias.x{$name}.nsg13_lv_pmos )
  set labels = ( $labels bias_$name )
end
foreach name mncb mnx2 mb
  set devices = ( $devices n.xamp.xbias.x{$name}.nsg13_lv_nmos )
  set labels = ( $labels bias_$name )
end
foreach name mpcb ms
  set diodes = ( $diodes n.xamp.xbias.x{$name}.nsg13_lv_pmos )
  set diode_labels = ( $diode_labels diode_bias_$name )
end
foreach name mnn md mnx1
  set diodes = ( $diodes n.xamp.xbias.x{$name}.nsg13_lv_nmos )
  set diode_labels = ( $diode_labels diode_bias_$name )
end
* core: input pair, conveyor pair and the triode pair
foreach name m3 m3c m4 m4k m27 m27c m28
  set devices = ( $devices n.xamp.xcore.x{$name}.nsg13_lv_nmos )
  set labels = ( $labels core_$name )
end
foreach name m28k
  set diodes = ( $diodes n.xamp.xcore.x{$name}.nsg13_lv_nmos )
  set diode_labels = ( $diode_labels diode_core_$name )
end
foreach name m1a m1b m2a m2b
  set triodes = ( $triodes n.xamp.xcore.x{$name}.nsg13_lv_nmos )
end
* replica, bias half
foreach name m3r m3rc
  set devices = ( $devices n.xamp.xrep.x{$name}.nsg13_lv_nmos )
  set labels = ( $labels replica_$name )
end
foreach name mq1 mq1c mo1 mo1c mi1 mi2 mi2c mik
  set devices = ( $devices n.xamp.xrep.x{$name}.nsg13_lv_pmos )
  set labels = ( $labels replica_$name )
end
foreach name m4r m4rk
  set diodes = ( $diodes n.xamp.xrep.x{$name}.nsg13_lv_nmos )
  set diode_labels = ( $diode_labels diode_replica_$name )
end
set diodes = ( $diodes n.xamp.xrep.xmp1.nsg13_lv_pmos )
set diode_labels = ( $diode_labels diode_replica_mp1 )
foreach name m1r1 m1r2 m1p1 m1p2
  set triodes = ( $triodes n.xamp.xrep.x{$name}.nsg13_lv_nmos )
end
* replica, cancellation half
foreach name m3s m3sc
  set devices = ( $devices n.xamp.xrep.x{$name}.nsg13_lv_nmos )
  set labels = ( $labels replica_$name )
end
foreach name mj2 mj2c
  set devices = ( $devices n.xamp.xrep.x{$name}.nsg13_lv_pmos )
  set labels = ( $labels replica_$name )
end
* The cancellation's return path is cut off by design where I2 is at or below Imin: the
* diode MP2 and its copies carry no current, and MJ1, whose room is MP2's VSG, has none.
* These devices are judged where MP2 carries at least a tenth of its Imin/16 unit
* (31 nA), and their least margin where it carries less is printed with the label
* prefix cutoff_ and not judged. At VC2 = 10 mV the path is off; at VC2 = 30 mV I2 is
* within a few per cent of Imin at the hot corners.
foreach name mq2 mq2c mo2 mo2c mj1
  set returns = ( $returns n.xamp.xrep.x{$name}.nsg13_lv_pmos )
  set return_labels = ( $return_labels replica_$name )
end
foreach name m4s m4sk
  set diodes = ( $diodes n.xamp.xrep.x{$name}.nsg13_lv_nmos )
  set diode_labels = ( $diode_labels diode_replica_$name )
end
set diodes = ( $diodes n.xamp.xrep.xmp2.nsg13_lv_pmos )
set diode_labels = ( $diode_labels diode_replica_mp2 )
foreach name m2r1 m2r2 m2r3 m2r4 m2r5 m2r6 m2r7 m2r8
  set triodes = ( $triodes n.xamp.xrep.x{$name}.nsg13_lv_nmos )
end
* conveyor mirror, its injectors and its cascode gate level shift
foreach name mpx mpxc mpy mpyc mpz mpzc mix miy mia mib
  set devices = ( $devices n.xamp.xconv.x{$name}.nsg13_lv_pmos )
  set labels = ( $labels conveyor_$name )
end
foreach name mnb mbs mf2 mf2s
  set devices = ( $devices n.xamp.xconv.x{$name}.nsg13_lv_nmos )
  set labels = ( $labels conveyor_$name )
end
foreach name mna mbn
  set diodes = ( $diodes n.xamp.xconv.x{$name}.nsg13_lv_nmos )
  set diode_labels = ( $diode_labels diode_conveyor_$name )
end
* TIA amplifier
foreach name mtail minn minp mdown mdrive
  set devices = ( $devices n.xtia.xota.x{$name}.nsg13_lv_nmos )
  set labels = ( $labels ota_$name )
end
foreach name mcross mup msource
  set devices = ( $devices n.xtia.xota.x{$name}.nsg13_lv_pmos )
  set labels = ( $labels ota_$name )
end
foreach name mbias mndiode
  set diodes = ( $diodes n.xtia.xota.x{$name}.nsg13_lv_nmos )
  set diode_labels = ( $diode_labels diode_ota_$name )
end
foreach name mdioden mdiodep
  set diodes = ( $diodes n.xtia.xota.x{$name}.nsg13_lv_pmos )
  set diode_labels = ( $diode_labels diode_ota_$name )
end
* saturated devices first, then the return path, then the diodes, in one list with its labels
set labels = ( $labels $return_labels $diode_labels )
let held = 0
foreach device $devices
  let held = held + 1
end
let saturated = held
foreach device $returns
  let saturated = saturated + 1
end
let count = saturated
foreach device $diodes
  let count = count + 1
end
let least = vector(count) * 0 + 10000
let least_point = vector(count) * 0
let cutoff = vector(count) * 0 + 10000
let cutoff_point = vector(count) * 0
let triode_worst = 0
compose vc1_list values 0.01 0.01 0.01 0.0333 0.1 0.1 0.03
compose vc2_list values 0.1 0.03 0.01 0.01 0.03 0.1 0.1
let k = 0
while k < 7
  let point = k + 1
  let vc1_now = vc1_list[k]
  let vc2_now = vc2_list[k]
  alterparam vc1 = $&vc1_now
  alterparam vc2 = $&vc2_now
  reset
  op
  echo "progress point $&k of 7"
  * saturation margin VDS - VDSAT of each device, least over the points
  let return_off = 0
  if abs(@n.xamp.xrep.xmp2.nsg13_lv_pmos[ids]) < 31e-9
    let return_off = 1
  end
  let j = 0
  foreach device $devices $returns $diodes
    let margin = (abs(@{$device}[vds]) - abs(@{$device}[vdss])) * 1e3
    if j >= held and j < saturated and return_off > 0
      if margin < cutoff[j]
        let cutoff[j] = margin
        let cutoff_point[j] = point
      end
    else
      if margin < least[j]
        let least[j] = margin
        let least_point[j] = point
      end
    end
    let j = j + 1
  end
  * triode devices stay in triode, VDS against VGS - VT
  foreach device $triodes
    let ratio = @{$device}[vds] / (@{$device}[vgs] - @{$device}[vth])
    if ratio > triode_worst
      let triode_worst = ratio
    end
  end
  let k = k + 1
end
* each device's least margin and the point where it falls, then the least of the
* saturated devices and the return path where it conducts
let overall = 10000
let j = 0
while j < count
  let index = j + 1
  let value = least[j]
  let where = least_point[j]
  echo "margin_mv_$labels[$&index] = $&value"
  echo "least of $labels[$&index] at P$&where"
  if value < overall and j < saturated
    let overall = value
  end
  if j >= held and j < saturated and cutoff_point[j] > 0
    let value = cutoff[j]
    let where = cutoff_point[j]
    echo "margin_mv_cutoff_$labels[$&index] = $&value"
    echo "least of cutoff_$labels[$&index] at P$&where"
  end
  let j = j + 1
end
echo "margin_min_mv = $&overall"
echo "triode_ratio_max = $&triode_worst"
.endc
.end
