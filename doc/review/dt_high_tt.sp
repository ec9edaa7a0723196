* dead_time as revised: IN high pulse of width W after long low; tt 27 C
.lib cornerMOSlv.lib mos_tt
.param lst=2.3u W=60n
.include dt_cells.inc
.temp 27
vdd vdd 0 1.2
vs src 0 pulse(0 1.2 30n 50p 50p {W} 500n)
XB1 src sb vdd 0 inv
XB2 sb in vdd 0 inv
XI in inb vdd 0 inv
XH inb dls hs vdd 0 nor2
XL in dhs ls vdd 0 nor2
XDH hs dhs vdd 0 dcell
XDL ls dls vdd 0 dcell
CH hs 0 10f
CL ls 0 10f
Bov ov 0 V = min(v(hs),v(ls))
Bfl fl 0 V = u(v(ov)-0.6)
.tran 2p 130n
.control
set wr_singlescale
run
meas tran tin when v(in)=0.6 rise=1
meas tran tinb when v(inb)=0.6 fall=1
meas tran tlsf when v(ls)=0.6 fall=1
meas tran tdls when v(dls)=0.6 fall=1
meas tran ths when v(hs)=0.6 rise=1
meas tran tdhs when v(dhs)=0.6 rise=1
let dtr = ths - tlsf
let hsdel = ths - tin
let tinv = tinb - tin
print tinv dtr hsdel
meas tran tin2 when v(in)=0.6 fall=1
meas tran tinb2 when v(inb)=0.6 rise=1
meas tran ths2 when v(hs)=0.6 fall=1
meas tran tls2 when v(ls)=0.6 rise=1
let dtf = tls2 - ths2
let srcfall = tin2 - 30.025n - 60n
print dtf srcfall
.endc
.end
