trim_osc
========

trim_osc is the trimmed 1.5 MHz clock. A supply-ratiometric reference forces a fixed fraction of
VDD across an rppd resistor, so IREF = rho VDD / R. A binary-weighted PMOS DAC copies IREF into a
base leg of B units and 127 code units, and the sum of the enabled legs, IDAC, biases the starving
devices of a three-stage current-starved ring at 3 MHz through an NMOS and a PMOS diode. An edge
restorer squares the ring's edges and a toggle flip-flop divides them by two into CLK and CLKB.
kuntrim chooses B from its own spread table.

Only the ring stage (cs_stage) and the DAC unit (dac_unit) are built so far. Their first sizes
are in doc/first_sizes.rst and the bench of a bare ring in doc/ring_bench.rst.

========= ========= ==============================================================
Port      Direction Description
========= ========= ==============================================================
VDD       supply    1.2 V
VSS       ground
EN        input     high runs the oscillator, low stops it with CLK low, CLKB high
TRIM[6:0] input     trim code, TRIM[6] is the MSB, static while EN is high
CLK       output    1.5 MHz after trim, 50 % duty
CLKB      output    complement of CLK
========= ========= ==============================================================

Cells
-----

======== =============== ==================================================
Cell     Ports           Contents
======== =============== ==================================================
cs_stage VDD VSS VP VN   current-starved inverter between a PMOS source at
         IN OUT          VP and an NMOS sink at VN, with a complementary
                         MOS load on OUT
dac_unit VDD PB OUT      one PMOS mirror unit, gate on the DAC's bias bus
======== =============== ==================================================

Trim range at the resistor corners
----------------------------------

The nine sign-off corners hold the resistor at res_typ, and the spread table limits only the
ratio of the fastest to the slowest crossing, not where the built block sits. A block that runs
9 % slow, which the predicted_frequency row allows, reaches only 1.43 MHz at code 127 at the
slowest crossing with res_wcs, while the same corner with res_typ passes. The range_res bench
therefore runs codes 0 and 127 at each of the nine corners with the cornerRES.lib section
switched to res_bcs and to res_wcs, through a copy of signoff's header with the resistor section
replaced, and prints the higher of the two code-0 frequencies (f_lowest_res_mhz) and the lower of
the two code-127 frequencies (f_highest_res_mhz). The project's rows trim_range_low_res and
trim_range_high_res in signoff/trim_osc.toml fail unless the two codes bracket 1.5 MHz at all 18
crossings. The DAC in that bench is the extracted transistor-level one with every off leg
present, because off-leg leakage at ff and 125 C raises the code-0 frequency. Both rows stand on
signoff/pending until the block and the bench exist.

The review of this rule found that a 7-bit range of 2.98 to 1 against a spread of 2.7 to 1 leaves
about 5 % at each end, less than the 10 % that predicted_frequency allows, and that mismatch was
never simulated at the resistor corners (doc/design_review.rst, R3-5 and R3-6). The ratiometric
reference and the margin rule (B + 127) / B >= S (1.15)^2 answer the first, and 40 samples at the
two binding crossings the second. The spread table of the starting design
(doc/spread_table.rst) gives S = 1.365 and margins of 42.2 % and 41.2 % at a base of 73 units,
which closes the first on the delay equations. The second stays open until the bench exists.
