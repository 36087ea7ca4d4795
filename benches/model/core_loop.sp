Core loop, operating point and response to a current at S1, against VC1
* The model's runner fills in the corner's header, the cells and the project root.
.include @header@
.include @cells@
.include @root@/spice/rhimir_tia_fb.spice
.param vc1=0.01 vc2=0.01
VDD vdd 0 {vdd}
.include @root@/benches/channel.inc
IPD vdd in dc 0

* amplifier as in rhimir_amp
Xbias vdd 0 ibias vg0 vref g i4 iota vbpc vb1 vbpf rhimir_bias
Xfront in s1 vb1 i4 0 rhimir_frontend
Xcore s1 g g vb1 vg0 d4 vc1 x vc2 dx dy 0 i4 vb2 rhimir_core
Xrep vdd 0 vg0 vc1 vc2 s1 x ibias vbpc vbpf i4 rhimir_replica
Xconv vdd 0 dx dy z ibias vbpc vb2 rhimir_conveyor
Xamb vdd 0 0 g vg0 s1 ibias rhimir_ambient
CwG g 0 10f
CwS1 s1 0 10f
CwX x 0 10f
CwVB1 vb1 0 5f
CwD4 d4 0 5f
CwDX dx 0 5f
CwDY dy 0 5f

* TIA as the load of Z
Xota vdd 0 z vref out iota rhimir_ota
Xfb out z 0 rhimir_tia_fb
COUT out 0 2p

* test current into S1, the photodiode's network left on IN
ITEST 0 s1 dc 0 ac 1
.nodeset v(g)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
compose vc1_list values @vc1_list@
let count = length(vc1_list)
let k = 0
while k < count
  let vc1_now = vc1_list[k]
  alterparam vc1 = $&vc1_now
  alterparam vc2 = $&vc1_now
  reset
  op
  let point = k + 1
  let gate = v(g)
  * offset from the source, so that it holds the drop of the pin current across RC1
  let s1_offset = v(s1) - vc1_now
  echo "loop_vc1_$&point = $&vc1_now"
  echo "loop_gate_$&point = $&gate"
  echo "loop_s1_offset_$&point = $&s1_offset"
  ac dec 20 100 1g
  * gate and S1 voltage per ampere into S1
  let gate_re = real(v(g))
  let gate_im = imag(v(g))
  let s1_re = real(v(s1))
  let s1_im = imag(v(s1))
  wrdata core_loop.dat gate_re gate_im s1_re s1_im
  let k = k + 1
end
echo "loop_points = $&count"
.endc
.end
