Ambient light servo alone, integrator constant and MA's transconductance against the ambient current
* The model's runner fills in the corner's header, the cells, the project root and the lists.
* rhimir_bias makes IBIAS's gate level from the fixture's 2 uA and VG0 as in the channel.
.include @header@
.include @cells@
.param vc1=0.01 vc2=0.1 ambient=10u rloop=10meg
VDD vdd 0 {vdd}
.include @root@/benches/channel.inc

* bias, its current outputs returned into sources
Xbias vdd 0 ibias vg0 vref ig i4 iota vbpc vbs vbpf rhimir_bias
VIG ig 0 0.5
VI4 i4 0 0.5
VIOTA iota 0 0.5
VVBS vbs 0 0.1

* servo on, MA's drain held at VC1
Xamb vdd 0 vdd g vg0 s1 ibias rhimir_ambient
VS1 s1 0 {vc1}

* G from a DC loop that sets MA's current to the ambient current: G rises
* by rloop times what MA lacks, within 50 mV of VG0 so that Newton's steps
* stay on the circuit's range. Its 1 Ohm and 1 MF filter (0.16 uHz) opens
* the loop at every frequency of the .ac, where G carries VGAC's 1 V alone.
BLOOP gl 0 V = v(vg0) + 0.05 * tanh({rloop} * ({ambient} + i(vs1)) / 0.05)
RLOOP gl gf 1
CLOOP gf 0 1meg
VGAC g gf dc 0 ac 1
.nodeset v(xamb.va)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
compose vc1_list values @vc1_list@
compose ambient_list values @ambient_list@
let count = length(vc1_list)
let k = 0
while k < count
  let vc1_now = vc1_list[k]
  let ambient_now = ambient_list[k]
  alterparam vc1 = $&vc1_now
  alterparam ambient = $&ambient_now
  reset
  op
  let point = k + 1
  let va = v(xamb.va)
  let ima = -i(vs1)
  let gate_offset = v(g) - v(vg0)
  let vg0_now = v(vg0)
  echo "servo_vc1_$&point = $&vc1_now"
  echo "servo_ambient_$&point = $&ambient_now"
  echo "servo_va_$&point = $&va"
  echo "servo_ima_$&point = $&ima"
  echo "servo_gate_offset_$&point = $&gate_offset"
  echo "servo_vg0_$&point = $&vg0_now"
  * VA and MA's current per volt on G, where the integrator integrates
  ac dec 10 100 1k
  let va_re = real(v(xamb.va))
  let va_im = imag(v(xamb.va))
  let ia_re = real(-i(vs1))
  let ia_im = imag(-i(vs1))
  wrdata ambient.dat va_re va_im ia_re ia_im
  * MA's drain conductance, 1 V on S1 with G still
  alter @vgac[acmag] = 0
  alter @vs1[acmag] = 1
  ac lin 1 100 100
  let point = k + 1
  let gds = real(-i(vs1))
  echo "servo_gds_a_$&point = $&gds"
  alter @vgac[acmag] = 1
  alter @vs1[acmag] = 0
  * VA's noise density at 316 kHz, in the channel's band, which MA passes to S1
  noise v(xamb.va) VGAC dec 2 100k 1meg 1
  setplot previous
  let point = k + 1
  let va_noise = onoise_spectrum[1]
  echo "servo_va_noise_$&point = $&va_noise"
  setplot const
  let k = k + 1
end
echo "servo_points = $&count"
.endc
.end
