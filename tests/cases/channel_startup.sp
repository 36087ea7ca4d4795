* Ideal channel for the start-up bench
* Z sources iz times VDD/vdd, VREF is VDD/2, and OUT follows REF - tia_rt * I
* through a first-order lag. The inner nets the bench probes sit at set
* offsets from the control pins. Each knob has a value for run 1 (VC2 = 100 mV)
* and run 2 (VC2 = 10 mV): iz (A), tau (s), offset_x, offset_bias_replica and
* offset_cancel_replica (V), as in iz_p1 and iz_p2.

.param run = {vc2 > 0.05 ? 1 : 2}
.param iz_now = {run == 1 ? iz_p1 : iz_p2}
.param tau_now = {run == 1 ? tau_p1 : tau_p2}
.param offset_x_now = {run == 1 ? offset_x_p1 : offset_x_p2}
.param offset_bias_now = {run == 1 ? offset_bias_replica_p1 : offset_bias_replica_p2}
.param offset_cancel_now = {run == 1 ? offset_cancel_replica_p1 : offset_cancel_replica_p2}

.subckt rhimir_replica VDD VSS VG0 VC1 VC2 S1 X IBIAS VBPC
* drains of the bias and cancellation replicas
BSR1 SR1 VSS v = v(VC1,VSS) + {offset_bias_now}
BSR2 SR2 VSS v = v(VC2,VSS) + {offset_cancel_now}
.ends rhimir_replica

.subckt rhimir_amp VDD VSS IBIAS IN VC1 VC2 Z VREF IOTA AMB
RIN IN VSS 1meg
EVREF VREF VSS VDD VSS 0.5
* conveyor input node X
BX X VSS v = v(VC2,VSS) + {offset_x_now}
RG G VSS 1meg
Xrep VDD VSS VG0 VC1 VC2 S1 X IBIAS VBPC rhimir_replica
* output current, scaled by the supply ramp
BZ VSS Z i = {iz_now}*v(VDD,VSS)/{vdd}
RIOTA IOTA VSS 1meg
RIBIAS IBIAS VSS 1meg
.ends rhimir_amp

.subckt rhimir_tia VDD VSS IN REF OUT IB
VSENSE IN NI 0
ENI NI VSS REF VSS 1
HT T REF VSENSE {-tia_rt}
* output lag
RT T NL {tau_now/1e-9}
CT NL VSS 1e-9
EOUT OUT VSS NL VSS 1
.ends rhimir_tia

.subckt rhimir VDD VSS IBIAS IN VC1 VC2 OUT AMB
Xamp VDD VSS IBIAS IN VC1 VC2 Z VREF IOTA AMB rhimir_amp
Xtia VDD VSS Z VREF OUT IOTA rhimir_tia
.ends rhimir
