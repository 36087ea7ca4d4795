* Ideal leaf cells for the loop stability bench
* The core loop from G to D3 has two transconductance stages into 1 Ohm loads,
* T = core_sign * core_gain / ((1 + jf/core_pole1)(1 + jf/core_pole2)).
* In the TIA loop an OTA of transconductance tia_gm drives 1 kOhm and a capacitance
* that with the bench's 2 pF load sets a pole at tia_pole1. The 50 kOhm feedback
* returns into 50 kOhm at Z, whose capacitance sets a pole at tia_pole2 with 25 kOhm.
* core_pole2 and tia_pole2 take a value per control point, as in core_pole2_p1;
* at weak_point the core gain is weak_gain instead (0 for none).

.param twopi = 6.283185307179586
.param point = {
+ (abs(vc1-0.01) < 1e-4 && abs(vc2-0.1) < 1e-4) ? 1 :
+ (abs(vc1-0.01) < 1e-4 && abs(vc2-0.03) < 1e-4) ? 2 :
+ (abs(vc1-0.01) < 1e-4 && abs(vc2-0.01) < 1e-4) ? 3 :
+ (abs(vc1-0.0333) < 1e-4 && abs(vc2-0.01) < 1e-4) ? 4 :
+ (abs(vc1-0.1) < 1e-4 && abs(vc2-0.03) < 1e-4) ? 5 :
+ (abs(vc1-0.1) < 1e-4 && abs(vc2-0.1) < 1e-4) ? 6 :
+ (abs(vc1-0.03) < 1e-4 && abs(vc2-0.1) < 1e-4) ? 7 : 0 }
.param core_pole2 = {
+ point == 1 ? core_pole2_p1 : point == 2 ? core_pole2_p2 :
+ point == 3 ? core_pole2_p3 : point == 4 ? core_pole2_p4 :
+ point == 5 ? core_pole2_p5 : point == 6 ? core_pole2_p6 : core_pole2_p7 }
.param tia_pole2 = {
+ point == 1 ? tia_pole2_p1 : point == 2 ? tia_pole2_p2 :
+ point == 3 ? tia_pole2_p3 : point == 4 ? tia_pole2_p4 :
+ point == 5 ? tia_pole2_p5 : point == 6 ? tia_pole2_p6 : tia_pole2_p7 }
.param core_gain_now = {point == weak_point ? weak_gain : core_gain}

.subckt rhimir_bias VDD VSS IBIAS VG0 VREF IG I4 IOTA VBPC VBS VBPF
EVREF VREF VSS VDD VSS 0.5
RVG0 VG0 VSS 1meg
RI4 I4 VSS 1meg
RIOTA IOTA VSS 1meg
RVBPC VBPC VSS 1meg
RVBPF VBPF VSS 1meg
.ends rhimir_bias

.subckt rhimir_frontend IN S1 VB1 N4 VSS
RIN IN S1 1k
RS1 S1 VSS 1meg
RVB1 VB1 VSS 1meg
RN4 N4 VSS 1meg
.ends rhimir_frontend

.subckt rhimir_core S1 G D3 VB1 K D4 VC1 X VC2 DX DY VSS N4 VB2
* first stage, non-inverting
G1 VSS N1 G VSS {core_sign*core_gain_now}
R1 N1 VSS 1
C1 N1 VSS {1/(twopi*core_pole1)}
* second stage, inverting, drives D3
G2 D3 VSS N1 VSS 1
R2 D3 VSS 1
C2 D3 VSS {1/(twopi*core_pole2)}
RX X VSS 1meg
RDX DX VSS 1meg
RDY DY VSS 1meg
RD4 D4 VSS 1meg
.ends rhimir_core

.subckt rhimir_replica VDD VSS VG0 VC1 VC2 S1 X IBIAS VBPC VBPF I4
.ends rhimir_replica

.subckt rhimir_ambient VDD VSS AMB G VG0 S1 IBIAS
.ends rhimir_ambient

.subckt rhimir_conveyor VDD VSS DX DY Z IBIAS VBPC VB2
* source impedance at Z
RZ Z VSS 50k
CZ Z VSS {1/(twopi*25e3*tia_pole2)}
.ends rhimir_conveyor

.subckt rhimir_ota VDD VSS INN INP OUT IB
GOTA VSS OUT INP INN {tia_gm}
RO OUT VSS 1k
CO OUT VSS {1/(twopi*1e3*tia_pole1) - 2e-12}
RIB IB VSS 1meg
.ends rhimir_ota

.subckt rhimir_tia_fb A B VSS
RF A B 50k
.ends rhimir_tia_fb
