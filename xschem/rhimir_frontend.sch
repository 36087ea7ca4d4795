v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Photodiode front end} -560 -560 0 0 0.6 0.6 {}
C {devices/iopin.sym} -520 -460 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -520 -430 0 0 {name=p2 lab=S1}
C {devices/iopin.sym} -520 -400 0 0 {name=p3 lab=VB1}
C {devices/iopin.sym} -520 -385 0 0 {name=p5 lab=N4}
C {devices/iopin.sym} -520 -370 0 0 {name=p4 lab=VSS}
T {Isolation resistor} -60 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RISO w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=S1}
T {about 5 kOhm, hides the 2 pF photodiode from S1 above 16 MHz} 120 -410 0 0 0.2 0.2 {}
T {VB1 decoupling} -60 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -270 0 0 {name=CB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l3 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 0 -240 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {about 0.1 pF, with M3's and M4's gate-to-bulk capacitance the AC ground of M3's gate; kept small so that CS, two and a half times wider, carries VB1 with N4 after a control step} 120 -280 0 0 0.2 0.2 {}
T {VB1 level shift} -60 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -110 0 0 {name=RS w=0.5u l=528u model=rhigh body=VSS spiceprefix=X b=14 m=1}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l_RS_a sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l_RS_b sig_type=std_logic lab=VB1}
T {about 26 MOhm, three times longer for a third of the level shift current, puts VB1 about 0.5 V below N4, so that M4k and the I4 source keep their room} 120 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 20 0 0 {name=CS model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l_CS_a sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 0 50 0 0 {name=l_CS_b sig_type=std_logic lab=VB1}
T {about 0.6 pF across RS, keeps the M4 diode loop a single pole and carries VB1's charge after a control step; no larger, since at start-up the level shift current must charge it} 120 10 0 0 0.2 0.2 {}
