Input range and output swing at four gains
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

* operating point guide, see the gain bench
.nodeset v(xdut.xamp.g)=0.6

.control
set num_threads=1
* Every operating point comes from a 100 us transient from rest. At ss_cold,
* Newton with gmin and source stepping landed at random on a false state with
* S1 10.6 mV and X 39.7 mV off their pins.
option noopiter gminsteps=0 srcsteps=0
optran 0 0 0 50n 100u 0
save v(out)
* gains 10, 3, 1 and 0.3 at the control points P1 to P4
compose vc1_list values 0.01 0.01 0.01 0.0333
compose vc2_list values 0.1 0.03 0.01 0.01
compose ratio_list values 10 3 1 0.3
echo "ratio step amplitude_a thd_pct out_amplitude_v" > input_range.txt
let k = 0
let step = 0
let count = 0
let thd_now = 0
let amplitude = 0
let out_amplitude = 0
let t_end = 0
foreach ratio 10 3 1 0.3
  let vc1_now = vc1_list[k]
  let vc2_now = vc2_list[k]
  let ratio_now = ratio_list[k]
  alterparam vc1 = $&vc1_now
  alterparam vc2 = $&vc2_now
  reset
  * reset drops the options, so they are set again
  option noopiter gminsteps=0 srcsteps=0
  optran 0 0 0 50n 100u 0
  let step = 0
  let thd_now = 0
  * sine amplitude from 1 uA over the gain upwards in quarter-octave steps
  * The sweep stops at the first step past 1 % THD, which the post script interpolates.
  while step < 24 and thd_now < 1
    let amplitude = 1u / ratio_now * 2 ^ (step / 4)
    alter @ipd[sin] = [ 0 $&amplitude 10k ]
    tran 20n 300u 0 50n
    let t_end = time[length(time) - 1]
    if t_end < 299.9u
      echo "input_range: transient stopped at $&t_end s"
      quit 1
    end
    * fourier takes the last period, and names its results by its call count
    fourier 10k v(out)
    let count = count + 1
    set tag = "$&count"
    let thd_now = thd{$tag}1
    let out_amplitude = fourier{$tag}1[1][1]
    echo "$ratio $&step $&amplitude $&thd_now $&out_amplitude" >> input_range.txt
    let step = step + 1
  end
  let k = k + 1
end
.endc
.end
