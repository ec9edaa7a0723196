v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ratiometric reference: IREF = rho VDD / R, with PB for the DAC} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -390 0 0 {name=p5 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MINVP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MINVN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -310 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -400 0 0 {name=MEN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 140 -400 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 180 -370 0 1 {name=l11 lab=TOP}
C {lab_pin.sym} 180 -400 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/rhigh.sym} 180 -280 0 0 {name=RD1
w=0.5u
l=250u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 -310 0 1 {name=l13 lab=TOP}
C {lab_pin.sym} 180 -250 0 1 {name=l14 lab=N1}
C {sg13g2_pr/rhigh.sym} 180 -190 0 0 {name=RD2
w=0.5u
l=250u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 -220 0 1 {name=l15 lab=N1}
C {lab_pin.sym} 180 -160 0 1 {name=l16 lab=N2}
C {sg13g2_pr/rhigh.sym} 180 -100 0 0 {name=RD3
w=0.5u
l=250u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 -130 0 1 {name=l17 lab=N2}
C {lab_pin.sym} 180 -70 0 1 {name=l18 lab=TAP}
C {sg13g2_pr/rhigh.sym} 180 -10 0 0 {name=RD4
w=0.5u
l=250u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 -40 0 1 {name=l19 lab=TAP}
C {lab_pin.sym} 180 20 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -400 0 0 {name=MBIAS
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 340 -400 0 0 {name=l22 lab=BP}
C {lab_pin.sym} 380 -370 0 1 {name=l23 lab=BP}
C {lab_pin.sym} 380 -400 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -280 0 0 {name=MLIM1
l=50u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -310 0 1 {name=l25 lab=BP}
C {lab_pin.sym} 340 -280 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 380 -250 0 1 {name=l27 lab=L1}
C {lab_pin.sym} 380 -280 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -190 0 0 {name=MLIM2
l=50u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -220 0 1 {name=l29 lab=L1}
C {lab_pin.sym} 340 -190 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 380 -160 0 1 {name=l31 lab=L2}
C {lab_pin.sym} 380 -190 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -100 0 0 {name=MLIM3
l=50u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -130 0 1 {name=l33 lab=L2}
C {lab_pin.sym} 340 -100 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 380 -70 0 1 {name=l35 lab=L3}
C {lab_pin.sym} 380 -100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -10 0 0 {name=MLIM4
l=50u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -40 0 1 {name=l37 lab=L3}
C {lab_pin.sym} 340 -10 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 380 20 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 380 -10 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -560 0 0 {name=MCLB
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -590 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 340 -560 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 380 -530 0 1 {name=l43 lab=BP}
C {lab_pin.sym} 380 -560 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=MTAIL
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -430 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 540 -400 0 0 {name=l46 lab=BP}
C {lab_pin.sym} 580 -370 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 580 -400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -280 0 0 {name=MINF
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -310 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 460 -280 0 0 {name=l50 lab=VR}
C {lab_pin.sym} 500 -250 0 1 {name=l51 lab=D1}
C {lab_pin.sym} 500 -280 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -280 0 0 {name=MINR
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -310 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 620 -280 0 0 {name=l54 lab=TAP}
C {lab_pin.sym} 660 -250 0 1 {name=l55 lab=X}
C {lab_pin.sym} 660 -280 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -160 0 0 {name=MLD
l=25u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -190 0 1 {name=l57 lab=D1}
C {lab_pin.sym} 460 -160 0 0 {name=l58 lab=D1}
C {lab_pin.sym} 500 -130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 500 -160 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -160 0 0 {name=MLO
l=25u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -190 0 1 {name=l61 lab=X}
C {lab_pin.sym} 620 -160 0 0 {name=l62 lab=D1}
C {lab_pin.sym} 660 -130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 660 -160 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MLOAD
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -430 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l66 lab=BP}
C {lab_pin.sym} 820 -370 0 1 {name=l67 lab=OUT}
C {lab_pin.sym} 820 -400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=MGAIN
l=12.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -190 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 780 -160 0 0 {name=l70 lab=X}
C {lab_pin.sym} 820 -130 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 820 -160 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=MCLO
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -70 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 780 -40 0 0 {name=l74 lab=ENB}
C {lab_pin.sym} 820 -10 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 820 -40 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 -40 0 0 {name=CC
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 720 -70 0 1 {name=l77 lab=XZ}
C {lab_pin.sym} 720 -10 0 1 {name=l78 lab=OUT}
C {sg13g2_pr/rhigh.sym} 640 -40 0 0 {name=RZ
w=0.5u
l=180u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -70 0 1 {name=l79 lab=X}
C {lab_pin.sym} 640 -10 0 1 {name=l80 lab=XZ}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MPB[2:0]
l=15u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -430 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 1020 -370 0 1 {name=l83 lab=PB}
C {lab_pin.sym} 1020 -400 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -400 0 0 {name=MCLP
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -430 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1140 -400 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 1180 -370 0 1 {name=l87 lab=PB}
C {lab_pin.sym} 1180 -400 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -280 0 0 {name=MF
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -310 0 1 {name=l89 lab=PB}
C {lab_pin.sym} 980 -280 0 0 {name=l90 lab=OUT}
C {lab_pin.sym} 1020 -250 0 1 {name=l91 lab=VR}
C {lab_pin.sym} 1020 -280 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/rppd.sym} 1020 -160 0 0 {name=RREF
w=0.5u
l=577u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1020 -190 0 1 {name=l93 lab=VR}
C {lab_pin.sym} 1020 -130 0 1 {name=l94 lab=VSS}
