* dac_unit current mismatch at tt_27, 200 samples
.lib cornerMOSlv.lib mos_tt_mismatch
.include dac_unit.spice
vdd vdd 0 1.2

* the diode holds its nominal size so that the spread is the unit's own
iref pb 0 40n
xdiode pb pb vdd vdd sg13_lv_pmos w=0.5u l=15u ng=1 m=1 mm_ok=0
xu vdd pb out dac_unit
vout out 0 0.6

.control
* the first sample is drawn when the netlist is read, before any control line runs,
* so seed the generator and read the netlist again; each later reset draws the next sample
setseed 7
reset

setplot const
let total = 0
let squares = 0
let gm_sum = 0
let count = 0
repeat 200
  op
  let const.total = const.total + i(vout)
  let const.squares = const.squares + i(vout)^2
  let const.gm_sum = const.gm_sum + @n.xu.xmu.nsg13_lv_pmos[gm]/i(vout)
  let const.count = const.count + 1
  reset
end

setplot const
let unit_na = total/count*1e9
let unit_sigma_pct = sqrt(squares/count - (total/count)^2)/(total/count)*100
let gm_over_id = gm_sum/count
print count unit_na unit_sigma_pct gm_over_id
.endc
.end
