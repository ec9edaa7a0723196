v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim DAC in two ranges: coarse fingers for the base leg and bits 3 to 6, a splitter of eight unit fingers for bits 0 to 2, the VN and VP diodes} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=TRIM[6:0]}
C {opin.sym} -400 -360 0 0 {name=p5 lab=VN}
C {opin.sym} -400 -330 0 0 {name=p6 lab=VP}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -320 0 0 {name=MBASE[7:0]
l=15u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 -350 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -180 -320 0 0 {name=l2 lab=PB}
C {lab_pin.sym} -140 -290 0 1 {name=l3 lab=VN}
C {lab_pin.sym} -140 -320 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MC3
l=15u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -350 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -320 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 20 -290 0 1 {name=l7 lab=D3}
C {lab_pin.sym} 20 -320 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -170 0 0 {name=MS3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -200 0 1 {name=l9 lab=D3}
C {lab_pin.sym} -20 -170 0 0 {name=l10 lab=TRIM[3]}
C {lab_pin.sym} 20 -140 0 1 {name=l11 lab=VN}
C {lab_pin.sym} 20 -170 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -320 0 0 {name=MC4[1:0]
l=15u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -350 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 140 -320 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 180 -290 0 1 {name=l15 lab=D4}
C {lab_pin.sym} 180 -320 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -170 0 0 {name=MS4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -200 0 1 {name=l17 lab=D4}
C {lab_pin.sym} 140 -170 0 0 {name=l18 lab=TRIM[4]}
C {lab_pin.sym} 180 -140 0 1 {name=l19 lab=VN}
C {lab_pin.sym} 180 -170 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -320 0 0 {name=MC5[3:0]
l=15u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -350 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 300 -320 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 340 -290 0 1 {name=l23 lab=D5}
C {lab_pin.sym} 340 -320 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -170 0 0 {name=MS5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -200 0 1 {name=l25 lab=D5}
C {lab_pin.sym} 300 -170 0 0 {name=l26 lab=TRIM[5]}
C {lab_pin.sym} 340 -140 0 1 {name=l27 lab=VN}
C {lab_pin.sym} 340 -170 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -320 0 0 {name=MC6[7:0]
l=15u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -350 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 460 -320 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 500 -290 0 1 {name=l31 lab=D6}
C {lab_pin.sym} 500 -320 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -170 0 0 {name=MS6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -200 0 1 {name=l33 lab=D6}
C {lab_pin.sym} 460 -170 0 0 {name=l34 lab=TRIM[6]}
C {lab_pin.sym} 500 -140 0 1 {name=l35 lab=VN}
C {lab_pin.sym} 500 -170 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -320 0 0 {name=MCS
l=15u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -350 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 700 -320 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 740 -290 0 1 {name=l39 lab=SP}
C {lab_pin.sym} 740 -320 0 1 {name=l40 lab=VDD}
C {dac_unit.sym} 880 -320 0 0 {name=XF0}
C {lab_pin.sym} 880 -380 0 0 {name=l41 lab=SP}
C {lab_pin.sym} 830 -320 0 0 {name=l42 lab=VS}
C {lab_pin.sym} 880 -260 0 0 {name=l43 lab=O0}
C {dac_unit.sym} 1040 -320 0 0 {name=XF1[1:0]}
C {lab_pin.sym} 1040 -380 0 0 {name=l44 lab=SP}
C {lab_pin.sym} 990 -320 0 0 {name=l45 lab=VS}
C {lab_pin.sym} 1040 -260 0 0 {name=l46 lab=O1}
C {dac_unit.sym} 1200 -320 0 0 {name=XF2[3:0]}
C {lab_pin.sym} 1200 -380 0 0 {name=l47 lab=SP}
C {lab_pin.sym} 1150 -320 0 0 {name=l48 lab=VS}
C {lab_pin.sym} 1200 -260 0 0 {name=l49 lab=O2}
C {dac_unit.sym} 1360 -320 0 0 {name=XF3}
C {lab_pin.sym} 1360 -380 0 0 {name=l50 lab=SP}
C {lab_pin.sym} 1310 -320 0 0 {name=l51 lab=VS}
C {lab_pin.sym} 1360 -260 0 0 {name=l52 lab=DUMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -170 0 0 {name=MS0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -200 0 1 {name=l53 lab=O0}
C {lab_pin.sym} 860 -170 0 0 {name=l54 lab=TRIM[0]}
C {lab_pin.sym} 900 -140 0 1 {name=l55 lab=VN}
C {lab_pin.sym} 900 -170 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -50 0 0 {name=MD0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -80 0 1 {name=l57 lab=O0}
C {lab_pin.sym} 860 -50 0 0 {name=l58 lab=TB0}
C {lab_pin.sym} 900 -20 0 1 {name=l59 lab=DUMP}
C {lab_pin.sym} 900 -50 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 100 0 0 {name=MIP0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 70 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 860 100 0 0 {name=l62 lab=TRIM[0]}
C {lab_pin.sym} 900 130 0 1 {name=l63 lab=TB0}
C {lab_pin.sym} 900 100 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 220 0 0 {name=MIN0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 190 0 1 {name=l65 lab=TB0}
C {lab_pin.sym} 860 220 0 0 {name=l66 lab=TRIM[0]}
C {lab_pin.sym} 900 250 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 900 220 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -170 0 0 {name=MS1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -200 0 1 {name=l69 lab=O1}
C {lab_pin.sym} 1020 -170 0 0 {name=l70 lab=TRIM[1]}
C {lab_pin.sym} 1060 -140 0 1 {name=l71 lab=VN}
C {lab_pin.sym} 1060 -170 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -50 0 0 {name=MD1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -80 0 1 {name=l73 lab=O1}
C {lab_pin.sym} 1020 -50 0 0 {name=l74 lab=TB1}
C {lab_pin.sym} 1060 -20 0 1 {name=l75 lab=DUMP}
C {lab_pin.sym} 1060 -50 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 100 0 0 {name=MIP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 70 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1020 100 0 0 {name=l78 lab=TRIM[1]}
C {lab_pin.sym} 1060 130 0 1 {name=l79 lab=TB1}
C {lab_pin.sym} 1060 100 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MIN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 190 0 1 {name=l81 lab=TB1}
C {lab_pin.sym} 1020 220 0 0 {name=l82 lab=TRIM[1]}
C {lab_pin.sym} 1060 250 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1060 220 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -170 0 0 {name=MS2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -200 0 1 {name=l85 lab=O2}
C {lab_pin.sym} 1180 -170 0 0 {name=l86 lab=TRIM[2]}
C {lab_pin.sym} 1220 -140 0 1 {name=l87 lab=VN}
C {lab_pin.sym} 1220 -170 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MD2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -80 0 1 {name=l89 lab=O2}
C {lab_pin.sym} 1180 -50 0 0 {name=l90 lab=TB2}
C {lab_pin.sym} 1220 -20 0 1 {name=l91 lab=DUMP}
C {lab_pin.sym} 1220 -50 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MIP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l94 lab=TRIM[2]}
C {lab_pin.sym} 1220 130 0 1 {name=l95 lab=TB2}
C {lab_pin.sym} 1220 100 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MIN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 190 0 1 {name=l97 lab=TB2}
C {lab_pin.sym} 1180 220 0 0 {name=l98 lab=TRIM[2]}
C {lab_pin.sym} 1220 250 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 220 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -50 0 0 {name=MDD
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -80 0 1 {name=l101 lab=DUMP}
C {lab_pin.sym} 1340 -50 0 0 {name=l102 lab=DUMP}
C {lab_pin.sym} 1380 -20 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1380 -50 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -320 0 0 {name=MCB
l=15u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -350 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1500 -320 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 1540 -290 0 1 {name=l107 lab=NB}
C {lab_pin.sym} 1540 -320 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -170 0 0 {name=MBN
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -200 0 1 {name=l109 lab=NB}
C {lab_pin.sym} 1500 -170 0 0 {name=l110 lab=NB}
C {lab_pin.sym} 1540 -140 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1540 -170 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -320 0 0 {name=MBP
l=15u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -350 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1660 -320 0 0 {name=l114 lab=VS}
C {lab_pin.sym} 1700 -290 0 1 {name=l115 lab=VS}
C {lab_pin.sym} 1700 -320 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -170 0 0 {name=MBM
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -200 0 1 {name=l117 lab=VS}
C {lab_pin.sym} 1660 -170 0 0 {name=l118 lab=NB}
C {lab_pin.sym} 1700 -140 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1700 -170 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 100 0 0 {name=MDN
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -140 70 0 1 {name=l121 lab=VN}
C {lab_pin.sym} -180 100 0 0 {name=l122 lab=VN}
C {lab_pin.sym} -140 130 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} -140 100 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MCOPY
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l125 lab=VP}
C {lab_pin.sym} -20 100 0 0 {name=l126 lab=VN}
C {lab_pin.sym} 20 130 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 100 0 0 {name=MDP
l=2u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 70 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 140 100 0 0 {name=l130 lab=VP}
C {lab_pin.sym} 180 130 0 1 {name=l131 lab=VP}
C {lab_pin.sym} 180 100 0 1 {name=l132 lab=VDD}
