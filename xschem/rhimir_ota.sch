v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA for the transimpedance stage} -40 -1180 0 0 0.5 0.5 {}
T {Current mirror first stage with its output X near VSS, so the second stage
is an NMOS driver that carries a fixed 4 uA plus the channel current Iz.} -40 -1130 0 0 0.3 0.3 {}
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
TAIL sits 0.27 V to 0.42 V above VSS over the corners.} 100 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MINN
l=4u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=DN}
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Input pair, matched to MINN.} 100 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNDIODE
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {Turn-round mirror diode, 0.5 uA from MCROSS.} 100 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MDOWN
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {Turn-round mirror output, matched to MNDIODE.
L=4u because its output resistance sets most of the gain at X.} 100 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MDRIVE
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {Output driver, 3 uA plus Iz, 5 uA to 11.5 uA.
Wide for gm near weak inversion, L=0.5u for little gate capacitance
on X, which keeps the RZERO pole well above the crossover.
Its gate sits 0.27 V to 0.42 V above VSS, enough for MDOWN.} 100 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MDIODEN
l=1u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l30 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l31 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {Load diode of MINN, two 1u fingers so that
one finger of a mirror takes half its current.
PMOS has long channel resistance, so L=1u is enough.} 1000 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MDIODEP
l=1u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l34 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l35 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {Load diode of MINP, matched to MDIODEN.} 1000 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MCROSS
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l38 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l39 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {Half of the MINP current into the turn-round mirror.} 1000 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MUP
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l42 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 920 30 0 1 {name=l43 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 920 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {Half of the MINN current onto X. Half currents halve
the first stage current and the Miller capacitor with it.} 1000 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MSOURCE
l=1u
w=6u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l46 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 920 230 0 1 {name=l47 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 200 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {Output source, six fingers from MDIODEP for 3 uA,
1 uA less supply for 7 deg of TIA margin at ff, 1.14 V, 85 C.
MDRIVE sinks this and Iz, so its current follows Iz.
The gate on DP pushes OUT the same way as MDRIVE does,
a small feedforward with the right sign.} 1000 180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=RZERO
w=0.5e-6
l=160e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1800 -630 0 0 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1800 -570 0 0 {name=l50 sig_type=std_logic lab=MILLER}
T {Nulling resistor, 81 kOhm, 73 kOhm to 91 kOhm over the corners.
Puts the Miller zero in the left half plane just above the crossover.
Longer flattens the loop gain around the crossover at the cold corners,
so that the phase margin there depends on the gain level.} 1900 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=CMILLER
model=cap_cmim
w=13.2e-6
l=13.2e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l51 sig_type=std_logic lab=MILLER}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l52 sig_type=std_logic lab=OUT}
T {Miller capacitor, 0.26 pF, 0.24 pF to 0.29 pF over the corners.
Sets the loop bandwidth for more than 3 MHz closed loop
at the slow hot corner and 60 degrees at the fast cold one.
Bottom plate (MINUS) on OUT, the low impedance node.} 1900 -420 0 0 0.25 0.25 {}
C {devices/capa.sym} 1800 -200 0 0 {name=CWIREX
m=1
value=5f}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l53 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {Estimated wire load on the first stage output.
Remove when the block is drawn.} 1900 -220 0 0 0.25 0.25 {}
C {devices/capa.sym} 1800 0 0 0 {name=CWIREOUT
m=1
value=5f}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l55 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {Estimated wire load on OUT. Remove when the block is drawn.} 1900 -20 0 0 0.25 0.25 {}
