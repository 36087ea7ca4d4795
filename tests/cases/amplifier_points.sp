* Ideal amplifier and TIA for the gain benches
* The current gain is VC2/VC1 with a set error at each control point, so the
* bench's worst-of search has a known answer.
* The test sets every knob, gain_error_p1 to gain_error_p8 in percent,
* s1_offset_gain and x_offset_gain in volts per volt, iz_dc in amperes,
* failing_point, the control point with no operating point (0 for none),
* bias_replica_offset and cancel_replica_offset in volts, the replica drains
* against VC1 and VC2, with cancel_replica_offset_low where VC2 is 10 mV, and
* vc1_pin_gain and vc2_pin_gain in amperes per volt, the current that the
* channel drives out of each control pin in proportion to the other pin, and
* a spike at one point on each of S1, X and the VC1 pin current (s1_spike,
* x_spike in volts, pin_spike in amperes, at s1_spike_point, x_spike_point,
* pin_spike_point, 0 for none), so that the worst of each has one known place.

* control point number from the bench's vc1 and vc2
.param point = {
+ (abs(vc1-0.01) < 1e-4 && abs(vc2-0.1) < 1e-4) ? 1 :
+ (abs(vc1-0.01) < 1e-4 && abs(vc2-0.03) < 1e-4) ? 2 :
+ (abs(vc1-0.01) < 1e-4 && abs(vc2-0.01) < 1e-4) ? 3 :
+ (abs(vc1-0.0333) < 1e-4 && abs(vc2-0.01) < 1e-4) ? 4 :
+ (abs(vc1-0.1) < 1e-4 && abs(vc2-0.03) < 1e-4) ? 5 :
+ (abs(vc1-0.1) < 1e-4 && abs(vc2-0.1) < 1e-4) ? 6 :
+ (abs(vc1-0.03) < 1e-4 && abs(vc2-0.1) < 1e-4) ? 7 :
+ (abs(vc1-0.1) < 1e-4 && abs(vc2-0.01) < 1e-4) ? 8 : 0 }
.param gain_error = {
+ point == 1 ? gain_error_p1 : point == 2 ? gain_error_p2 :
+ point == 3 ? gain_error_p3 : point == 4 ? gain_error_p4 :
+ point == 5 ? gain_error_p5 : point == 6 ? gain_error_p6 :
+ point == 7 ? gain_error_p7 : point == 8 ? gain_error_p8 : 0 }
.param solution_sign = {point == failing_point ? -1 : 1}
.param cancel_offset_now = {vc2 < 0.02 ? cancel_replica_offset_low : cancel_replica_offset}
.param s1_spike_now = {point == s1_spike_point ? s1_spike : 0}
.param x_spike_now = {point == x_spike_point ? x_spike : 0}
.param pin_spike_now = {point == pin_spike_point ? pin_spike : 0}

* replica drains named as in rhimir_replica
.subckt replica_drains VC1 VC2 VSS
BSR1 sr1 VSS v = v(VC1,VSS) + {bias_replica_offset}
BSR2 sr2 VSS v = v(VC2,VSS) + {cancel_offset_now}
.ends replica_drains

.subckt rhimir_amp VDD VSS IBIAS IN VC1 VC2 Z VREF IOTA AMB
* input held at S1, current sensed
VSENSE IN S1 0
BS1 S1 VSS v = v(VC1,VSS) + {s1_offset_gain}*v(VC2,VSS) + {s1_spike_now}
BX X VSS v = v(VC2,VSS) + {x_offset_gain}*v(VC1,VSS) + {x_spike_now}
* loop node named by the bench's nodeset
RG G VSS 1meg
* replica drains
Xrep VC1 VC2 VSS replica_drains
* control pin currents
BPIN1 VSS VC1 i = {vc1_pin_gain}*v(VC2,VSS) + {pin_spike_now}
BPIN2 VSS VC2 i = {vc2_pin_gain}*v(VC1,VSS)
* output current, DC rest plus the set gain
IZ VSS Z dc {iz_dc}
FZ VSS Z VSENSE {vc2/vc1*(1+gain_error/100)}
* no DC solution at the failing point, c - v - v^2 = 0 with c = -1
BFAIL VSS NF i = {solution_sign} - v(NF)*v(NF)
RNF NF VSS 1
* reference and TIA bias
EVREF VREF VSS VDD VSS 0.5
RIOTA IOTA VSS 1meg
RIBIAS IBIAS VSS 1meg
.ends rhimir_amp

.subckt rhimir_tia VDD VSS IN REF OUT IB
* virtual ground at REF, 50 kOhm transresistance
VSENSE IN NI 0
ENI NI VSS REF VSS 1
HOUT OUT REF VSENSE -50k
.ends rhimir_tia
