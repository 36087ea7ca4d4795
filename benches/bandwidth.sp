Whole-channel bandwidth at +20 dB
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.include spice/rhimir.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include benches/channel.inc
IPD vdd in dc 0 ac 1

* channel and load
Xdut vdd 0 ibias in vc1 vc2 out 0 rhimir
COUT out 0 2p

* operating point guide, see the gain bench
.nodeset v(xdut.xamp.g)=0.6

.control
set num_threads=1
op
ac dec 40 1k 100meg
* transimpedance relative to its value at 10 kHz
let zt = mag(v(out))
let zt_10k = -1
meas ac zt_10k find zt at=10k
if zt_10k > 0
  let zt_ref = zt_10k * 0.70711
  let f3 = -1
  meas ac f3 when zt=zt_ref fall=1
  if f3 > 0
    let f3db_mhz = f3 / 1e6
    let zt_kohm = zt_10k / 1e3
    echo "transimpedance_kohm = $&zt_kohm"
    echo "f3db_mhz = $&f3db_mhz"
  end
end
let peak = -1
meas ac peak max zt
if peak > 0
  let peaking_db = 20 * log10(peak / zt_10k)
  echo "peaking_db = $&peaking_db"
end
.endc
.end
