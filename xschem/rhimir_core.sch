v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Resistive mirror core} -560 -560 0 0 0.6 0.6 {}
C {devices/iopin.sym} -520 -460 0 0 {name=p1 lab=S1}
C {devices/iopin.sym} -520 -430 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -520 -400 0 0 {name=p3 lab=D3}
C {devices/iopin.sym} -520 -370 0 0 {name=p4 lab=VB1}
C {devices/iopin.sym} -520 -340 0 0 {name=p5 lab=K}
C {devices/iopin.sym} -520 -325 0 0 {name=p12 lab=D4}
C {devices/iopin.sym} -520 -310 0 0 {name=p6 lab=VC1}
C {devices/iopin.sym} -520 -280 0 0 {name=p7 lab=X}
C {devices/iopin.sym} -520 -250 0 0 {name=p8 lab=VC2}
C {devices/iopin.sym} -520 -220 0 0 {name=p9 lab=DX}
C {devices/iopin.sym} -520 -190 0 0 {name=p10 lab=DY}
C {devices/iopin.sym} -520 -160 0 0 {name=p11 lab=VSS}
C {devices/iopin.sym} -520 -130 0 0 {name=p13 lab=N4}
C {devices/iopin.sym} -520 -100 0 0 {name=p14 lab=VB2}
T {Triode pair M1 and M2} -60 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1a l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {two units, beta 1.1 mA/V2, L of 1 um keeps CG small} 120 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -270 0 0 {name=M1b l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l5 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {second unit of M1} 120 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=M2a l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l10 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {M2 equal to M1, gain is VDS2/VDS1} 120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -10 0 0 {name=M2b l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 -10 0 0 {name=l14 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 20 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {second unit of M2} 120 -20 0 0 0.2 0.2 {}
T {Input pair M3 and M4} -60 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3 l=2.5u w=72u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l17 sig_type=std_logic lab=d3i}
C {devices/lab_pin.sym} -20 120 0 0 {name=l18 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l19 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {180 um2 in weak inversion for the S1 offset spread, the gain spread's first term at VC1 = 10 mV; a larger M3 puts its capacitance inside the core loop at VC1 = 100 mV, which CC on G pays for} 120 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M3c l=1u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 20 280 0 1 {name=l23 sig_type=std_logic lab=d3i}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {cascode, its gate on VG0 puts its source one VGS below the rest level of G, so M3 keeps its drain room at every corner; two 7 um fingers, wide for a low VGS that leaves M3 50 mV at VC1 = 100 mV and small on d3i} 120 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=M4 l=2.5u w=72u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 480 0 1 {name=l29 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} -20 510 0 0 {name=l30 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 20 540 0 1 {name=l31 sig_type=std_logic lab=VC1}
C {devices/lab_pin.sym} 20 510 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {equal to M3 at IG, so the VC1 pin carries only IG and the pair keeps one VGS} 120 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M4k l=1u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l33 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 20 670 0 1 {name=l35 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {equal to M3c with its gate on VG0 too, so D4 sits level with d3i; its drain N4 takes I4 and sets VB1} 120 630 0 0 0.2 0.2 {}
T {Conveyor pair M27 and M28} 460 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -270 0 0 {name=M27 l=8u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l41 sig_type=std_logic lab=d27i}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l42 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l43 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {carries Imin plus signal, four 16 um fingers, 512 um2 and equal to M28: the pair's threshold spread is 0.24 mV at X} 640 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -140 0 0 {name=M27c l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l45 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l46 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l47 sig_type=std_logic lab=d27i}
C {devices/lab_pin.sym} 540 -140 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {cascode, its gate one diode above d28 puts M27's drain level with M28's, 2 um long against drain-induced offset} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -10 0 0 {name=M28 l=8u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -40 0 1 {name=l49 sig_type=std_logic lab=d28}
C {devices/lab_pin.sym} 500 -10 0 0 {name=l50 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 540 20 0 1 {name=l51 sig_type=std_logic lab=VC2}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {equal to M27 at equal current, its drain lifted above its gate VB2 so that both keep drain room} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=M28k l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 90 0 1 {name=l53 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 500 120 0 0 {name=l54 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 540 150 0 1 {name=l55 sig_type=std_logic lab=d28}
C {devices/lab_pin.sym} 540 120 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {equal to M27c, sets the cascode gate, so d27i sits level with d28} 640 110 0 0 0.2 0.2 {}
