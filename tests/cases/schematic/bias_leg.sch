v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode leg of the bias chain; the text w=9u and C \{sg13g2_pr/sg13_lv_nmos.sym\} are no device} -300 -300 0 0 0.4 0.4 {}
C {iopin.sym} -280 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -280 -210 0 0 {name=p2 lab=VSS}
C {opin.sym} -240 -170 0 0 {name=p3 lab=PB}
C {opin.sym} -240 -140 0 0 {name=p4 lab=IOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP
l=2u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1
w=0.5e-6
l=0.5e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN l=1.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {dac_unit.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=l4 lab=PB}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=NX}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=NX}
C {lab_pin.sym} -20 120 0 0 {name=l8 lab=NX}
C {lab_pin.sym} 20 120 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 400 -60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 350 0 0 0 {name=l12 lab=PB}
C {lab_pin.sym} 400 60 0 1 {name=l13 lab=IOUT}
