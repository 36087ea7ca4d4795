* Channel bench fixture
* The deck sets vc1 and vc2, drives VDD, and adds the photocurrent source IPD from vdd to in.

* bias current drawn out of IBIAS
* The reference is a sink that cannot pull the pin below VSS, as an ideal
* source would at power-up. It takes exactly ibias_ua at the operating point.
* Below 0 V it goes on linearly, so that Newton's trial steps to negative
* voltages meet no exponential.
.param ibias_ua=2
BIBIAS ibias 0 i=v(ibias) > 0 ? {ibias_ua*1e-6}*(1-exp(-v(ibias)/30m)) : {ibias_ua*1e-6}*v(ibias)/30m
RBIAS ibias 0 100meg
CBIAS ibias 0 1p

* control pins through 100 Ohm
VC1 vc1s 0 {vc1}
RC1 vc1s vc1 100
VC2 vc2s 0 {vc2}
RC2 vc2s vc2 100

* photodiode capacitance and leakage, cathode at VDD
CPD in vdd 2p
RPD in vdd 1g
