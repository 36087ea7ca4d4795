v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Ambient light servo} -560 -560 0 0 0.6 0.6 {}
C {devices/iopin.sym} -520 -460 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -430 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -520 -400 0 0 {name=p3 lab=AMB}
C {devices/iopin.sym} -520 -370 0 0 {name=p4 lab=G}
C {devices/iopin.sym} -520 -340 0 0 {name=p5 lab=VG0}
C {devices/iopin.sym} -520 -310 0 0 {name=p6 lab=S1}
C {devices/iopin.sym} -520 -280 0 0 {name=p7 lab=IBIAS}
T {Mode switch} -60 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -370 0 0 {name=MIP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l_MIP_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -370 0 0 {name=l_MIP_g sig_type=std_logic lab=AMB}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l_MIP_s sig_type=std_logic lab=ambn}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l_MIP_b sig_type=std_logic lab=VDD}
T {inverter, AMB high turns the servo on} 120 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MIN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l_MIN_d sig_type=std_logic lab=ambn}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l_MIN_g sig_type=std_logic lab=AMB}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l_MIN_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l_MIN_b sig_type=std_logic lab=VSS}
T {inverter pull-down} 120 -250 0 0 0.2 0.2 {}
T {Bias} -60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -70 0 0 {name=MPT l=4u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l_MPT_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l_MPT_g sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l_MPT_s sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l_MPT_b sig_type=std_logic lab=VDD}
T {a twentieth of MPB, 100 nA for the integrator} 120 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MST l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MST_d sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l_MST_g sig_type=std_logic lab=ambn}
C {devices/lab_pin.sym} 20 90 0 1 {name=l_MST_s sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 60 0 1 {name=l_MST_b sig_type=std_logic lab=VDD}
T {bias switch, open with the mode off} 120 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 160 0 1 {name=l_MNB_d sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 190 0 0 {name=l_MNB_g sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 220 0 1 {name=l_MNB_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 190 0 1 {name=l_MNB_b sig_type=std_logic lab=VSS}
T {bias diode at 100 nA} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNO l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l_MNO_d sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 320 0 0 {name=l_MNO_g sig_type=std_logic lab=ambn}
C {devices/lab_pin.sym} 20 350 0 1 {name=l_MNO_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l_MNO_b sig_type=std_logic lab=VSS}
T {holds the bias off with the mode off; 10 um long so that it leaks under 2 nA at ff and 85 C} 120 310 0 0 0.2 0.2 {}
T {Integrator input pair} -60 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 490 0 0 {name=MTA l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 460 0 1 {name=l_MTA_d sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} -20 490 0 0 {name=l_MTA_g sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 520 0 1 {name=l_MTA_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 490 0 1 {name=l_MTA_b sig_type=std_logic lab=VSS}
T {100 nA sink, G side} 120 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MTB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 1 {name=l_MTB_d sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -20 620 0 0 {name=l_MTB_g sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 650 0 1 {name=l_MTB_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 620 0 1 {name=l_MTB_b sig_type=std_logic lab=VSS}
T {100 nA sink, VG0 side} 120 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l_MNA_d sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} -20 750 0 0 {name=l_MNA_g sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 780 0 1 {name=l_MNA_s sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 20 750 0 1 {name=l_MNA_b sig_type=std_logic lab=VSS}
T {input from G; NMOS, since G sits 0.44 V to 0.58 V above VSS; 2 um2 of gate, since its capacitance loads the core loop at G} 120 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MNR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l_MNR_d sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 880 0 0 {name=l_MNR_g sig_type=std_logic lab=VG0}
C {devices/lab_pin.sym} 20 910 0 1 {name=l_MNR_s sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 880 0 1 {name=l_MNR_b sig_type=std_logic lab=VSS}
T {input from VG0, the bias replica's gate level} 120 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1010 0 0 {name=RDEG w=0.5u l=956u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 980 0 0 {name=l_RDEG_a sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 0 1040 0 0 {name=l_RDEG_b sig_type=std_logic lab=sb}
T {about 2.6 MOhm between the sources: a linear range near 0.3 V, so that the servo slews after a large ambient step, and a transconductance of about 0.3 uS that RDEG, not temperature, sets} 120 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=MLA l=4u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l_MLA_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l_MLA_g sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l_MLA_s sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l_MLA_b sig_type=std_logic lab=VDD}
T {load diode, G side} 120 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1270 0 0 {name=MLB l=4u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l_MLB_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1270 0 0 {name=l_MLB_g sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l_MLB_s sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l_MLB_b sig_type=std_logic lab=VDD}
T {load diode, VG0 side} 120 1260 0 0 0.2 0.2 {}
T {Current division} -60 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MCA l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l_MCA_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l_MCA_g sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l_MCA_s sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l_MCA_b sig_type=std_logic lab=VDD}
T {a 45th of MLA: divides the pair's current, so that a 10 pF capacitor sets a corner near 1.5 kHz} 120 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1570 0 0 {name=MCB l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l_MCB_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1570 0 0 {name=l_MCB_g sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l_MCB_s sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l_MCB_b sig_type=std_logic lab=VDD}
T {a 45th of MLB into the integrator node v1} 120 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MMD l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l_MMD_d sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l_MMD_g sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l_MMD_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l_MMD_b sig_type=std_logic lab=VSS}
T {mirror diode at about 2 nA; 20 um long to leak little at 85 C} 120 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1830 0 0 {name=MMC l=20u w=0.51u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l_MMC_d sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} -20 1830 0 0 {name=l_MMC_g sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l_MMC_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l_MMC_b sig_type=std_logic lab=VSS}
T {2 % wider than MMD: holds G about 7 mV below VG0, so that MA carries a little current in the dark and the servo never winds to its rail} 120 1820 0 0 0.2 0.2 {}
T {Miller integrator} -60 1930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l_MN2_d sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l_MN2_g sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l_MN2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l_MN2_b sig_type=std_logic lab=VSS}
T {second stage at 100 nA, at MMD's current density, so that v1 and pm sit alike and MCA and MCB see the same drain voltage} 120 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2130 0 0 {name=MPL l=4u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l_MPL_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2130 0 0 {name=l_MPL_g sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l_MPL_s sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l_MPL_b sig_type=std_logic lab=VDD}
T {100 nA load of the second stage} 120 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2260 0 0 {name=MSL l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l_MSL_d sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -20 2260 0 0 {name=l_MSL_g sig_type=std_logic lab=ambn}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l_MSL_s sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 20 2260 0 1 {name=l_MSL_b sig_type=std_logic lab=VDD}
T {load switch, open with the mode off} 120 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2390 0 0 {name=CM model=cap_cmim w=41u l=41u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 2360 0 0 {name=l_CM_a sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 0 2420 0 0 {name=l_CM_b sig_type=std_logic lab=nz}
T {about 10 pF Miller capacitor, sets the servo's corner with the pair and the division} 120 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2520 0 0 {name=RZ w=0.5u l=129u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2490 0 0 {name=l_RZ_a sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 0 2550 0 0 {name=l_RZ_b sig_type=std_logic lab=VA}
T {about 350 kOhm, near 1/gm of MN2, moves the right half plane zero away} 120 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2650 0 0 {name=MCP l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l_MCP_d sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} -20 2650 0 0 {name=l_MCP_g sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 20 2680 0 1 {name=l_MCP_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l_MCP_b sig_type=std_logic lab=VDD}
T {clamps v1 once VA has fallen to VSS, so that the integrator does not wind up; off in normal operation} 120 2640 0 0 0.2 0.2 {}
T {Ambient sink} -60 2750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2820 0 0 {name=MOFF l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2790 0 1 {name=l_MOFF_d sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} -20 2820 0 0 {name=l_MOFF_g sig_type=std_logic lab=ambn}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l_MOFF_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2820 0 1 {name=l_MOFF_b sig_type=std_logic lab=VSS}
T {holds VA at VSS with the mode off; 10 um long to leak little at 85 C} 120 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2950 0 0 {name=MA l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2920 0 1 {name=l_MA_d sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -20 2950 0 0 {name=l_MA_g sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 20 2980 0 1 {name=l_MA_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2950 0 1 {name=l_MA_b sig_type=std_logic lab=VSS}
T {triode sink on S1 beside M1, about 8.6 times M1's beta: 20 uA at VC1 = 10 mV with VA under 0.75 V at every corner} 120 2940 0 0 0.2 0.2 {}
