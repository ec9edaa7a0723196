* bias_ref, the ratiometric reference rho vdd / r on rppd, at one process and resistor corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include bias_ref.spice
vdd vdd 0 1.2

* pb is the cell's own pmos diode node
xref vdd 0 vdd pb bias_ref

.control
* vr and tap show whether the loop has settled
option temp=-40
op
let iref_m40 = @n.xref.xmf.nsg13_lv_nmos[ids]*1e6
print iref_m40 v(xref.vr) v(xref.tap)

option temp=125
op
let iref_125 = @n.xref.xmf.nsg13_lv_nmos[ids]*1e6
print iref_125 v(xref.vr) v(xref.tap)

option temp=27
op
let iref_27 = @n.xref.xmf.nsg13_lv_nmos[ids]*1e6
print iref_27 v(xref.vr) v(xref.tap)

alter vdd 1.14
op
let iref_1v14 = @n.xref.xmf.nsg13_lv_nmos[ids]*1e6
print iref_1v14 v(xref.vr) v(xref.tap)

alter vdd 1.26
op
let iref_1v26 = @n.xref.xmf.nsg13_lv_nmos[ids]*1e6
print iref_1v26 v(xref.vr) v(xref.tap)
.endc
.end
