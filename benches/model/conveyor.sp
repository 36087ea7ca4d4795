Conveyor, X input impedance and current transfer from X to the TIA
* The model's runner fills in the corner's header, the cells and the project root.
.include @header@
.include @cells@
.include @root@/spice/rhimir_tia_fb.spice
.param vc1=0.01 vc2=0.01
VDD vdd 0 {vdd}
.include @root@/benches/channel.inc
IPD vdd in dc 0

* amplifier as in rhimir_amp, with current probes at DX and Z
Xbias vdd 0 ibias vg0 vref g i4 iota vbpc vb1 vbpf rhimir_bias
Xfront in s1 vb1 i4 0 rhimir_frontend
Xcore s1 g g vb1 vg0 d4 vc1 x vc2 dxc dy 0 i4 vb2 rhimir_core
Xrep vdd 0 vg0 vc1 vc2 s1 x ibias vbpc vbpf i4 rhimir_replica
Xconv vdd 0 dx dy z ibias vbpc vb2 rhimir_conveyor
Xamb vdd 0 0 g vg0 s1 ibias rhimir_ambient
VDXP dx dxc 0
CwG g 0 10f
CwS1 s1 0 10f
CwX x 0 10f
CwVB1 vb1 0 5f
CwD4 d4 0 5f
CwDX dx 0 5f
CwDY dy 0 5f

* TIA, fed through a current probe
VZP z zin 0
Xota vdd 0 zin vref out iota rhimir_ota
Xfb out zin 0 rhimir_tia_fb
COUT out 0 2p

* test current into X
ITEST 0 x dc 0 ac 1
.nodeset v(g)=0.6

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
  let point = k + 1
  * offset from the source, so that it holds the drop of the pin current across RC2
  let x_offset = v(x) - vc2_now
  let i27 = i(vdxp)
  echo "conveyor_vc1_$&point = $&vc1_now"
  echo "conveyor_vc2_$&point = $&vc2_now"
  echo "conveyor_x_offset_$&point = $&x_offset"
  echo "conveyor_i27_$&point = $&i27"
  ac dec 20 100 100meg
  * X impedance, M27's share of the test current, Z's share, transimpedance
  let zx_re = real(v(x))
  let zx_im = imag(v(x))
  let share_re = real(i(vdxp))
  let share_im = imag(i(vdxp))
  let z_re = real(-i(vzp))
  let z_im = imag(-i(vzp))
  let tia_re = real(v(out) / i(vzp))
  let tia_im = imag(v(out) / i(vzp))
  wrdata conveyor.dat zx_re zx_im share_re share_im z_re z_im tia_re tia_im
  let k = k + 1
end
echo "conveyor_points = $&count"
.endc
.end
