v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static master-slave toggle flip-flop, reset while EN is low} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -360 0 0 {name=p5 lab=CLK}
C {opin.sym} -400 -330 0 0 {name=p6 lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MCKBP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=CKB}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MCKBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=CKB}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 20 -210 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -240 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -360 0 0 {name=MCKDP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -390 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 140 -360 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 180 -330 0 1 {name=l11 lab=CKD}
C {lab_pin.sym} 180 -360 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -240 0 0 {name=MCKDN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -270 0 1 {name=l13 lab=CKD}
C {lab_pin.sym} 140 -240 0 0 {name=l14 lab=CKB}
C {lab_pin.sym} 180 -210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 180 -240 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -360 0 0 {name=MENBP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -390 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 300 -360 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 340 -330 0 1 {name=l19 lab=ENB}
C {lab_pin.sym} 340 -360 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -240 0 0 {name=MENBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -270 0 1 {name=l21 lab=ENB}
C {lab_pin.sym} 300 -240 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 340 -210 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 -240 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MT1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -110 0 1 {name=l25 lab=S3}
C {lab_pin.sym} -20 -80 0 0 {name=l26 lab=CKB}
C {lab_pin.sym} 20 -50 0 1 {name=l27 lab=M1}
C {lab_pin.sym} 20 -80 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=MT1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 10 0 1 {name=l29 lab=M1}
C {lab_pin.sym} -20 40 0 0 {name=l30 lab=CKD}
C {lab_pin.sym} 20 70 0 1 {name=l31 lab=S3}
C {lab_pin.sym} 20 40 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -80 0 0 {name=MNRPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -110 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 140 -80 0 0 {name=l34 lab=M1}
C {lab_pin.sym} 180 -50 0 1 {name=l35 lab=NM}
C {lab_pin.sym} 180 -80 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 40 0 0 {name=MNRPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 10 0 1 {name=l37 lab=NM}
C {lab_pin.sym} 140 40 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 180 70 0 1 {name=l39 lab=M2}
C {lab_pin.sym} 180 40 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -80 0 0 {name=MNRNA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -110 0 1 {name=l41 lab=M2}
C {lab_pin.sym} 300 -80 0 0 {name=l42 lab=M1}
C {lab_pin.sym} 340 -50 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 340 -80 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 40 0 0 {name=MNRNB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 10 0 1 {name=l45 lab=M2}
C {lab_pin.sym} 300 40 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 340 70 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 340 40 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -80 0 0 {name=MM3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -110 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 460 -80 0 0 {name=l50 lab=M2}
C {lab_pin.sym} 500 -50 0 1 {name=l51 lab=M3}
C {lab_pin.sym} 500 -80 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 40 0 0 {name=MM3N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 10 0 1 {name=l53 lab=M3}
C {lab_pin.sym} 460 40 0 0 {name=l54 lab=M2}
C {lab_pin.sym} 500 70 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 500 40 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -80 0 0 {name=MT2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -110 0 1 {name=l57 lab=M3}
C {lab_pin.sym} 620 -80 0 0 {name=l58 lab=CKD}
C {lab_pin.sym} 660 -50 0 1 {name=l59 lab=M1}
C {lab_pin.sym} 660 -80 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 40 0 0 {name=MT2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 10 0 1 {name=l61 lab=M1}
C {lab_pin.sym} 620 40 0 0 {name=l62 lab=CKB}
C {lab_pin.sym} 660 70 0 1 {name=l63 lab=M3}
C {lab_pin.sym} 660 40 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT3N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l65 lab=M2}
C {lab_pin.sym} -20 200 0 0 {name=l66 lab=CKD}
C {lab_pin.sym} 20 230 0 1 {name=l67 lab=S1}
C {lab_pin.sym} 20 200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MT3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 1 {name=l69 lab=S1}
C {lab_pin.sym} -20 320 0 0 {name=l70 lab=CKB}
C {lab_pin.sym} 20 350 0 1 {name=l71 lab=M2}
C {lab_pin.sym} 20 320 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=MNDPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 170 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 140 200 0 0 {name=l74 lab=S1}
C {lab_pin.sym} 180 230 0 1 {name=l75 lab=S2}
C {lab_pin.sym} 180 200 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 320 0 0 {name=MNDPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 290 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 140 320 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 180 350 0 1 {name=l79 lab=S2}
C {lab_pin.sym} 180 320 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MNDNA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 170 0 1 {name=l81 lab=S2}
C {lab_pin.sym} 300 200 0 0 {name=l82 lab=S1}
C {lab_pin.sym} 340 230 0 1 {name=l83 lab=NN}
C {lab_pin.sym} 340 200 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=MNDNB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 290 0 1 {name=l85 lab=NN}
C {lab_pin.sym} 300 320 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 340 350 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 340 320 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MS3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 170 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 460 200 0 0 {name=l90 lab=S2}
C {lab_pin.sym} 500 230 0 1 {name=l91 lab=S3}
C {lab_pin.sym} 500 200 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 320 0 0 {name=MS3N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 290 0 1 {name=l93 lab=S3}
C {lab_pin.sym} 460 320 0 0 {name=l94 lab=S2}
C {lab_pin.sym} 500 350 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 500 320 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MT4N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 170 0 1 {name=l97 lab=S3}
C {lab_pin.sym} 620 200 0 0 {name=l98 lab=CKB}
C {lab_pin.sym} 660 230 0 1 {name=l99 lab=S1}
C {lab_pin.sym} 660 200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 320 0 0 {name=MT4P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 290 0 1 {name=l101 lab=S1}
C {lab_pin.sym} 620 320 0 0 {name=l102 lab=CKD}
C {lab_pin.sym} 660 350 0 1 {name=l103 lab=S3}
C {lab_pin.sym} 660 320 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MCLKP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 450 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l106 lab=S2}
C {lab_pin.sym} 20 510 0 1 {name=l107 lab=CLK}
C {lab_pin.sym} 20 480 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MCLKN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l109 lab=CLK}
C {lab_pin.sym} -20 600 0 0 {name=l110 lab=S2}
C {lab_pin.sym} 20 630 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 480 0 0 {name=MCLBP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 450 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 140 480 0 0 {name=l114 lab=S3}
C {lab_pin.sym} 180 510 0 1 {name=l115 lab=CLKB}
C {lab_pin.sym} 180 480 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 600 0 0 {name=MCLBN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 570 0 1 {name=l117 lab=CLKB}
C {lab_pin.sym} 140 600 0 0 {name=l118 lab=S3}
C {lab_pin.sym} 180 630 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 180 600 0 1 {name=l120 lab=VSS}
