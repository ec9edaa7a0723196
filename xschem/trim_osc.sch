v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_osc: reference, trim DAC, three-stage current-starved ring, edge restorer and divider} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=TRIM[6:0]}
C {opin.sym} -400 -360 0 0 {name=p5 lab=CLK}
C {opin.sym} -400 -330 0 0 {name=p6 lab=CLKB}
C {bias_ref.sym} -160 -240 0 0 {name=XREF}
C {lab_pin.sym} -160 -310 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -160 -170 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -240 -240 0 0 {name=l3 lab=EN}
C {lab_pin.sym} -80 -240 0 1 {name=l4 lab=PB}
C {dac.sym} 120 -240 0 0 {name=XDAC}
C {lab_pin.sym} 120 -320 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 120 -160 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 40 -260 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 40 -220 0 0 {name=l8 lab=TRIM[6:0]}
C {lab_pin.sym} 200 -260 0 1 {name=l9 lab=VN}
C {lab_pin.sym} 200 -220 0 1 {name=l10 lab=VP}
C {cs_stage.sym} 400 -240 0 0 {name=X1}
C {lab_pin.sym} 400 -310 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 400 -170 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 340 -270 0 0 {name=l13 lab=VP}
C {lab_pin.sym} 340 -210 0 0 {name=l14 lab=VN}
C {lab_pin.sym} 340 -240 0 0 {name=l15 lab=R3}
C {lab_pin.sym} 460 -240 0 1 {name=l16 lab=R1}
C {cs_stage.sym} 600 -240 0 0 {name=X2}
C {lab_pin.sym} 600 -310 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 600 -170 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 540 -270 0 0 {name=l19 lab=VP}
C {lab_pin.sym} 540 -210 0 0 {name=l20 lab=VN}
C {lab_pin.sym} 540 -240 0 0 {name=l21 lab=R1}
C {lab_pin.sym} 660 -240 0 1 {name=l22 lab=R2}
C {cs_stage.sym} 800 -240 0 0 {name=X3}
C {lab_pin.sym} 800 -310 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 800 -170 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 740 -270 0 0 {name=l25 lab=VP}
C {lab_pin.sym} 740 -210 0 0 {name=l26 lab=VN}
C {lab_pin.sym} 740 -240 0 0 {name=l27 lab=R2}
C {lab_pin.sym} 860 -240 0 1 {name=l28 lab=R3}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -40 0 0 {name=MCLAMP
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -70 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 380 -40 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 420 -10 0 1 {name=l31 lab=R1}
C {lab_pin.sym} 420 -40 0 1 {name=l32 lab=VDD}
C {edge_restore.sym} 600 0 0 0 {name=XER}
C {lab_pin.sym} 600 -70 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 600 70 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l35 lab=R1}
C {lab_pin.sym} 660 0 0 1 {name=l36 lab=RCK}
C {tff.sym} 800 0 0 0 {name=XFF}
C {lab_pin.sym} 800 -70 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 800 70 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 730 -20 0 0 {name=l39 lab=RCK}
C {lab_pin.sym} 730 20 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 870 -20 0 1 {name=l41 lab=CLK}
C {lab_pin.sym} 870 20 0 1 {name=l42 lab=CLKB}
