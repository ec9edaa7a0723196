* vgs/r plus a ptat term on rppd, zero tc at tt, stand-in with ideal loops (a clamped behavioural amplifier, vccs and a cccs)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
vdd vdd 0 1.2

* vgs/r term, an ideal loop around the nmos diode
bloop loop 0 v=max(1e4*(v(gate)-v(top)), 0)
gdiode vdd gate loop 0 1u
gresistor vdd top loop 0 1u
xdiode gate gate 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xr top 0 0 rppd w=0.5e-6 l=1015e-6 m=1 b=0

* ptat term, delta vgs of a 1:8 pair in weak inversion across the second rppd
* the wide device's drain is held at 0.6 V, so neither loop sees vdd
fmirror vdd unit vwide -1
xunit unit unit 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xwide wide unit ptat 0 sg13_lv_nmos w=4u l=1u ng=1 m=8
vwide wide 0 0.6
xrptat ptat 0 0 rppd w=0.5e-6 l=294e-6 m=1 b=0

* both loops only source current, so 1 nA start-up currents remove their zero-current states
istart vdd gate 1n
istartptat vdd unit 1n
.nodeset v(gate)=0.3 v(top)=0.3 v(unit)=0.25 v(ptat)=0.08

.control
* each copy carries 1 uA per volt of loop
option temp=-40
op
let iref_m40 = v(loop) + @n.xwide.nsg13_lv_nmos[ids]*1e6
print iref_m40

option temp=125
op
let iref_125 = v(loop) + @n.xwide.nsg13_lv_nmos[ids]*1e6
print iref_125

option temp=27
op
let iref_27 = v(loop) + @n.xwide.nsg13_lv_nmos[ids]*1e6
let ptat_share = @n.xwide.nsg13_lv_nmos[ids]*1e6/iref_27
print iref_27 ptat_share

alter vdd 1.14
op
let iref_1v14 = v(loop) + @n.xwide.nsg13_lv_nmos[ids]*1e6
print iref_1v14

alter vdd 1.26
op
let iref_1v26 = v(loop) + @n.xwide.nsg13_lv_nmos[ids]*1e6
print iref_1v26
.endc
.end
