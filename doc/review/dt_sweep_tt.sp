* dead_time as revised: IN high pulse width W swept around the critical width; tt 27 C
.lib cornerMOSlv.lib mos_tt
.param lst=2.3u W=10n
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
Bfl3 fl3 0 V = u(v(ov)-0.3)
.tran 2p 60n
.control
foreach w 10.0n 10.1n 10.2n 10.25n 10.3n 10.35n 10.4n 10.45n 10.5n 10.55n 10.6n 10.65n 10.7n 10.8n 11n 12.5n
 alterparam W=$w
 reset
 run
 meas tran ovmax max v(ov) from=30.5n to=60n
 meas tran tov integ v(fl) from=30.5n to=60n
 meas tran tov3 integ v(fl3) from=30.5n to=60n
 meas tran hsmax max v(hs) from=30.5n to=60n
 echo "W=$w ovmax=$&ovmax tov06=$&tov tov03=$&tov3 hsmax=$&hsmax"
end
.endc
.end
