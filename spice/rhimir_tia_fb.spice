* Transimpedance feedback network
* Rf in parallel with Cf between the OTA output A and the inverting input B.
* VSS is the substrate terminal of the resistor.

.subckt rhimir_tia_fb A B VSS
* feedback resistor, 50 kOhm
* 194.5u x 1u of rppd (260 Ohm/sq plus 35 Ohm per contact) measures 50.0 kOhm
* in the kit model, 45 kOhm to 55 kOhm over the resistor corners.
XRF A B VSS rppd w=1e-6 l=194.5e-6 b=0 m=1
* feedback capacitor, 0.55 pF
* 19u x 19u cap_cmim, 0.49 pF to 0.60 pF over the capacitor corners. Sets the
* transimpedance pole near 5.8 MHz and, with the input capacitance, the high
* frequency feedback factor of the loop. Smaller than 0.55 pF costs phase
* margin with 0.5 pF on the input, larger costs bandwidth at res_wcs and cap_wcs.
* Bottom plate (MINUS) on A, the driven node, to keep its substrate
* capacitance off the summing node.
XCF B A cap_cmim w=19e-6 l=19e-6 m=1
.ends rhimir_tia_fb
