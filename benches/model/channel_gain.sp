Whole channel, current gain at the model's control points
* The model's runner fills in the corner's header, the cells and the project root.
* The channel is the one of the gain bench: rhimir_amp, the TIA and its load.
.include @header@
.include @cells@
.include @root@/spice/rhimir_amp.spice
.include @root@/spice/rhimir_tia_fb.spice
.include @root@/spice/rhimir_tia.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include @root@/benches/channel.inc
IPD vdd in dc 0 ac 1

* amplifier, gain probe, TIA and load
Xamp vdd 0 ibias in vc1 vc2 z vref iota 0 rhimir_amp
VPROBE z zin 0
Xtia vdd 0 zin vref out iota rhimir_tia
COUT out 0 2p
.nodeset v(xamp.g)=0.6

.control
set num_threads=1
compose vc1_list values @vc1_list@
compose vc2_list values @vc2_list@
let count = length(vc1_list)
let k = 0
while k < count
  let vc1_now = vc1_list[k]
  let vc2_now = vc2_list[k]
  alterparam vc1 = $&vc1_now
  alterparam vc2 = $&vc2_now
  reset
  op
  ac lin 1 10k 10k
  let point = k + 1
  let gain_now = mag(i(vprobe))
  echo "channel_gain_$&point = $&gain_now"
  let k = k + 1
end
echo "channel_points = $&count"
.endc
.end
