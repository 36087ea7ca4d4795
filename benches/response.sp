Frequency response at +20 dB for the datasheet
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
* Every operating point comes from a 100 us transient from rest. At ss_cold,
* Newton with gmin and source stepping landed at random on a false state with
* S1 10.6 mV and X 39.7 mV off their pins.
option noopiter gminsteps=0 srcsteps=0
optran 0 0 0 50n 100u 0
op
ac dec 40 1k 100meg
* transimpedance in dB Ohm and its phase, written for the plot
let zt_db = db(v(out))
let zt_phase_deg = cph(v(out)) * 180 / pi
wrdata response.txt zt_db zt_phase_deg
* transimpedance and -3 dB point, as the bandwidth bench takes them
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
.endc
.end
