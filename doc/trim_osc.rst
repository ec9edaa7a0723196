trim_osc
========

trim_osc is the trimmed 1.5 MHz clock. A supply-ratiometric reference forces a fixed fraction of
VDD across an rppd resistor, so IREF = rho VDD / R. A binary-weighted PMOS DAC copies IREF into a
base leg of B units and 127 code units, and the sum of the enabled legs, IDAC, biases the starving
devices of a three-stage current-starved ring at 3 MHz through an NMOS and a PMOS diode. An edge
restorer squares the ring's edges and a toggle flip-flop divides them by two into CLK and CLKB.
kuntrim chooses B from its own spread table.

The current path is drawn in xschem from the reference to the ring's bias: bias_ref, dac,
dac_unit and cs_stage. The edge restorer, the flip-flop and the top cell are not drawn yet.
Every size comes from sizes/trim_osc.tcl, which ``kuntrim size`` writes (doc/kuntrim.rst). Only
cs_stage and dac_unit have layouts so far. The first hand sizes are in doc/first_sizes.rst, the
bench of a bare ring in doc/ring_bench.rst and the reference's bench in doc/reference.rst.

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
dac      VDD VSS PB      base leg of B unit fingers, 127 dac_unit instances
         TRIM[6:0] VN VP in seven legs, one NMOS switch a leg, the NMOS
                         diode that sets VN and the copy into the PMOS
                         diode that sets VP
bias_ref VDD VSS EN PB   divider of four rhigh segments, two-stage OTA,
                         NMOS follower on rppd, PB diode of unit fingers,
                         EN switches
======== =============== ==================================================

DAC
---

Each code leg is a set of dac_unit instances whose drains meet at a node of their own, and one
NMOS switch of 0.5/0.5 um a leg, gated by its TRIM bit, joins that node to VN. The base leg has
no switch and goes straight to VN. The switches sit on the drain side, where their drop only
takes a little of the units' headroom, and an off switch sees its gate about VN below its
source, so it leaks far less than a PMOS switch would. The legs are vectored instances in the
schematic (XU6[63:0] and so on), which xschem writes as 127 separate instances. In a flat
prototype deck, which is not kept in the project, the MSB's switch dropped about 15 mV at ss_m40
with all legs on. On the reference bench the seven off switches add 0.05 to 0.10 units at code 0
at 125 C (doc/reference.rst), against the 5 % of a unit that each may leak.

Reference
---------

bias_ref forces VDD/4 from the divider across the rppd resistor. The divider is four equal rhigh
segments of 0.5/250 um, switched at the top by a PMOS. The OTA has a PMOS input pair, because
the inputs sit at 0.3 V, and two stages. In prototype decks that are not kept, a one-stage OTA
reached a loop gain of only 30 to 60 at these currents, which left IREF 2 to 3 % low and
corner-dependent. The Miller capacitor (MIM, 14 x 14 um) runs from the second stage's output
back to the first stage's through an rhigh nulling resistor of 0.5/200 um, which moves the zero
of the Miller path into the left half-plane. The tail and the second stage's load are biased
from a PMOS diode whose current is set by four series NMOS of 0.5/50 um with their gates on EN.
That branch has no zero-current state, so the loop needs no start-up circuit. EN low opens the
divider, stops the bias branch, pulls BP and PB to VDD and the OTA's output to VSS, so the
follower and every DAC leg are off. The figures are in doc/reference.rst.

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
