* Transimpedance stage
* OUT = REF - Rf * I(IN), with Rf = 50 kOhm and Cf = 0.55 pF.
* IN takes the channel current Z, REF is the VDD/2 reference,
* IB takes the 1 uA bias current sourced by the bias block.

.subckt rhimir_tia VDD VSS IN REF OUT IB
* amplifier, inverting input on IN
XOTA VDD VSS IN REF OUT IB rhimir_ota
* feedback from OUT to IN
XFB OUT IN VSS rhimir_tia_fb
.ends rhimir_tia
