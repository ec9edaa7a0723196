* trim_osc at tt_27, code 44, with the header's transient options and KLU alone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include trim_osc.spice
.option method=gear chgtol=1e-16 trtol=2 klu

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.001u {vdd})
vtrim6 trim6 0 0
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk clkb trim_osc
cclk clk 0 20f
cclkb clkb 0 20f

* the flip-flop toggles on the first rising edge of RCK; with these options
* CLK also falls at its first falling edge, near 5.64 us
.control
set num_threads=1
tran 4n 7u 0 4n
meas tran ring_rise when v(xdut.rck)=0.6 rise=1
meas tran ring_fall when v(xdut.rck)=0.6 fall=2
meas tran clk_rise when v(clk)=0.6 rise=1
meas tran clk_fall when v(clk)=0.6 fall=1
.endc
.end
