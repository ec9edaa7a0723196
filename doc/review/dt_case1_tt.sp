* second review, case 1: a high pulse of IN cut short, symmetric feedback delays against the fix; tt 27 C
.lib cornerMOSlv.lib mos_tt
.param lst=2.3u W=15n
.include dt_cells.inc
.temp 27

* about 10 ns on both edges at tt_27 (9.7 ns rising, 9.8 ns falling)
.subckt dsym x d vdd vss
XMP n1 x vdd vdd sg13_lv_pmos w=0.15u l=2u
XMN n1 x vss vss sg13_lv_nmos w=0.15u l=6u
XC  vss n1 vss vss sg13_lv_nmos w=2u l=2u
XI1 n1 d vdd vss inv wn=0.6u wp=1.2u
.ends

vdd vdd 0 1.2
vs src 0 pulse(0 1.2 30n 50p 50p {W} 500n)
XB1 src sb vdd 0 inv
XB2 sb in vdd 0 inv

* the design before the review: both edges delayed in each feedback path
XIs in inbs vdd 0 inv
XHs inbs dlss hss vdd 0 nor2
XLs in dhss lss vdd 0 nor2
XDHs hss dhss vdd 0 dsym
XDLs lss dlss vdd 0 dsym
CHs hss 0 10f
CLs lss 0 10f

* the design after the review: rises passed at once, falls delayed, IN and its inverse too
XIf in inbf0 vdd 0 inv
XQ1 in inq vdd 0 dq
XQ2 inbf0 inbf vdd 0 dq
XHf inbf dlsf hsf vdd 0 nor2
XLf inq dhsf lsf vdd 0 nor2
XDHf hsf dhsf vdd 0 dcell
XDLf lsf dlsf vdd 0 dcell
CHf hsf 0 10f
CLf lsf 0 10f

Bovs ovs 0 V = min(v(hss),v(lss))
Bovf ovf 0 V = min(v(hsf),v(lsf))
.option method=gear
.tran 5p 100n
.control
foreach w 2n 5n 8n 10n 12n 15n 18n 20n 25n 30n
 alterparam W=$w
 reset
 run
 meas tran ov_sym max v(ovs) from=30.5n to=100n
 meas tran ov_fix max v(ovf) from=30.5n to=100n
 meas tran hs_sym max v(hss) from=30.5n to=100n
 echo "W=$w ov_sym=$&ov_sym ov_fix=$&ov_fix hs_sym=$&hs_sym"
end
.endc
.end
