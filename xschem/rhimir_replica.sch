v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias and cancellation replicas} -560 -560 0 0 0.6 0.6 {}
C {devices/iopin.sym} -520 -460 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -430 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -520 -400 0 0 {name=p3 lab=VG0}
C {devices/iopin.sym} -520 -370 0 0 {name=p4 lab=VC1}
C {devices/iopin.sym} -520 -340 0 0 {name=p5 lab=VC2}
C {devices/iopin.sym} -520 -310 0 0 {name=p6 lab=S1}
C {devices/iopin.sym} -520 -280 0 0 {name=p7 lab=X}
C {devices/iopin.sym} -520 -250 0 0 {name=p8 lab=IBIAS}
C {devices/iopin.sym} -520 -220 0 0 {name=p9 lab=VBPC}
C {devices/iopin.sym} -520 -190 0 0 {name=p10 lab=VBPF}
C {devices/iopin.sym} -520 -160 0 0 {name=p11 lab=I4}
T {Quarter copy of M1} -60 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1r1 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=sr1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=m1m}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {two M1 units in series, a quarter of M1} 120 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -270 0 0 {name=M1r2 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l5 sig_type=std_logic lab=m1m}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l6 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {second series unit} 120 -280 0 0 0.2 0.2 {}
T {Bias replica pair} -60 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=M3r l=22u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 sig_type=std_logic lab=d3r}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l10 sig_type=std_logic lab=VB1R}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l11 sig_type=std_logic lab=sr1}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {308 um2 against the mismatch of the open-loop cancellation, W/L 0.64 raises VGS, and so the drain room of M3r, at 85 C while leaving the stack room at -40 C} 120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -10 0 0 {name=M3rc l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l13 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} -20 -10 0 0 {name=l14 sig_type=std_logic lab=K1R}
C {devices/lab_pin.sym} 20 20 0 1 {name=l15 sig_type=std_logic lab=d3r}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {cascode, wide for a low VGS so that the stack fits under the PMOS diode at 1.14 V and -40 C} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M4r l=22u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 sig_type=std_logic lab=VB1R}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 sig_type=std_logic lab=VB1R}
C {devices/lab_pin.sym} 20 280 0 1 {name=l23 sig_type=std_logic lab=VC1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {equal to M4} 120 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M4rk l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l25 sig_type=std_logic lab=K1R}
C {devices/lab_pin.sym} -20 380 0 0 {name=l26 sig_type=std_logic lab=K1R}
C {devices/lab_pin.sym} 20 410 0 1 {name=l27 sig_type=std_logic lab=VB1R}
C {devices/lab_pin.sym} 20 380 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {cascode gate diode like M4k} 120 370 0 0 0.2 0.2 {}
T {Bias replica mirror} -60 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP1 l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l33 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {plain diode, carries (I1 - IG)/4; a cascoded diode left its cascode no room at low current} 120 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -270 0 0 {name=MQ1 l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l41 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l42 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {unit copy back to the M4r stack} 640 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -140 0 0 {name=MQ1c l=1u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l45 sig_type=std_logic lab=K1R}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l47 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 540 -140 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {cascode, wide for a low gate drop that leaves MQ1 room at 1.14 V and -40 C} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 -10 0 0 {name=RF1 w=0.5u l=20u model=rhigh body=VDD spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l49 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 520 20 0 0 {name=l50 sig_type=std_logic lab=pf1}
T {about 240 kOhm gate filter for the output copy, short because its settling sets the start-up time} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 120 0 0 {name=CF1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 90 0 0 {name=l51 sig_type=std_logic lab=pf1}
C {devices/lab_pin.sym} 520 150 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {about 0.15 pF, MO1's own 3.6 pF of gate sets the corner, kept small for start-up} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 250 0 0 {name=MO1 l=4u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 280 0 1 {name=l53 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 500 250 0 0 {name=l54 sig_type=std_logic lab=pf1}
C {devices/lab_pin.sym} 540 220 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 250 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {four times the diode, I1 - IG into S1} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 380 0 0 {name=MO1c l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 1 {name=l57 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 500 380 0 0 {name=l58 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 540 350 0 1 {name=l59 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 540 380 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {cascode, wide for a low gate drop that leaves MO1 room at 1.14 V and -40 C} 640 370 0 0 0.2 0.2 {}
T {IG/4 subtraction} 460 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 510 0 0 {name=MI1 l=8u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 540 0 1 {name=l61 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 500 510 0 0 {name=l62 sig_type=std_logic lab=VBPF}
C {devices/lab_pin.sym} 540 480 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 510 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {IG/4 into the diode node, also the start-up current} 640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -400 0 0 {name=MI2 l=8u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -370 0 1 {name=l69 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l70 sig_type=std_logic lab=VBPF}
C {devices/lab_pin.sym} 1060 -430 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 -400 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {the same IG/4 into the M4r stack keeps the pair balanced} 1160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -270 0 0 {name=MI2c l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -240 0 1 {name=l73 sig_type=std_logic lab=K1R}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l74 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l75 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {cascode} 1160 -280 0 0 0.2 0.2 {}
T {Sixteenth copy of M2} 980 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -140 0 0 {name=M2r1 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l77 sig_type=std_logic lab=sr2}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l78 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 1060 -110 0 1 {name=l79 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {eight M2 units in series, a sixteenth of M2} 1160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -10 0 0 {name=M2r2 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=l81 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l82 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l83 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {series unit} 1160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=M2r3 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l85 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l86 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l87 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {series unit} 1160 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 250 0 0 {name=M2r4 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l89 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l90 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 1060 280 0 1 {name=l91 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {series unit} 1160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 380 0 0 {name=M2r5 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l93 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l94 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l95 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1060 380 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {series unit} 1160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 510 0 0 {name=M2r6 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l97 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l98 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 1060 540 0 1 {name=l99 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {series unit} 1160 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=M2r7 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l101 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l102 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l103 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {series unit} 1160 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -400 0 0 {name=M2r8 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -430 0 1 {name=l105 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 1540 -400 0 0 {name=l106 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 1580 -370 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -400 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {series unit} 1680 -410 0 0 0.2 0.2 {}
T {Cancel replica pair} 1500 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -270 0 0 {name=M3s l=20u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l109 sig_type=std_logic lab=d3s}
C {devices/lab_pin.sym} 1540 -270 0 0 {name=l110 sig_type=std_logic lab=VB2R}
C {devices/lab_pin.sym} 1580 -240 0 1 {name=l111 sig_type=std_logic lab=sr2}
C {devices/lab_pin.sym} 1580 -270 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {W/L 0.4 raises VGS, so that M3s, whose drain sits at M4s's VGS, keeps its saturation margin at 85 C; 160 um2 as before} 1680 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -140 0 0 {name=M3sc l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l113 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 1540 -140 0 0 {name=l114 sig_type=std_logic lab=K2R}
C {devices/lab_pin.sym} 1580 -110 0 1 {name=l115 sig_type=std_logic lab=d3s}
C {devices/lab_pin.sym} 1580 -140 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {cascode, 2 um long against drain-induced offset} 1680 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 120 0 0 {name=M4s l=20u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l121 sig_type=std_logic lab=VB2R}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l122 sig_type=std_logic lab=VB2R}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l123 sig_type=std_logic lab=VC2}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {identical to M3s} 1680 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 250 0 0 {name=M4sk l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l125 sig_type=std_logic lab=K2R}
C {devices/lab_pin.sym} 1540 250 0 0 {name=l126 sig_type=std_logic lab=K2R}
C {devices/lab_pin.sym} 1580 280 0 1 {name=l127 sig_type=std_logic lab=VB2R}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {cascode gate diode, equal to M3sc so that M3s's drain sits level with M4s's} 1680 240 0 0 0.2 0.2 {}
T {Cancel replica mirror} 1500 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 510 0 0 {name=MP2 l=2u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 540 0 1 {name=l133 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 1540 510 0 0 {name=l134 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 1580 480 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 510 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {plain diode like MP1, carries (I2 - Imin)/16 and turns off below Imin; a cascoded diode left its cascode no room at low current; 2 um long like MO2, so that the ratio holds} 1680 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -400 0 0 {name=MQ2 l=2u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 -370 0 1 {name=l141 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2060 -400 0 0 {name=l142 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 2100 -430 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 -400 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {unit copy back to the M4s stack} 2200 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -270 0 0 {name=MQ2c l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 -240 0 1 {name=l145 sig_type=std_logic lab=K2R}
C {devices/lab_pin.sym} 2060 -270 0 0 {name=l146 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2100 -300 0 1 {name=l147 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2100 -270 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {cascode, a sixteenth of MO2c so that MQ2 and MO2 share a drain level} 2200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 120 0 0 {name=MO2 l=2u w=49.5u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 150 0 1 {name=l153 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2060 120 0 0 {name=l154 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {16.5 units of the diode, I2 - Imin into X, on the diode's gate without a filter: at 2 um its 74 um2 of gate lets the cancellation follow a fall of VC2 within 5 us, which the 396 um2 of a 4 um device and a 0.5 us filter did not; the half unit gives back what the diode's higher drain costs the copies} 2200 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 250 0 0 {name=MO2c l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 280 0 1 {name=l157 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2060 250 0 0 {name=l158 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l159 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {cascode, 128 um wide for room under VBPC at 1.14 V and -40 C} 2200 240 0 0 0.2 0.2 {}
T {Imin/16 subtraction, Imin = 5 uA} 2020 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 380 0 0 {name=MJ1 l=8u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 410 0 1 {name=l161 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 2060 380 0 0 {name=l162 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2100 350 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 380 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {Imin/16 = 0.31 uA into the diode node like MI1, also the start-up current; a cascode found no room under the plain diode} 2200 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 640 0 0 {name=MJ2 l=8u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l169 sig_type=std_logic lab=j2}
C {devices/lab_pin.sym} 2060 640 0 0 {name=l170 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2100 610 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 640 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {the same into the M4s stack} 2200 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MJ2c l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l173 sig_type=std_logic lab=K2R}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l174 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l175 sig_type=std_logic lab=j2}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {cascode} 2720 -410 0 0 0.2 0.2 {}
T {VC1 pin return} 3040 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -400 0 0 {name=M1p1 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -430 0 1 {name=l_M1p1_d sig_type=std_logic lab=VC1}
C {devices/lab_pin.sym} 3080 -400 0 0 {name=l_M1p1_g sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 3120 -370 0 1 {name=l_M1p1_s sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 3120 -400 0 1 {name=l_M1p1_b sig_type=std_logic lab=VSS}
T {a copy of M1r1 and M1r2 with its drain on the VC1 pin sinks the current that M4r returns to the pin, so that the pin's source carries only IG} 3220 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -270 0 0 {name=M1p2 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -300 0 1 {name=l_M1p2_d sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 3080 -270 0 0 {name=l_M1p2_g sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 3120 -240 0 1 {name=l_M1p2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 -270 0 1 {name=l_M1p2_b sig_type=std_logic lab=VSS}
T {second series unit} 3220 -280 0 0 0.2 0.2 {}
T {M4 current trim} 3040 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -100 0 0 {name=MIK l=60u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -130 0 1 {name=l_MIK_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3080 -100 0 0 {name=l_MIK_g sig_type=std_logic lab=pf1}
C {devices/lab_pin.sym} 3120 -70 0 1 {name=l_MIK_s sig_type=std_logic lab=I4}
C {devices/lab_pin.sym} 3120 -100 0 1 {name=l_MIK_b sig_type=std_logic lab=VDD}
T {about 1/60 of the replica's I1/4 added to M4's current, which rises with VC1 and takes back the S1 offset that M4k's higher drain and the level shift sink's shortfall at low VB1 leave at VC1 = 100 mV and 85 C} 3220 -110 0 0 0.2 0.2 {}
