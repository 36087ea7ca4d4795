* Ideal channel with an ambient light mode, for the ambient benches
* The amplifier has current gain VC2/VC1. With AMB at VDD the input current
* passes a first-order high-pass at hp_hz (Hz) on its way to Z, so no DC
* current reaches the TIA. S1 sits off VC1 by s1_slope_on (V/A) times the input
* current with the mode on and by s1_slope_off with the mode off. The TIA gives
* OUT = REF - tia_rt times its input current, through one real pole at tia_pole (Hz).
* The test sets every knob.

.param twopi = 6.283185307179586

.subckt rhimir_amp VDD VSS IBIAS IN VC1 VC2 Z VREF IOTA AMB
* input current sensed, S1 off VC1 by the set slopes
VSENSE IN S1 0
BS1 S1 VSS v = v(VC1) + (v(AMB)/v(VDD)*{s1_slope_on} + (1 - v(AMB)/v(VDD))*{s1_slope_off})*i(VSENSE)
EX X VSS VC2 VSS 1
RG G VSS 1meg
* input current in uA as a voltage, and its low-pass at hp_hz
HSENSE SENSE VSS VSENSE 1e6
RLP SENSE LP {1/(twopi*hp_hz*1n)}
CLP LP VSS 1n
* output current at the set gain, less the low-passed current with the mode on
BZ VSS Z i = {vc2/vc1}*(i(VSENSE) - v(AMB)/v(VDD)*v(LP)*1e-6)
EVREF VREF VSS VDD VSS 0.5
RIOTA IOTA VSS 1meg
RIBIAS IBIAS VSS 1meg
.ends rhimir_amp

.subckt rhimir_tia VDD VSS IN REF OUT IB
* virtual ground at REF
VSENSE IN NI 0
ENI NI VSS REF VSS 1
BOUTI OUTI VSS v = v(REF,VSS) - {tia_rt}*i(VSENSE)
* real pole
RP OUTI NP 1k
CP NP VSS {1/(twopi*1e3*tia_pole)}
EOUT OUT VSS NP VSS 1
.ends rhimir_tia

.subckt rhimir VDD VSS IBIAS IN VC1 VC2 OUT AMB
Xamp VDD VSS IBIAS IN VC1 VC2 Z VREF IOTA AMB rhimir_amp
Xtia VDD VSS Z VREF OUT IOTA rhimir_tia
.ends rhimir
