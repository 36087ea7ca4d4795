* Ideal channel for the bandwidth, distortion, supply and noise benches
* The amplifier has current gain VC2/VC1. The TIA gives OUT = REF + y + k2 y^2 + k3 y^3
* with y = -50 kOhm times its input current, then one real pole and one
* second-order section, then the open-circuit noise voltage of a resistor added to OUT.
* The test sets every knob, tia_rt (Ohm), tia_k2 (1/V), tia_k3 (1/V^2),
* tia_pole (Hz), tia_f0 (Hz), tia_q, noise_r (Ohm), idd_rest (A),
* idd_signal_gain (A/A), idd_start (A), idd_start_until (s), and fail_time (s),
* after which the circuit has no solution and a transient stops.

.param twopi = 6.283185307179586

.subckt rhimir_amp VDD VSS IBIAS IN VC1 VC2 Z VREF IOTA AMB
* input held at VC1, current sensed
VSENSE IN S1 0
ES1 S1 VSS VC1 VSS 1
RG G VSS 1meg noisy=0
* output current at the set gain
FZ VSS Z VSENSE {vc2/vc1}
EVREF VREF VSS VDD VSS 0.5
RIOTA IOTA VSS 1meg noisy=0
RIBIAS IBIAS VSS 1meg noisy=0
* supply current, rest plus signal plus a start-up pulse
* no solution after fail_time, c - v - v^2 = 0 with c = -1
BFAIL VSS NF i = (time < {fail_time} ? 1 : -1) - v(NF)*v(NF)
RNF NF VSS 1
BIDD VDD VSS i = {idd_rest} + {idd_signal_gain}*i(VSENSE) + (time < {idd_start_until} ? {idd_start} : 0)
.ends rhimir_amp

.subckt rhimir_tia VDD VSS IN REF OUT IB
* virtual ground at REF
VSENSE IN NI 0
ENI NI VSS REF VSS 1
* transfer with set distortion
* Powers are written as products since the B source's ^ drops them for a negative base.
BY Y VSS v = -{tia_rt}*i(VSENSE)
BOUTI OUTI VSS v = v(REF,VSS) + v(Y,VSS) + {tia_k2}*v(Y,VSS)*v(Y,VSS) + {tia_k3}*v(Y,VSS)*v(Y,VSS)*v(Y,VSS)
* real pole
RP OUTI NP 1k noisy=0
CP NP VSS {1/(twopi*1e3*tia_pole)}
* second-order section, series R L into C
EL NL VSS NP VSS 1
RL NL NR {sqrt(1/((twopi*tia_f0)^2*1e-12)/1e-12)/tia_q} noisy=0
LL NR NC {1/((twopi*tia_f0)^2*1e-12)}
CL NC VSS 1p
* open-circuit noise of RN added to OUT
RN NN VSS {noise_r}
BOUT OUT VSS v = v(NC,VSS) + v(NN,VSS)
.ends rhimir_tia

.subckt rhimir VDD VSS IBIAS IN VC1 VC2 OUT AMB
Xamp VDD VSS IBIAS IN VC1 VC2 Z VREF IOTA AMB rhimir_amp
Xtia VDD VSS Z VREF OUT IOTA rhimir_tia
.ends rhimir
