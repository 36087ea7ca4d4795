* Ideal channel for the control step bench
* The current gain follows the VC2 and VC1 pins as they move, with an error
* that goes linearly from gain_error_low at VC1 = 10 mV to gain_error_high at
* VC1 = 100 mV (percent). S1 follows VC1 through a first-order lag of
* s1_tau seconds, plus a PWL bump of bump_mv from bump_start to bump_end
* (1 us edges). The TIA gives OUT = REF - tia_rt times its input current.

.subckt rhimir_amp VDD VSS IBIAS IN VC1 VC2 Z VREF IOTA AMB
* input held at VC1, current sensed
VSENSE IN NI 0
ENI NI VSS VC1 VSS 1
* S1 lag and bump
ES1 NS VSS VC1 VSS 1
RS1 NS NL {s1_tau/1e-9}
CS1 NL VSS 1e-9
VBUMP S1 NL pwl(0 0 {bump_start} 0 {bump_start+1e-6} {bump_mv*1e-3}
+ {bump_end} {bump_mv*1e-3} {bump_end+1e-6} 0)
RG G VSS 1meg
* output current at the pins' ratio
BZ VSS Z i = i(VSENSE)*v(VC2,VSS)/v(VC1,VSS)*(1 + ({gain_error_low}
+ + ({gain_error_high} - {gain_error_low})*(v(VC1,VSS) - 0.01)/0.09)/100)
EVREF VREF VSS VDD VSS 0.5
RIOTA IOTA VSS 1meg
RIBIAS IBIAS VSS 1meg
.ends rhimir_amp

.subckt rhimir_tia VDD VSS IN REF OUT IB
VSENSE IN NI 0
ENI NI VSS REF VSS 1
HOUT OUT REF VSENSE {-tia_rt}
.ends rhimir_tia

.subckt rhimir VDD VSS IBIAS IN VC1 VC2 OUT AMB
Xamp VDD VSS IBIAS IN VC1 VC2 Z VREF IOTA AMB rhimir_amp
Xtia VDD VSS Z VREF OUT IOTA rhimir_tia
.ends rhimir
