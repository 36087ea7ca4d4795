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
C {devices/iopin.sym} -520 -250 0 0 {name=p8 lab=VB2}
T {Input diode} -60 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPX l=3.2u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W/L 4, in stronger inversion than M27 for a smaller ratio error; 41 um2 and 3.2 um long so that its threshold spread adds no more than M27 and M28 to the X offset; its gate load on DX costs 4 % of bandwidth at ss, 85 C, and no narrower so that DX leaves M27c its room at 1.14 V and -40 C} 120 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -270 0 0 {name=MPXC l=1u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l5 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l6 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l7 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {wide-swing cascode, its gate vbx a level shift below DX: MPX keeps VSG(MPX) - VSG(MPXC) + shift and the cascode VSG(MPXC) - shift, both rising with the current; 44 um wide for a low VDSAT} 120 -280 0 0 0.2 0.2 {}
T {Half copy to M28} -60 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPY l=3.2u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l9 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l10 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {full copy to M28, equal to MPX} 120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -10 0 0 {name=MPYC l=1u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l13 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} -20 -10 0 0 {name=l14 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l15 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {cascode equal to MPXC} 120 -20 0 0 0.2 0.2 {}
T {Output copy Z} -60 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPZ l=3.2u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l17 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} -20 120 0 0 {name=l18 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 20 90 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 120 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {full scale, the channel output} 120 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPZC l=1u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 280 0 1 {name=l21 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 20 220 0 1 {name=l23 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cascode, room down to VREF at 1.14 V} 120 240 0 0 0.2 0.2 {}
T {Start-up injectors} -60 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=MIX l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} -20 380 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 380 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {0.25 uA straight into DX removes the zero-current state; its room is MPX's VSG, where a cascode had none at low current} 120 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MIY l=8u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l33 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {0.23 uA into DY, 20 nA less than the injector on DX, so that M28 carries a little less than M27: this takes back the X offset that M27c's higher drain (its DIBL against the diode M28k) gives at low current and 85 C; 8 um long so that the drain levels matter little} 120 630 0 0 0.2 0.2 {}
T {Wire load estimate} 460 -310 0 0 0.3 0.3 {}
C {devices/capa.sym} 520 -270 0 0 {name=CwZ m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l41 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {estimate until drawn} 640 -280 0 0 0.2 0.2 {}
T {Cascode gate level shift} 460 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -140 0 0 {name=MNB l=5.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l44 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l45 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 540 -140 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {follower at 0.25 uA in strong inversion, nb one VGS below DX} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -10 0 0 {name=MNA l=1u w=26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -40 0 1 {name=l47 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 500 -10 0 0 {name=l48 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 540 20 0 1 {name=l49 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {diode at 0.25 uA in weak inversion on the same source, so vbx sits the difference of the two VGS below DX, thresholds and body bias cancelling: 0.11 V at ss, -40 C to 0.21 V at ff, 85 C, the share of MPX in the room of MPX and its cascode} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=MIA l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 150 0 1 {name=l51 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 500 120 0 0 {name=l52 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 540 90 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 120 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {one 0.25 uA unit into the diode} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=MBS l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 1 {name=l55 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l56 sig_type=std_logic lab=nbx}
C {devices/lab_pin.sym} 1060 -370 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -400 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {0.5 uA sink, the diode's and the follower's currents} 1160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -270 0 0 {name=MBN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l59 sig_type=std_logic lab=nbx}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l60 sig_type=std_logic lab=nbx}
C {devices/lab_pin.sym} 1060 -240 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {sink mirror input} 1160 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -140 0 0 {name=MIB l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -110 0 1 {name=l63 sig_type=std_logic lab=nbx}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l64 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {one 0.25 uA unit} 1160 -150 0 0 0.2 0.2 {}
T {Conveyor pair gate VB2} 1500 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -400 0 0 {name=MF2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -430 0 1 {name=l_MF2_d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 -400 0 0 {name=l_MF2_g sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 1580 -370 0 1 {name=l_MF2_s sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 1580 -400 0 1 {name=l_MF2_b sig_type=std_logic lab=VSS}
T {follower from DY at 1 uA, its VGS above M28k's at a denser current puts M28's drain d28 about 70 mV to 100 mV above its gate, so that M27 and M28 both keep drain room} 1680 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -270 0 0 {name=MF2S l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l_MF2S_d sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 1540 -270 0 0 {name=l_MF2S_g sig_type=std_logic lab=nbx}
C {devices/lab_pin.sym} 1580 -240 0 1 {name=l_MF2S_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -270 0 1 {name=l_MF2S_b sig_type=std_logic lab=VSS}
T {1 uA sink, four units, pulls VB2 down by 90 mV in about 0.5 us when VC2 falls} 1680 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 -140 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -170 0 0 {name=l_C2_a sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 1560 -110 0 0 {name=l_C2_b sig_type=std_logic lab=VB2}
T {about 1 pF, carries the M28 loop past the follower at high frequency, so that loop keeps one pole} 1680 -150 0 0 0.2 0.2 {}
