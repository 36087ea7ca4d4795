v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA for the transimpedance stage} -40 -1180 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -1080 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 0 -1040 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 0 -1000 0 0 {name=p3 lab=INN sim_pinnumber=3}
C {devices/ipin.sym} 0 -960 0 0 {name=p4 lab=INP sim_pinnumber=4}
C {devices/opin.sym} 0 -920 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {devices/ipin.sym} 0 -880 0 0 {name=p6 lab=IB sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MBIAS
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Bias diode for the 1 uA sourced into IB.
L=8u keeps IB between 0.33 V and 0.40 V over the corners
and is the unit cell of every NMOS mirror.} 100 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MTAIL
l=8u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Tail, two unit cells for 2 uA.
Stays saturated with the input common mode at 0.57 V.} 100 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MINN
l=4u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Input pair, weak inversion, gm 20 uS to 31 uS at 1 uA.
L=4u because short NMOS lose output resistance
to DIBL in weak inversion.} 100 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINP
l=4u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Input pair, matched to MINN.} 100 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MMIRROR
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l17 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l18 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {Load mirror diode. PMOS has long channel resistance,
so L=1u gives gain without a slow mirror pole.} 1000 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MLOAD
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l22 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {Load mirror output, matched to MMIRROR.} 1000 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MDRIVE
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l26 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {Output driver, 12 uA to 20 uA. Wide and short for
gm 0.2 mS to 0.4 mS with little gate load on X.} 1000 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSINK
l=8u
w=2u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {Output sink, 20 unit cells for 20 uA. Absorbs Iz up to 8 uA
and still leaves MDRIVE at least 12 uA, which keeps
the output pole and the phase margin at Iz = 8 uA.} 1000 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=RZERO
w=0.5e-6
l=125e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1800 -630 0 0 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1800 -570 0 0 {name=l34 sig_type=std_logic lab=MILLER}
T {Nulling resistor, about 64 kOhm. Puts the Miller zero
in the left half plane near the crossover for phase lead.} 1900 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=CMILLER
model=cap_cmim
w=15e-6
l=15e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l35 sig_type=std_logic lab=MILLER}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l36 sig_type=std_logic lab=OUT}
T {Miller capacitor, 0.34 pF. Sets the loop bandwidth that
gives more than 3 MHz at the slow hot corner.
Bottom plate (MINUS) on OUT, the low impedance node.} 1900 -420 0 0 0.25 0.25 {}
C {devices/capa.sym} 1800 -200 0 0 {name=CWIREX
m=1
value=5f}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l37 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {Estimated wire load on the first stage output.
Remove when the block is drawn.} 1900 -220 0 0 0.25 0.25 {}
C {devices/capa.sym} 1800 0 0 0 {name=CWIREOUT
m=1
value=5f}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Estimated wire load on OUT. Remove when the block is drawn.} 1900 -20 0 0 0.25 0.25 {}
