* dead_time as revised: IN high pulse cut near the moment HS turns on; corner mos_sf, temp -40
.lib cornerMOSlv.lib mos_sf
.param lst=2.3u W=60n
.include dt_cells.inc
.temp -40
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
Bfl3 fl3 0 V = u(v(ov)-0.3)
.tran 2p 150n
.control
run
meas tran tin when v(in)=0.6 rise=1
meas tran tinb when v(inb)=0.6 fall=1
meas tran tlsf when v(ls)=0.6 fall=1
meas tran ths when v(hs)=0.6 rise=1
meas tran tinf when v(in)=0.6 fall=1
meas tran thsf when v(hs)=0.6 fall=1
meas tran tlsr when v(ls)=0.6 rise=1
let tinv = tinb - tin
let dtr = ths - tlsf
let dtf = tlsr - thsf
let wc = ths - 30.025n
print tinv dtr dtf wc
set wcs = "$&wc"
foreach off -300 -200 -150 -100 -75 -50 -30 -15 0 25
 let wv = $wcs + ($off)*1e-12
 set wvs = "$&wv"
 alterparam W = $wvs
 reset
 tran 2p 60n
 meas tran ovmax max v(ov) from=30.5n to=60n
 meas tran tov integ v(fl) from=30.5n to=60n
 meas tran tov3 integ v(fl3) from=30.5n to=60n
 meas tran hsmax max v(hs) from=30.5n to=60n
 echo "off=$off ovmax=$&ovmax tov06=$&tov tov03=$&tov3 hsmax=$&hsmax"
end
.endc
.end
