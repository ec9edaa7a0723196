v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one PMOS mirror unit of the trim DAC} -260 -200 0 0 0.4 0.4 {}
C {iopin.sym} -240 -140 0 0 {name=p1 lab=VDD}
C {ipin.sym} -220 -100 0 0 {name=p2 lab=PB}
C {opin.sym} -200 -60 0 0 {name=p3 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MU
l=15u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=OUT}
