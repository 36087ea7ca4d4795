Whole channel with the ambient light servo on, response from IN at an ambient current
* The model's runner fills in the corner's header, the cells, the project root and the lists.
* The channel is the one of the gain bench, with AMB at VDD and a DC photocurrent on IN.
.include @header@
.include @cells@
.include @root@/spice/rhimir_amp.spice
.include @root@/spice/rhimir_tia_fb.spice
.include @root@/spice/rhimir_tia.spice
.param vc1=0.01 vc2=0.1 ambient=10u
VDD vdd 0 {vdd}
.include @root@/benches/channel.inc
IPD vdd in dc {ambient} ac 1

* amplifier with the servo on, gain probe, TIA and load
Xamp vdd 0 ibias in vc1 vc2 z vref iota vdd rhimir_amp
VPROBE z zin 0
Xtia vdd 0 zin vref out iota rhimir_tia
COUT out 0 2p
.nodeset v(xamp.g)=0.5 v(xamp.xamb.va)=0.35

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
compose vc1_list values @vc1_list@
compose vc2_list values @vc2_list@
compose ambient_list values @ambient_list@
let count = length(vc1_list)
let k = 0
while k < count
  let vc1_now = vc1_list[k]
  let vc2_now = vc2_list[k]
  let ambient_now = ambient_list[k]
  alterparam vc1 = $&vc1_now
  alterparam vc2 = $&vc2_now
  alterparam ambient = $&ambient_now
  reset
  op
  let point = k + 1
  let va = v(xamp.xamb.va)
  echo "corner_vc1_$&point = $&vc1_now"
  echo "corner_vc2_$&point = $&vc2_now"
  echo "corner_ambient_$&point = $&ambient_now"
  echo "corner_va_$&point = $&va"
  ac dec 20 10 100k
  * current gain from IN to the TIA
  let gain_re = real(i(vprobe))
  let gain_im = imag(i(vprobe))
  wrdata servo_corner.dat gain_re gain_im
  let k = k + 1
end
echo "corner_points = $&count"
.endc
.end
