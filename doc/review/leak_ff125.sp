* trim DAC unit leg: on current against off-leg leakage, ff 125 C (series switch topology)
.lib cornerMOSlv.lib mos_ff
.param iu=50n
.temp 125
vdd vdd 0 1.2
iref vdd g {iu}
XMR g g 0 0 sg13_lv_nmos w=0.3u l=4u
* on leg
XM1 d1 g 0 0 sg13_lv_nmos w=0.3u l=4u
XS1 o1 vdd d1 0 sg13_lv_nmos w=0.3u l=0.13u
vo1 o1 0 0.6
* off leg (switch gate at 0)
XM2 d2 g 0 0 sg13_lv_nmos w=0.3u l=4u
XS2 o2 0 d2 0 sg13_lv_nmos w=0.3u l=0.13u
vo2 o2 0 0.6
.control
foreach i 20n 50n 200n
 alterparam iu=$i
 reset
 op
 let ion = -i(vo1)
 let ioff = -i(vo2)
 let ratio = ioff/ion
 let frac0 = 127*ratio/64
 let vg = v(g)
 echo "iu=$i vg=$&vg$i ion=$&ion ioff=$&ioff off_per_on=$&ratio code0_shift=$&frac0"
end
.endc
.end
