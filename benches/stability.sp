Core and TIA loop stability at the control points
.include spice/rhimir_tia_fb.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include benches/channel.inc
IPD vdd in dc 0

* amplifier with the core loop opened between D3 and G
* The blocks and nets are those of rhimir_amp, with a probe in place of its D3 to G link.
.subckt amp_open VDD VSS IBIAS IN VC1 VC2 Z VREF IOTA D3 G
Xbias VDD VSS IBIAS VG0 VREF G I4 IOTA VBPC VB1 VBPF rhimir_bias
Xfront IN S1 VB1 I4 VSS rhimir_frontend
Xcore S1 G D3 VB1 VG0 D4 VC1 X VC2 DX DY VSS I4 VB2 rhimir_core
Xrep VDD VSS VG0 VC1 VC2 S1 X IBIAS VBPC VBPF I4 rhimir_replica
Xconv VDD VSS DX DY Z IBIAS VBPC VB2 rhimir_conveyor
Xamb VDD VSS VSS G VG0 S1 IBIAS rhimir_ambient
* estimated wiring from the drawn core to the blocks still in schematic form
CwG G VSS 10f
CwS1 S1 VSS 10f
CwX X VSS 10f
CwVB1 VB1 VSS 5f
CwD4 D4 VSS 5f
CwDX DX VSS 5f
CwDY DY VSS 5f
.ends amp_open
Xamp vdd 0 ibias in vc1 vc2 z vref iota d3 g amp_open

* Tian probe in the core loop, from the M3 stack's drain D3 into G
VCORE g d3 dc 0 ac 0
ICORE 0 d3 dc 0 ac 0

* TIA opened between the OTA output and the feedback network
Xota vdd 0 z vref oa iota rhimir_ota
VTIA fa oa dc 0 ac 0
ITIA 0 oa dc 0 ac 0
Xfb fa z 0 rhimir_tia_fb
COUT oa 0 2p

* operating point guide, see the gain bench
.nodeset v(g)=0.6

.control
set num_threads=1
compose vc1_list values 0.01 0.01 0.01 0.0333 0.1 0.1 0.03
compose vc2_list values 0.1 0.03 0.01 0.01 0.03 0.1 0.1
let core_pm_min = 1000
let tia_pm_min = 1000
let core_dc_min = 1000
let found = 0
let k = 0
while k < 7
  let point = k + 1
  let vc1_now = vc1_list[k]
  let vc2_now = vc2_list[k]
  alterparam vc1 = $&vc1_now
  alterparam vc2 = $&vc2_now
  reset
  op
  * core loop, voltage then current injection
  alter vcore acmag=1
  ac dec 20 100 1g
  let core_v1 = v(d3)
  let core_i1 = i(vcore)
  set core_first = $curplot
  alter vcore acmag=0
  alter icore acmag=1
  ac dec 20 100 1g
  alter icore acmag=0
  let core_t = -1/(1-1/(2*({$core_first}.core_i1*v(d3) - {$core_first}.core_v1*i(vcore)) - {$core_first}.core_v1 - i(vcore)))
  set core_second = $curplot
  * TIA loop, voltage then current injection
  alter vtia acmag=1
  ac dec 20 100 1g
  let tia_v1 = v(oa)
  let tia_i1 = i(vtia)
  set tia_first = $curplot
  alter vtia acmag=0
  alter itia acmag=1
  ac dec 20 100 1g
  alter itia acmag=0
  let tia_t = -1/(1-1/(2*({$tia_first}.tia_i1*v(oa) - {$tia_first}.tia_v1*i(vtia)) - {$tia_first}.tia_v1 - i(vtia)))
  let tia_db = db(tia_t)
  let tia_deg = 180/pi*cph(tia_t)
  let tia_dc_db = tia_db[0]
  echo "tia_loop_dc_db_p$&point = $&tia_dc_db"
  set tia_second = $curplot
  setplot $core_second
  let core_db = db(core_t)
  let core_deg = 180/pi*cph(core_t)
  let core_dc_db = core_db[0]
  echo "core_loop_dc_db_p$&point = $&core_dc_db"
  if core_dc_db < core_dc_min
    let core_dc_min = core_dc_db
  end
  * a loop of the wrong sign starts near 180 degrees and has no margin
  let core_dc_deg = core_deg[0]
  let core_sign_ok = 1
  if abs(core_dc_deg) > 45
    let core_sign_ok = 0
    echo "core_loop_sign_wrong_p$&point = 1"
  end
  * crossover and margin of each loop
  let core_fc = -1
  meas ac core_fc when core_db=0 fall=1
  if core_fc > 0 and core_sign_ok > 0
    let core_ph = 0
    meas ac core_ph find core_deg at=core_fc
    let core_pm = 180 + core_ph
    let core_fc_mhz = core_fc / 1e6
    echo "core_fc_mhz_p$&point = $&core_fc_mhz"
    echo "core_pm_deg_p$&point = $&core_pm"
    if core_pm < core_pm_min
      let core_pm_min = core_pm
    end
    let found = found + 1
  end
  setplot $tia_second
  let tia_dc_deg = tia_deg[0]
  let tia_sign_ok = 1
  if abs(tia_dc_deg) > 45
    let tia_sign_ok = 0
    echo "tia_loop_sign_wrong_p$&point = 1"
  end
  let tia_fc = -1
  meas ac tia_fc when tia_db=0 fall=1
  if tia_fc > 0 and tia_sign_ok > 0
    let tia_ph = 0
    meas ac tia_ph find tia_deg at=tia_fc
    let tia_pm = 180 + tia_ph
    let tia_fc_mhz = tia_fc / 1e6
    echo "tia_fc_mhz_p$&point = $&tia_fc_mhz"
    echo "tia_pm_deg_p$&point = $&tia_pm"
    if tia_pm < tia_pm_min
      let tia_pm_min = tia_pm
    end
    let found = found + 1
  end
  let k = k + 1
end
if found = 14
  echo "core_pm_min_deg = $&core_pm_min"
  echo "tia_pm_min_deg = $&tia_pm_min"
  echo "core_loop_dc_min_db = $&core_dc_min"
end
.endc
.end
