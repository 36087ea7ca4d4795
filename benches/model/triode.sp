Core triode pair, drain current against gate and drain voltage
* The model's runner fills in the corner's header and the cells.
.include @header@
.include @cells@

* core with the M3, M4 and conveyor pairs held off
Xcore s1 g off off off off off x off off off 0 off off rhimir_core
VOFF off 0 0
VG g 0 0.5
VS1 s1 0 0.05
* M2's drain follows M1's through a current probe
VX x s1 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
compose drain_list values 0.005 0.01 0.015 0.02 0.03 0.0333 0.05 0.07 0.1 0.12
let k = 0
while k < 10
  let vds = drain_list[k]
  alter VS1 dc = $&vds
  dc VG 0.2 0.9 0.005
  let vd = v(s1)
  let i1 = -i(vs1) + i(vx)
  let i2 = -i(vx)
  wrdata triode.dat vd i1 i2
  let k = k + 1
end
echo "triode_sweeps = $&k"
.endc
.end
