v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-starved ring stage with MOS load} -280 -420 0 0 0.4 0.4 {}
C {iopin.sym} -260 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -260 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -280 0 0 {name=p3 lab=VP}
C {ipin.sym} -240 -250 0 0 {name=p4 lab=VN}
C {ipin.sym} -240 -220 0 0 {name=p5 lab=IN}
C {opin.sym} -220 -190 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPS
l=2u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNS
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -120 0 0 {name=MCP
l=2.14u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MCN
l=2.14u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=VP}
C {lab_pin.sym} 20 -240 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -210 0 1 {name=l4 lab=SP}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=SP}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l8 lab=OUT}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=SN}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=SN}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=VN}
C {lab_pin.sym} 20 120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 260 -150 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 220 -120 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 260 -120 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 260 -90 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 260 -30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 260 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 260 30 0 1 {name=l24 lab=VSS}
