v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {limited inverter and Schmitt trigger that square the ring's edges} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -390 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MPL
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=PL}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=PL}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -210 0 1 {name=l7 lab=X}
C {lab_pin.sym} 20 -240 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l9 lab=X}
C {lab_pin.sym} -20 -120 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 -90 0 1 {name=l11 lab=NL}
C {lab_pin.sym} 20 -120 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNL
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=NL}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -360 0 0 {name=MSP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -390 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 220 -360 0 0 {name=l18 lab=X}
C {lab_pin.sym} 260 -330 0 1 {name=l19 lab=SP}
C {lab_pin.sym} 260 -360 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -240 0 0 {name=MSP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -270 0 1 {name=l21 lab=SP}
C {lab_pin.sym} 220 -240 0 0 {name=l22 lab=X}
C {lab_pin.sym} 260 -210 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 260 -240 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -120 0 0 {name=MSN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -150 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 220 -120 0 0 {name=l26 lab=X}
C {lab_pin.sym} 260 -90 0 1 {name=l27 lab=SN}
C {lab_pin.sym} 260 -120 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MSN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 1 {name=l29 lab=SN}
C {lab_pin.sym} 220 0 0 0 {name=l30 lab=X}
C {lab_pin.sym} 260 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=MSPF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -330 0 1 {name=l33 lab=SP}
C {lab_pin.sym} 460 -300 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 500 -270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 500 -300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -60 0 0 {name=MSNF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -90 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 460 -60 0 0 {name=l38 lab=OUT}
C {lab_pin.sym} 500 -30 0 1 {name=l39 lab=SN}
C {lab_pin.sym} 500 -60 0 1 {name=l40 lab=VSS}
