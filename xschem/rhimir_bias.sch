v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -560 -560 0 0 0.6 0.6 {}
C {devices/iopin.sym} -520 -460 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -430 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -520 -400 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -520 -370 0 0 {name=p4 lab=VG0}
C {devices/iopin.sym} -520 -340 0 0 {name=p5 lab=VREF}
C {devices/iopin.sym} -520 -310 0 0 {name=p6 lab=IG}
C {devices/iopin.sym} -520 -280 0 0 {name=p7 lab=I4}
C {devices/iopin.sym} -520 -250 0 0 {name=p8 lab=IOTA}
C {devices/iopin.sym} -520 -220 0 0 {name=p9 lab=VBPC}
C {devices/iopin.sym} -520 -190 0 0 {name=p10 lab=VBS}
C {devices/iopin.sym} -520 -160 0 0 {name=p11 lab=VBPF}
T {IBIAS input diode} -60 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPB l=4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {eight 0.25 uA units, the reference of every PMOS source} 120 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -270 0 0 {name=MPBC l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l7 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {low-voltage cascode, holds the unit drain at the copies' level} 120 -280 0 0 0.2 0.2 {}
T {NMOS bias} -60 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPN l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {one unit, 0.25 uA} 120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -10 0 0 {name=MNN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 -10 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 20 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS unit} 120 -20 0 0 0.2 0.2 {}
T {Cascode gate VBPC} -60 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPCB l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l17 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -20 120 0 0 {name=l18 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 90 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 120 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {W/L 1/16 of the unit gives about 0.15 V of drain room} 120 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNCB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 280 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {one NMOS unit} 120 240 0 0 0.2 0.2 {}
T {Filter for IG and I4} -60 340 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 380 0 0 {name=RF w=0.5u l=50u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l25 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 0 410 0 0 {name=l26 sig_type=std_logic lab=VBPF}
T {about 150 kOhm, with CF and the gates on VBPF a 1.4 us low-pass (2.1 us at ss, -40 C), short because VBPF rides up with VDD at power-up; the diode's noise through VBPF adds about 0.1 % to the input noise even with RF shorted} 120 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 510 0 0 {name=CF model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 480 0 0 {name=l27 sig_type=std_logic lab=VBPF}
C {devices/lab_pin.sym} 0 540 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {about 1.9 pF to VDD, the sources' own rail} 120 500 0 0 0.2 0.2 {}
T {IG into G} -60 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MG1 l=12u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l29 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l30 sig_type=std_logic lab=VBPF}
C {devices/lab_pin.sym} 20 610 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {1.5 uA, below the smallest I1, 432 um2 because its match to I4 sets the S1 offset and so the gain spread at VC1 = 10 mV} 120 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=MG2 l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l33 sig_type=std_logic lab=IG}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l34 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l35 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {cascode for a high resistance at G, kept narrow for a small CG} 640 -410 0 0 0.2 0.2 {}
T {I4 into the M4 stack} 460 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -270 0 0 {name=M41 l=12u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l37 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l38 sig_type=std_logic lab=VBPF}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {equal to the IG source, so that M4, equal to M3, runs at M3's current density and the VC1 pin carries only IG} 640 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -140 0 0 {name=M42 l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l41 sig_type=std_logic lab=I4}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l42 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l43 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 540 -140 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {equal to the IG cascode} 640 -150 0 0 0.2 0.2 {}
T {OTA bias current} 460 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -10 0 0 {name=MO1 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 20 0 1 {name=l45 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 500 -10 0 0 {name=l46 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 540 -40 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {four units, 1 uA} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=MO2 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 150 0 1 {name=l49 sig_type=std_logic lab=IOTA}
C {devices/lab_pin.sym} 500 120 0 0 {name=l50 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 540 90 0 1 {name=l51 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 540 120 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {cascode} 640 110 0 0 0.2 0.2 {}
T {VG0 generator} 460 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 250 0 0 {name=MV1 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 280 0 1 {name=l53 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 500 250 0 0 {name=l54 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 540 220 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 250 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {four units, 1 uA, a copy of IBIAS} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 380 0 0 {name=MV2 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 1 {name=l57 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 500 380 0 0 {name=l58 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 540 350 0 1 {name=l59 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 540 380 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {cascode} 640 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 510 0 0 {name=R0 w=0.5u l=16u model=rppd body=VSS spiceprefix=X b=16 m=1}
C {devices/lab_pin.sym} 520 480 0 0 {name=l61 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 520 540 0 0 {name=l62 sig_type=std_logic lab=vd}
T {about 140 kOhm, the drop sets Vov0 near 0.27 V without following beta} 640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MD l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 1 {name=l63 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 500 640 0 0 {name=l64 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 540 670 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 640 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {diode near its zero-temperature-coefficient current, tracks the threshold of M1 and M2 over temperature} 640 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -400 0 0 {name=CV model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -430 0 0 {name=l67 sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 1040 -370 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {decouples the replica gates} 1160 -410 0 0 0.2 0.2 {}
T {VREF divider} 980 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1040 -270 0 0 {name=RA w=0.5u l=65u model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 -240 0 0 {name=l70 sig_type=std_logic lab=VREF}
T {about 1.5 MOhm, 0.4 uA through the divider, enough against the OTA's gate leakage} 1160 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 -140 0 0 {name=RB w=0.5u l=65u model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 1040 -170 0 0 {name=l71 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1040 -110 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {equal half, VREF = VDD/2} 1160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -10 0 0 {name=CR model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -40 0 0 {name=l73 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1040 20 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {about 1.3 pF, holds VREF against the OTA input} 1160 -20 0 0 0.2 0.2 {}
T {VB1 level shift current} 980 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 120 0 0 {name=MX1 l=36u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l_MX1_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l_MX1_g sig_type=std_logic lab=ptp}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l_MX1_u sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l_MX1_b sig_type=std_logic lab=VDD}
T {copy of the level shift current, added to I4 so that M4 still carries IG; 36 um long for a third of the current, since the sink's shortfall at low VB1 is a fixed fraction of it} 1160 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 250 0 0 {name=MX1c l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l_MX1c_t sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l_MX1c_g sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1060 280 0 1 {name=l_MX1c_u sig_type=std_logic lab=I4}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l_MX1c_b sig_type=std_logic lab=VDD}
T {cascode, 8 um long so that its gate drop leaves it room below MX1 at -40 C} 1160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 380 0 0 {name=MX2 l=36u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l_MX2_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l_MX2_g sig_type=std_logic lab=ptp}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l_MX2_u sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1060 380 0 1 {name=l_MX2_b sig_type=std_logic lab=VDD}
T {equal to MX1, so the sink takes what MX1 adds} 1160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 510 0 0 {name=MX2c l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l_MX2c_t sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l_MX2c_g sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1060 540 0 1 {name=l_MX2c_u sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l_MX2c_b sig_type=std_logic lab=VDD}
T {cascode} 1160 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=MNX1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l_MNX1_t sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l_MNX1_g sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l_MNX1_u sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l_MNX1_b sig_type=std_logic lab=VSS}
T {sink mirror input} 1160 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 120 0 0 {name=MNX2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l_MNX2_t sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l_MNX2_g sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l_MNX2_u sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l_MNX2_b sig_type=std_logic lab=VSS}
T {sinks the level shift current out of VB1, W/L 0.5 for a low saturation voltage at VB1 near 75 mV} 1680 110 0 0 0.2 0.2 {}
T {Level shift current} 1500 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 500 0 0 {name=MB l=5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l_MB_t sig_type=std_logic lab=ptp}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l_MB_g sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l_MB_u sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l_MB_b sig_type=std_logic lab=VSS}
T {follower from VG0 at about M4's current density, so RP carries VG0 less one VGS4 and the shift puts N4 near VG0 plus VC1 at every corner, level with G} 1680 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 630 0 0 {name=RP w=0.5u l=140u model=rhigh body=VSS spiceprefix=X b=14 m=1}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l_RP_a sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1560 660 0 0 {name=l_RP_b sig_type=std_logic lab=VSS}
T {about a quarter of RS, of the same type, and MX1 and MX2 carry a third of MB's current, so the shift is set by VG0 less VGS4 and the ratio of two resistors of one type; a little more than that, for the sink's shortfall at low VB1} 1680 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 760 0 0 {name=MS l=12u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l_MS_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 760 0 0 {name=l_MS_g sig_type=std_logic lab=ptp}
C {devices/lab_pin.sym} 1580 790 0 1 {name=l_MS_u sig_type=std_logic lab=ptp}
C {devices/lab_pin.sym} 1580 760 0 1 {name=l_MS_b sig_type=std_logic lab=VDD}
T {diode for the level shift copies MX1 and MX2} 1680 750 0 0 0.2 0.2 {}
T {Core loop compensation} 1500 340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1560 380 0 0 {name=CC model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 350 0 0 {name=l_CC_a sig_type=std_logic lab=IG}
C {devices/lab_pin.sym} 1560 410 0 0 {name=l_CC_b sig_type=std_logic lab=VSS}
T {about 75 fF on G, lowers the core loop crossover at VC1 = 100 mV for phase margin, which the wider M3 costs; each 10 fF costs about 3 % of bandwidth at (10, 100) mV} 1680 370 0 0 0.2 0.2 {}
