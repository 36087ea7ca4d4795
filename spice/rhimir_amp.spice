* Resistive mirror current amplifier
* Z sources the amplified photocurrent. The core's D3 and G ports are joined here, so a bench can open the loop between them.

.subckt rhimir_amp VDD VSS IBIAS IN VC1 VC2 Z VREF IOTA AMB
* bias and reference
Xbias VDD VSS IBIAS VG0 VREF G I4 IOTA VBPC VB1 VBPF rhimir_bias
* input and VB1 decoupling
Xfront IN S1 VB1 I4 VSS rhimir_frontend
* triode pair, input pair and conveyor pair
Xcore S1 G G VB1 VG0 D4 VC1 X VC2 DX DY VSS I4 VB2 rhimir_core
* bias and cancellation replicas
Xrep VDD VSS VG0 VC1 VC2 S1 X IBIAS VBPC VBPF I4 rhimir_replica
* conveyor mirror
Xconv VDD VSS DX DY Z IBIAS VBPC VB2 rhimir_conveyor
* ambient light servo, on with AMB at VDD
Xamb VDD VSS AMB G VG0 S1 IBIAS rhimir_ambient
* estimated wiring from the drawn core to the blocks still in schematic form
CwG G VSS 10f
CwS1 S1 VSS 10f
CwX X VSS 10f
CwVB1 VB1 VSS 5f
CwD4 D4 VSS 5f
CwDX DX VSS 5f
CwDY DY VSS 5f
.ends rhimir_amp
