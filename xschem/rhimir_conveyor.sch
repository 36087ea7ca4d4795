v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Conveyor current mirror} -560 -560 0 0 0.6 0.6 {}
C {devices/iopin.sym} -520 -460 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -430 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -520 -400 0 0 {name=p3 lab=DX}
C {devices/iopin.sym} -520 -370 0 0 {name=p4 lab=DY}
C {devices/iopin.sym} -520 -340 0 0 {name=p5 lab=Z}
C {devices/iopin.sym} -520 -310 0 0 {name=p6 lab=IBIAS}
C {devices/iopin.sym} -520 -280 0 0 {name=p7 lab=VBPC}
T {Input diode} -60 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPX l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {4 uA at the unit density, 32 um2 for the Z ratio} 120 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -270 0 0 {name=MPXC l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l5 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l7 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {wide-swing cascode from the shared VBPC} 120 -280 0 0 0.2 0.2 {}
T {Half copy to M28} -60 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPY l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l9 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l10 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {full copy to M28, equal to MPX} 120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -10 0 0 {name=MPYC l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l13 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} -20 -10 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l15 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {cascode equal to MPXC} 120 -20 0 0 0.2 0.2 {}
T {Output copy Z} -60 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPZ l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l17 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} -20 120 0 0 {name=l18 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 20 90 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 120 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {full scale, the channel output} 120 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPZC l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 280 0 1 {name=l21 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 220 0 1 {name=l23 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cascode, room down to VREF at 1.14 V} 120 240 0 0 0.2 0.2 {}
T {Start-up injectors} -60 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=MIX l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 sig_type=std_logic lab=ix}
C {devices/lab_pin.sym} -20 380 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 380 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {0.25 uA into DX removes the zero-current state} 120 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 510 0 0 {name=MIXc l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 540 0 1 {name=l29 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} -20 510 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 480 0 1 {name=l31 sig_type=std_logic lab=ix}
C {devices/lab_pin.sym} 20 510 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {cascode} 120 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MIY l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l33 sig_type=std_logic lab=iy}
C {devices/lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {0.25 uA into DY balances the injector on DX, no offset at X} 120 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=MIYc l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l37 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l38 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l39 sig_type=std_logic lab=iy}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {cascode} 640 -410 0 0 0.2 0.2 {}
T {Wire load estimate} 460 -310 0 0 0.3 0.3 {}
C {devices/capa.sym} 520 -270 0 0 {name=CwZ m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l41 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {estimate until drawn} 640 -280 0 0 0.2 0.2 {}
