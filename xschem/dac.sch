v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary-weighted trim DAC: base leg, 127 units, one switch a bit, VN and VP diodes} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=PB}
C {ipin.sym} -400 -390 0 0 {name=p5 lab=TRIM[6:0]}
C {opin.sym} -400 -360 0 0 {name=p6 lab=VN}
C {opin.sym} -400 -330 0 0 {name=p7 lab=VP}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -320 0 0 {name=MBASE
l=15u
w=34.5u
ng=69
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 -350 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -180 -320 0 0 {name=l2 lab=PB}
C {lab_pin.sym} -140 -290 0 1 {name=l3 lab=VN}
C {lab_pin.sym} -140 -320 0 1 {name=l4 lab=VDD}
C {dac_unit.sym} 0 -320 0 0 {name=XU0}
C {lab_pin.sym} 0 -380 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -50 -320 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 0 -260 0 1 {name=l7 lab=D0}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -170 0 0 {name=MS0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 -200 0 1 {name=l8 lab=D0}
C {lab_pin.sym} -40 -170 0 0 {name=l9 lab=TRIM[0]}
C {lab_pin.sym} 0 -140 0 1 {name=l10 lab=VN}
C {lab_pin.sym} 0 -170 0 1 {name=l11 lab=VSS}
C {dac_unit.sym} 160 -320 0 0 {name=XU1[1:0]}
C {lab_pin.sym} 160 -380 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 110 -320 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 160 -260 0 1 {name=l14 lab=D1}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -170 0 0 {name=MS1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 -200 0 1 {name=l15 lab=D1}
C {lab_pin.sym} 120 -170 0 0 {name=l16 lab=TRIM[1]}
C {lab_pin.sym} 160 -140 0 1 {name=l17 lab=VN}
C {lab_pin.sym} 160 -170 0 1 {name=l18 lab=VSS}
C {dac_unit.sym} 320 -320 0 0 {name=XU2[3:0]}
C {lab_pin.sym} 320 -380 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 270 -320 0 0 {name=l20 lab=PB}
C {lab_pin.sym} 320 -260 0 1 {name=l21 lab=D2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -170 0 0 {name=MS2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -200 0 1 {name=l22 lab=D2}
C {lab_pin.sym} 280 -170 0 0 {name=l23 lab=TRIM[2]}
C {lab_pin.sym} 320 -140 0 1 {name=l24 lab=VN}
C {lab_pin.sym} 320 -170 0 1 {name=l25 lab=VSS}
C {dac_unit.sym} 480 -320 0 0 {name=XU3[7:0]}
C {lab_pin.sym} 480 -380 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 430 -320 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 480 -260 0 1 {name=l28 lab=D3}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -170 0 0 {name=MS3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -200 0 1 {name=l29 lab=D3}
C {lab_pin.sym} 440 -170 0 0 {name=l30 lab=TRIM[3]}
C {lab_pin.sym} 480 -140 0 1 {name=l31 lab=VN}
C {lab_pin.sym} 480 -170 0 1 {name=l32 lab=VSS}
C {dac_unit.sym} 640 -320 0 0 {name=XU4[15:0]}
C {lab_pin.sym} 640 -380 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 590 -320 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 640 -260 0 1 {name=l35 lab=D4}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -170 0 0 {name=MS4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -200 0 1 {name=l36 lab=D4}
C {lab_pin.sym} 600 -170 0 0 {name=l37 lab=TRIM[4]}
C {lab_pin.sym} 640 -140 0 1 {name=l38 lab=VN}
C {lab_pin.sym} 640 -170 0 1 {name=l39 lab=VSS}
C {dac_unit.sym} 800 -320 0 0 {name=XU5[31:0]}
C {lab_pin.sym} 800 -380 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 750 -320 0 0 {name=l41 lab=PB}
C {lab_pin.sym} 800 -260 0 1 {name=l42 lab=D5}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -170 0 0 {name=MS5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -200 0 1 {name=l43 lab=D5}
C {lab_pin.sym} 760 -170 0 0 {name=l44 lab=TRIM[5]}
C {lab_pin.sym} 800 -140 0 1 {name=l45 lab=VN}
C {lab_pin.sym} 800 -170 0 1 {name=l46 lab=VSS}
C {dac_unit.sym} 960 -320 0 0 {name=XU6[63:0]}
C {lab_pin.sym} 960 -380 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 910 -320 0 0 {name=l48 lab=PB}
C {lab_pin.sym} 960 -260 0 1 {name=l49 lab=D6}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -170 0 0 {name=MS6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -200 0 1 {name=l50 lab=D6}
C {lab_pin.sym} 920 -170 0 0 {name=l51 lab=TRIM[6]}
C {lab_pin.sym} 960 -140 0 1 {name=l52 lab=VN}
C {lab_pin.sym} 960 -170 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -40 0 0 {name=MDN
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 -70 0 1 {name=l54 lab=VN}
C {lab_pin.sym} -180 -40 0 0 {name=l55 lab=VN}
C {lab_pin.sym} -140 -10 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} -140 -40 0 1 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MCOPY
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 1 {name=l58 lab=VP}
C {lab_pin.sym} -20 -40 0 0 {name=l59 lab=VN}
C {lab_pin.sym} 20 -10 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 40 0 0 {name=MDP
l=2u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 10 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 140 40 0 0 {name=l63 lab=VP}
C {lab_pin.sym} 180 70 0 1 {name=l64 lab=VP}
C {lab_pin.sym} 180 40 0 1 {name=l65 lab=VDD}
