* vgs/r reference on rppd, nmos 2/4 um, stand-in with an ideal loop (a clamped behavioural amplifier and two vccs)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
vdd vdd 0 1.2

* ideal loop that sets the nmos diode's vgs across rppd
bloop loop 0 v=max(1e4*(v(gate)-v(top)), 0)
gdiode vdd gate loop 0 1u
gresistor vdd top loop 0 1u

xdiode gate gate 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xr top 0 0 rppd w=0.5e-6 l=605e-6 m=1 b=0

* the loop only sources current, so a 1 nA start-up current removes its zero-current state
istart vdd gate 1n
.nodeset v(gate)=0.3 v(top)=0.3

.control
* each copy carries 1 uA per volt of loop
option temp=-40
op
let iref_m40 = v(loop)
print iref_m40

option temp=125
op
let iref_125 = v(loop)
print iref_125

option temp=27
op
let iref_27 = v(loop)
print iref_27

alter vdd 1.14
op
let iref_1v14 = v(loop)
print iref_1v14

alter vdd 1.26
op
let iref_1v26 = v(loop)
print iref_1v26
.endc
.end
