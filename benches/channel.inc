* Channel bench fixture
* The deck sets vc1 and vc2, drives VDD, and adds the photocurrent source IPD from vdd to in.

* bias current drawn out of IBIAS
IBIAS ibias 0 2u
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
