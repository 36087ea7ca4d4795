* Ideal channel for the control step bench
* S1 follows the VC1 pin and X the VC2 pin, each through a first-order lag of
* s1_tau or x_tau seconds, with a static offset s1_offset or x_offset (V). At
* each of the bench's four edges the node also takes a deviation (mV, added to
* the node, positive upwards) that builds up during the 1 us edge, holds for
* dev_hold after the edge's end and goes back to zero in 1 us: dev_vc1_up and
* dev_vc1_down on S1, dev_vc2_down and dev_vc2_up on X. The edges' times come
* from the bench's step_lead and step_phase. The pins carry no current.

.subckt rhimir_amp VDD VSS IBIAS IN VC1 VC2 AMB
* S1: lag of VC1, then offset and deviations
ES1 NS1 VSS VC1 VSS 1
RS1 NS1 LS1 {s1_tau/1e-9}
CS1 LS1 VSS 1e-9
VS1 S1 LS1 pwl(0 {s1_offset}
+ {step_lead} {s1_offset}
+ {step_lead+1u} {s1_offset+dev_vc1_up*1m}
+ {step_lead+1u+dev_hold} {s1_offset+dev_vc1_up*1m}
+ {step_lead+2u+dev_hold} {s1_offset}
+ {step_lead+step_phase} {s1_offset}
+ {step_lead+step_phase+1u} {s1_offset+dev_vc1_down*1m}
+ {step_lead+step_phase+1u+dev_hold} {s1_offset+dev_vc1_down*1m}
+ {step_lead+step_phase+2u+dev_hold} {s1_offset})
* X: lag of VC2, then offset and deviations
EX NX VSS VC2 VSS 1
RX NX LX {x_tau/1e-9}
CX LX VSS 1e-9
VX X LX pwl(0 {x_offset}
+ {step_lead+2*step_phase} {x_offset}
+ {step_lead+2*step_phase+1u} {x_offset+dev_vc2_down*1m}
+ {step_lead+2*step_phase+1u+dev_hold} {x_offset+dev_vc2_down*1m}
+ {step_lead+2*step_phase+2u+dev_hold} {x_offset}
+ {step_lead+3*step_phase} {x_offset}
+ {step_lead+3*step_phase+1u} {x_offset+dev_vc2_up*1m}
+ {step_lead+3*step_phase+1u+dev_hold} {x_offset+dev_vc2_up*1m}
+ {step_lead+3*step_phase+2u+dev_hold} {x_offset})
RIN IN VSS 1meg
RIBIAS IBIAS VSS 1meg
.ends rhimir_amp

.subckt rhimir VDD VSS IBIAS IN VC1 VC2 OUT AMB
Xamp VDD VSS IBIAS IN VC1 VC2 AMB rhimir_amp
ROUT OUT VSS 1meg
.ends rhimir
