Whole channel, input-referred noise density at the control points
* The model's runner fills in the corner's header, the cells and the project root.
.include @header@
.include @cells@
.include @root@/spice/rhimir_amp.spice
.include @root@/spice/rhimir_tia_fb.spice
.include @root@/spice/rhimir_tia.spice
.include @root@/spice/rhimir.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include @root@/benches/channel.inc
IPD vdd in dc 0 ac 1

* channel and load
Xdut vdd 0 ibias in vc1 vc2 out 0 rhimir
COUT out 0 2p
.nodeset v(xdut.xamp.g)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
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
  * the default sparse solver, KLU breaks .noise
  noise v(out) IPD dec 20 1k 1meg 1
  * the analysis leaves its totals plot current, and the spectra one plot before
  setplot previous
  let input_density = inoise_spectrum
  let output_density = onoise_spectrum
  wrdata noise_density.dat input_density output_density
  setplot next
  let point = k + 1
  let total_na = inoise_total * 1e9
  echo "noise_total_na_$&point = $&total_na"
  setplot const
  let k = k + 1
end
echo "noise_points = $&count"
.endc
.end
