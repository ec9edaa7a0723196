* ring of three cs_stage cells with a transistor bias
vdd vdd 0 {vdd}

* bias at the typical code, IDAC = 96 units of 40 nA, mirrored 1:4 into the stages
ibias vdd vn 3.84u
xdn vn vn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xmn vp vn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xdp vp vp vdd vdd sg13_lv_pmos w=3u l=2u ng=1 m=1

x1 vdd 0 vp vn a b cs_stage
x2 vdd 0 vp vn b c cs_stage
x3 vdd 0 vp vn c a cs_stage

* holds one node through the operating point, then lets the ring go
.ic v(a)=0
.option method=gear

.control
let tstop = 20u
tran 4n $&tstop 0 4n
meas tran t_first when v(a)=0.6 rise=5
meas tran t_last when v(a)=0.6 rise=15
meas tran idd avg i(vdd) from=t_first to=t_last
let ring_mhz = 10/(t_last-t_first)/1e6
let idd_ua = -idd*1e6
let ring_periods = tstop*ring_mhz*1e6
print ring_mhz idd_ua ring_periods
rusage trantime
.endc
.end
