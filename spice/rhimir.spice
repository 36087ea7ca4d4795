* rhimir receiver channel

.subckt rhimir VDD VSS IBIAS IN VC1 VC2 OUT AMB
* current amplifier
Xamp VDD VSS IBIAS IN VC1 VC2 Z VREF IOTA AMB rhimir_amp
* transimpedance stage
Xtia VDD VSS Z VREF OUT IOTA rhimir_tia
.ends rhimir
