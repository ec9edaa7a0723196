kuntrim
=======

kuntrim is a Tcl program, ``tclsh kuntrim/kuntrim.tcl COMMAND ?options? SPEC ...``. Every command
reads the specification dict, refuses it before anything is written if it is incomplete, and
writes under build/ unless it says otherwise. Each command takes ``--help``. query, frequency
and ring refuse a device, corner or resistor section that the specification lacks, naming those
it has, and a length, voltage, width, code or current that is not a number, before any table is
read.

============ ================================================== ==========================
Command      Does                                               Writes
============ ================================================== ==========================
characterize ngspice sweeps of sg13_lv_nmos, sg13_lv_pmos, rppd  build/lut/\*.tbl
             and the DAC unit's mismatch
query        one value of the lookup                            standard output
frequency    output frequency of the delay equations, by code   standard output
ring         the ring bench of doc/ring_bench.rst, predicted    standard output
spread       frequency spread over the crossings, base leg      standard output, and with
             and typical code                                   ``-table`` an rst table
size         every device's W, L and ng, B, the PB diode and    sizes/trim_osc.tcl and the
             the ring's load length                             xschem schematics
============ ================================================== ==========================

The code is one namespace a stage under kuntrim/lib/ (folder, spec, characterize, lut, delay,
spread, worst, schematic, size, header), loaded as the package ``kuntrim``. Beside the stages
lie the decks and figures of the benches and scripts, one file each (reference, startup, sweep,
range_res, push, jitter, clock_fine, dac_mismatch), and the files they share: ngspice.tcl runs
ngspice and reads its logs and transient data, wave.tcl takes the waveform measurements,
circuit.tcl writes the deck lines that several benches use, and transient.tcl runs the whole
trim_osc from EN rising or from its operating point. Tests call the stages without the command
line.

Specification dict
------------------

spec/trim_osc.tcl is a plain Tcl dict. Its keys:

============ ============================================================================
Key          Contents
============ ============================================================================
name         cell name, which also names the limits file signoff/NAME.limits.toml
kit          process kit under PDK_ROOT (ihp-sg13g2)
target_hz    output frequency after trim
supply       nominal supply in V, equal to the vdd of the typical corner (tt at 27 C)
trim_bits    bits of the trim DAC
corners      corner name to process, temp and vdd, equal to the limits file's corners
crossings    ``res`` holds the rppd sections crossed with every corner (typ, bcs, wcs)
sweep        voltage steps, the top of the sweep, the widths and lengths of each device,
             and the sample count and seed of the mismatch run
design       the starting design that the delay equations evaluate (rho, the rppd and unit
             sizes, the PB diode in units, the base leg and the code of the spread, the
             mirror devices, the six devices of cs_stage, the supply target, the least unit
             current, the range margin and the supply allowance of the reference and the
             output stages), and the sizes of the clock path by role (edge_restore, tff and
             ring_clamp)
============ ============================================================================

A missing key, a value of the wrong kind, a kit that is not installed, an unknown key at any
level, a key given twice at any level, an entry given twice in a list (a resistor section of the
crossings or a swept length), a device size with a key other than w and l (a multiplier m, for
example), a fixed code past the last code of the trim bits, corners without the typical one, a
supply other than the typical corner's vdd, or a corner that the limits file lacks or holds at
other conditions is refused with a message that names the key, for example ``spec: key
corners.ff_125.temp: 120, but trim_osc.limits.toml has 125``, ``spec: key design.rho: given
twice`` or ``spec: key design.unit.m: not a size of a device, which takes w and l alone``. An
unset PDK_ROOT, or one that is not a folder, is refused as such, and a kit missing under it is
refused on the key kit. tests/kuntrim.test holds the dict's corners equal to those of the
limits file.

Numbers in the dict and on the command line are decimal only. NaN, Inf, a value too large for a
double (1e400) and hexadecimal forms (0x10) are refused. A leading zero is read as decimal, so 010
is 10 and not Tcl's octal 8, and the dict that the reader returns holds the number without its
leading zeros. A CODE on the command line must be a decimal integer within the trim bits' codes, so
1e1 and 44.0 are refused as no integer and 128 as out of range. A specification whose trim_bits or
design.stages differ from the drawn sizes is refused wherever the drawn sizes are evaluated (see
Sizes file). ``kuntrim ring -current`` refuses a current outside the span that the lookup gives the
NMOS diode between 0 V and VDD.

Device sweeps
-------------

``kuntrim characterize`` writes its own decks. A device deck holds one instance of every swept
width and length of one device side by side and runs a nested DC sweep of VGS (inner) and VDS at
one corner, saving ID, gm, gds, VTH and Cgg of each instance from the PSP operating point. PMOS
instances have source and bulk at 0 with negative gate and drain voltages, and the tables keep
magnitudes. An rppd deck holds the design's resistor (0.5 um by 577 um) with rho VDD = 0.3 V
across it at one resistor section and steps the temperature through the corners' three. The
mismatch deck draws 40 samples of the DAC unit against a nominal diode at tt_27, seeded with
``setseed 7`` and ``reset`` before its first draw (doc/monte_carlo.rst), at the unit current of
the design, which it takes from the rppd table.

Every finger width of the design is swept, because a table of one width scaled to another
misses the narrow-width effect. With only the 1 um NMOS table scaled by four for the 4 um diode
of the ring bench, the predicted ring at tt_27 read 3.631 MHz against 2.982 MHz with the 4 um
table itself and 3.0175 MHz simulated. The PMOS sweep includes the 0.5 um finger of the DAC
unit, which the base leg repeats (kuntrim design review, finding 16).

======================= ============================= ==========================
Sweep                   Points                        Runs
======================= ============================= ==========================
sg13_lv_nmos            W 0.5, 1, 2, 4 um;            one per corner (9)
                        L 0.13, 0.25, 0.5, 1, 1.8,
                        2, 4 um
sg13_lv_pmos            W 0.5, 1, 2, 3 um;            one per corner (9)
                        L 0.13, 0.25, 0.5, 1, 1.8,
                        2, 4, 15 um
VGS, VDS                0 to 1.3 V in 25 mV and       in each device run
                        50 mV steps
rppd                    -40, 27 and 125 C             one per section (3)
DAC unit mismatch       40 samples at tt_27           one
======================= ============================= ==========================

That is 22 ngspice runs, whatever the number of cores. Runs are handed to workers, each with a
folder of its own under build/lut/runs holding a copy of the kit's .spiceinit with ``set
num_threads=1`` appended, and PDK is set to ihp-sg13g2 for every run. The mismatch run starts
after the others because it needs the rppd table. One line is printed as each run ends.

Tables
------

Each table in build/lut opens with a line naming the command that wrote it, a ``run`` line with
the identifier of the run (its start time and the pid of characterize), and a ``settings`` line
with the values of the specification that shaped the table. Header lines follow (device,
corner, widths, lengths, the step and point count of each voltage, the column names), then one
row a point and an ``end N`` line with the row count. A table that lacks the end line, holds
another number of rows, has a row out of its grid place, or holds a value that is not a finite
number is refused with its file and line.

================= ===========================================================================
Table             Settings
================= ===========================================================================
DEVICE-CORNER.tbl device, corner, process, temp, widths, lengths, vgs_step, vds_step, vmax
rppd.tbl          w, l, volts (rho times the supply), sections, temps
unit_mismatch.tbl corner, process, temp, vdd, the unit's w and l, samples, seed, rho, supply,
                  pb_units
================= ===========================================================================

After the tables, characterize writes the file ``manifest``: the generator line, the run line,
one ``table NAME SETTINGS`` line a table and ``end N`` with the number of tables.

``kuntrim::lut::check SPEC LUT ?NAMES?`` holds a folder to the specification. The folder must
hold the manifest and every table that the specification yields, every table must name the
manifest's run and carry the manifest's settings, and the settings of the tables in NAMES (all
by default) must equal those of the specification, numbers compared as numbers. A refusal names
the table and the setting, for example ``build/lut/sg13_lv_nmos-tt_27.tbl was written with
vgs_step 0.05, the specification has vgs_step 0.025``. The query, frequency, ring, spread and
size commands check the whole folder. ``kuntrim::delay::model`` and ``kuntrim::lut::rppd`` check
only the settings of the tables they read, because sizing passes them a design whose pb_units
differs from the mismatch table's. A folder that passed is not read again until
``kuntrim::lut::forget``. The readers below the check (``load_device``, ``parse_device``,
``load_rppd``) take a table as it is.

characterize sweeps into a fresh folder beside the target (build/lut.new-PID) and puts it in
place of the target by renaming folders only when every run has succeeded, so a failed or
interrupted run leaves the old tables and manifest as they were. A failed or refused run removes
its own fresh folder. The target must be new or empty, or hold only tables, a manifest and the
runs folder, either under a marker of characterize (a .kuntrim-run that reads ``kind
characterize``) or under a manifest of characterize beside the kindless marker of an earlier
kuntrim. Any other folder is refused before anything runs, naming the entry or the kind of run
that stops it. The manifest and every table record the kit, and every reader refuses tables of another kit with a
message that names both.

While a run lasts, build/lut.lock names its owner by pid, the start time that /proc gives that
pid, the host and the kind of run. The lock is created exclusively, and a second characterize on the same folder
is refused while the owner runs. A pid is used again after its process ends, so a lock whose pid
runs with another start time, or no longer runs, is taken over, and the run says so. A lock that
names no owner in this form (an empty one, a bare pid, or one without a kind, as earlier runs
wrote) or one of another host is refused, and the message says to remove the lock file if no
characterize runs on the folder. Every run folder of a make target (unit-mismatch, dac-mismatch,
clock-fine, block-cost, sweep-cost, jitter-floor, divider-case and reference-supply) and the runs
folder of ``kuntrim size`` (build/size) take the same lock (kuntrim/lib/folder.tcl) for the whole
run, and a refusal names the holder's kind, pid and host.

The manifest is the stamp of ``make lut``, which depends on the specification and on
characterize.tcl, folder.tcl, ngspice.tcl and spec.tcl. Its time is set back to the start of the run, so
that a specification saved during a run is swept again. ``make lut JOBS=4`` holds characterize
to four ngspice runs at once, and without JOBS it runs one per core.

tests/cases/lut holds a coarse copy with its manifest, written from tests/cases/small_spec.tcl.
The lookup tests read it, and tests/characterize.test rebuilds it and compares the two with the
run line masked, since that line differs between runs. tests/lut.test covers the check, the
lock and a failed run.

Lookup
------

The lookup interpolates bilinearly in VGS and VDS. Between the two nearest swept lengths it
interpolates ID L, gm L and gds L for the currents and conductances, Cgg / L for the gate
capacitance and VTH itself, each linearly in L. A width must be one of the swept widths. A
VGS, VDS or length outside the sweep is an error. Besides the raw quantities it gives gm/ID, ID/W, Cgg/W and gm/gds, and, with
``-gmid``, any of them at the VGS that gives a gm/ID, found by bisection on the interpolated
gm/ID from the top of the sweep down. For rppd it gives ohms per square (R W / L of the swept
resistor, ends included) and ohms at a corner's temperature and a resistor section.

::

    tclsh kuntrim/kuntrim.tcl query -w 0.5 spec/trim_osc.tcl sg13_lv_pmos tt_27 15 0.5 0.7 id
    tclsh kuntrim/kuntrim.tcl query spec/trim_osc.tcl rppd ff_125 wcs rsh

doc/lookup_checks.rst compares the lookup with direct operating points.

Delay equations
---------------

The reference current is IREF = rho VDD / R(T), with R from the rppd table at the corner's
temperature and resistor section. IREF flows into a PB diode of ``pb_units`` / 8 coarse fingers
(the unit's width times ``coarse_units`` at the unit's length), and a coarse finger's current is
its drain current at that gate voltage with its drain at VN. The splitter's gate VS is VDD less
the VSG of its PMOS diode at one coarse finger's current, copied through the NMOS sink. The
splitter's common source is solved so that its eight unit fingers, each at VSG = SP - VS and
VDS = SP - VN, pass the current of the coarse finger above them at VDS = VDD - SP. IDAC at code n
is the base leg and the coarse bits at VN, (B + n - n mod 8) / 8 coarse fingers, plus n mod 8
eighths of the splitter's coarse finger, and the unit current is an eighth of a coarse finger
at VN. VN is the gate voltage of the NMOS diode at IDAC, and VP
follows from the NMOS copy into the PMOS diode, solved together for the copy's drain voltage.
Each solution is a bisection on the lookup.

A ring stage is taken as two series pairs, the inverter device over the starving device, and
each pair's current is solved for the voltage of its inner node. Three terms make the stage
delay:

* The trip voltage VT of the next stage is the input at which its pull-up and pull-down pairs
  pass equal currents with the output at VDD / 2.
* The slew is the integral of C(V) / I(V) from a rail to VT, with I the starving current of the
  fully switched pair and C the node's capacitance from the lookup: the MOS load pair with
  VDS = 0 and the next stage's inverter gates at VDS = VDD / 2.
* The switching delay is the lag of the output while the input ramps on through the window in
  which both pairs conduct: the integral over the input of the share of the full current that
  the pair does not yet pass, divided by the input's slope at VT.

The ring period is N times the sum of the falling and rising delays, and the output frequency is
half the ring's. Body effect of the inverter devices, junction capacitance and the Miller charge of
the next stage's gates are left out. The first-order formula of kuntrim architecture, Operation,
f_ring = 2 I / (4 N C_L V_T), is evaluated beside it with the charge-average node capacitance, VT
and the mean of the two starving currents at mid swing.

Comparison with the ring bench
------------------------------

``kuntrim ring`` predicts the ring bench of doc/ring_bench.rst, which biases the stages from a
fixed 3.84 uA. The bench figures are from ``signoff sim signoff/trim_osc.toml ring --corner
tt_27,ss_m40,ff_125 --schematic`` (tests/cases/ring_schematic_run.txt), the predictions from
``tclsh kuntrim/kuntrim.tcl ring spec/trim_osc.tcl CORNER``:

====== =========== ============= ========= ============== ========
Corner Bench (MHz) Delay eq.     Error     First-order    VT (V)
                   (MHz)                   (MHz)
====== =========== ============= ========= ============== ========
tt_27  3.0175      2.9820        -1.2 %    3.3143         0.704
ss_m40 2.8672      2.8941        +0.9 %    3.2950         0.632
ff_125 2.8450      2.7683        -2.7 %    3.0355         0.808
====== =========== ============= ========= ============== ========

The first-order formula runs 10 to 14 % fast because it leaves out the switching delay, and VT
sits well above VDD / 2 where the PMOS source is the stronger. The hand calculation of
doc/first_sizes.rst, 0.96 uA into 88.9 fF over 0.6 V, gives a 3.0 MHz ring. The lookup puts
the node at 64.5 fF, charge-averaged over the swing, and the stage current at 0.90 uA.
tests/delay.test holds each prediction within 5 % of the bench, the tt_27 prediction within
10 % of the hand calculation, and the first-order figure 0 to 20 % above the full equations.

The same equations with the starting design's reference give 1.53 MHz at code 32 at tt_27 with
res_typ, 1.03 MHz at code 0 and 3.07 MHz at code 127 (``tclsh kuntrim/kuntrim.tcl frequency
-start spec/trim_osc.tcl tt_27 typ``). tests/delay.test runs the ring of three cs_stage netlists in a
transient of its own, biased as in the ring bench from the IDAC that the equations give on the
drawn design at a code and crossing, and compares the ring frequencies:

====== ======== ==== ========== ============= =============== ======
Corner Resistor Code IDAC (uA)  Delay eq.     Transient (MHz) Error
                                (MHz)
====== ======== ==== ========== ============= =============== ======
tt_27  res_typ  0    2.3641     1.8521        1.8338          +1.0 %
tt_27  res_typ  127  6.7121     5.2291        5.3947          -3.1 %
ss_27  res_bcs  32   3.8394     3.0367        3.0656          -0.9 %
ff_125 res_wcs  32   3.0872     2.2584        2.2918          -1.5 %
====== ======== ==== ========== ============= =============== ======

The equations read the range at tt_27 as 2.823 to 1 where the transients give 2.942, so they
run a little slow at the highest currents. The last two rows are the crossings that set S in
the spread table, and the transients put S at 1.338 against the equations' 1.345 (+0.5 %).
The test bounds are 5 % on each ring and 3 % on S.

Comparison of the bias chain
----------------------------

tests/delay.test also builds the chain from rppd to VP of the drawn design in one ngspice
operating point: 0.3 V across the rppd resistor, its current copied by an ideal
current-controlled source into a PB diode of three coarse fingers (4/15 um each), and the drawn
dac of build/netlist/dac.spice at the code, with its splitter, VN diode and VP copy. The
equations' figures against the operating point, from the tests' procedures on commit e574b30:

====== ======== ==== ================= ========== =============== ===============
Corner Resistor Code IREF (uA)         IDAC error VN (V)          VP (V)
====== ======== ==== ================= ========== =============== ===============
tt_27  res_typ  0    1.0234 / 1.0234   +0.26 %    0.2901 / 0.2908 0.7734 / 0.7734
tt_27  res_typ  127  1.0234 / 1.0234   +0.17 %    0.3681 / 0.3684 0.6917 / 0.6915
ff_125 res_wcs  0    0.9117 / 0.9117   +0.58 %    0.1904 / 0.1905 0.8759 / 0.8764
ss_m40 res_bcs  127  1.1480 / 1.1480   +0.08 %    0.4343 / 0.4348 0.6341 / 0.6337
====== ======== ==== ================= ========== =============== ===============

The test bounds are 0.1 % on IREF, 1 % on IDAC and 0.5 % on VN and VP. The ideal copy stands
in for the OTA and follower of bias_ref, so the OTA's offset and the follower's error are outside
this comparison, and the reference bench holds them (doc/reference.rst).

Spread and base leg
-------------------

``kuntrim spread`` evaluates the output frequency at the fixed code of the starting design
(B = 64, code 32) at every corner crossed with every resistor section, and takes S as the
fastest over the slowest. The base leg B is the largest multiple of ``coarse_units`` (8) for
which (B + 127) / B >= S x 1.15^2 and the supply at the highest code stays under the 15 uA
target. For the supply the unit current
is scaled so that the weakest crossing carries 30 nA, and the supply at a crossing is the
allowance for the reference's divider and OTA and the output stages (3 uA), plus IREF, plus
(B + 127) units times one plus the share of the VP branch and the ring's charging current at
the highest code of the starting design. The typical code puts equal margins at both ends,
(B + n)^2 = B (B + 127) a_fast a_slow, with a_fast and a_slow the fastest and slowest crossings
over the typical one. A specification for which B = 64 fails the margin rule (S above 2.2566)
is refused, naming the two crossings that set S.

The table is doc/spread_table.rst, written by ``make spread-table`` and held to a fresh run by
tests/delay.test. For the starting design and for the drawn one it gives S and the two crossings
that set it, the largest B of the margin rule and the B that the supply target holds, the half
step at code 0, the typical code, the two margins, the weakest unit and the highest supply. The
sizing of the unit current, the mirror ratio and the load follows from the starting design's.

Starting and drawn design
-------------------------

The design dict is the starting design, and ``kuntrim size`` replaces its base leg, PB diode and
load length with those it draws. Once sizes/NAME.tcl exists, ``kuntrim frequency``, ``ring`` and
``spread`` evaluate the drawn design, and the first line of their output names the file and its B,
PB diode and load. ``-sizes FILE`` names another sizes file, which must exist, and ``-start`` asks
for the starting design. The benches take the drawn design too (``kuntrim::size::drawn``), so every
prediction that is compared with a simulation is of the block as drawn. The delay equations take
the stage count from design.stages, so a dict whose stages differ from those of the drawn ring is
refused rather than evaluated, and ``kuntrim spread`` refuses it before the spread of the starting
design. Predictions of the starting design miss a transient of the drawn block by far more than
those of the drawn sizes (kuntrim design review, finding 25), and the drawn design's
prediction against the startup bench is in doc/trim_osc.rst. doc/spread_table.rst holds the spread
of both, the starting one as the first pass of the sizing takes it and the drawn one with its own
B, and its typical code (44) is the one of the sizes file.

Sizing
------

``kuntrim size spec/trim_osc.tcl`` turns the spread into device sizes. It starts from the
spread of the starting design, which scales the unit so that the weakest crossing carries
exactly 30 nA. The PB diode is drawn from coarse fingers of eight units, and the unit current
is IREF over its units, so the diode gets the largest whole number of coarse fingers that keeps
the weakest unit at 30 nA or more. With that diode the spread is taken again at the units' own currents, which gives
B and the typical code. The length of the ring's MOS loads (MCP and MCN, one length for both) is
then found by bisection on the delay equations, so that the typical code at tt_27 with res_typ
gives the target frequency, and is rounded to 10 nm. The spread is taken once more with the new
design, and the passes repeat until B and the load length stay put (at most four). The
divider has the fewest equal segments whose tap gives rho.

The OTA of bias_ref is sized last. Its NMOS mirror takes the shortest length of the dict's
``mirror_lengths`` whose OTA devices all keep ``headroom_mv`` (50 mV) of VDS over VDSAT at the
27 crossings, both at the corner's supply and at ``headroom_supply`` (0.9) times it. Each
length is judged on operating points of bias_ref alone, from the netlist of ``make netlist``
with every device of the cell set to its candidate size (``-netlist``), one deck a crossing in
ngspice runs under build/size (``-runs``, ``-jobs``). The second stage takes the mirror's width
and the length that puts it at the mirror's current density, with MGAIN carrying the load's
current and the mirror's output half the tail's. doc/reference.rst gives the margins of each
length.

The splitter's gate bias comes next. Each PMOS diode of the dict's ``splitter bias`` list is
judged on operating points of bias_ref (with the mirror just chosen) and the dac at codes 0 and
127, at the 27 crossings and at both supplies, from the netlists of ``make netlist`` (``-dac``)
with every device of both cells at its candidate size and the coarse fingers' counts set by B
and the PB diode. The candidate whose least VDS - VDSAT of XMCS, XF0 and XF3 is greatest is
drawn, and the sizing stops when even that one leaves less than ``headroom_mv``. Last, a
40-sample run of the kit's mismatch models at tt_27 gives the coarse finger's sigma at eight
units' current, and with the unit's sigma from the lookup's mismatch table the sizing refuses
fingers whose carry from 63 to 64 keeps fewer than ``carry_sigmas`` (4) of its sigma,
sqrt(64 s_c^2 (15 + 49/64) + (56/64) s_f^2) in units. doc/dac_mismatch.rst checks that sigma
against a Monte Carlo of the whole DAC.

The other sizes come from the design dict: the ring stage, the unit, the VN and VP diodes, the
DAC's switches, the rest of the reference and the clock path. The edge restorer's ten devices take
the sizes of eight roles (the two limiters, the two input devices, the Schmitt trigger's stack
and its feedback pair), the flip-flop's thirty take a logic size for each polarity, except the
two output inverters, and the ring clamp has a size of its own. The base leg, the coarse bits
and the PB diode are drawn as coarse fingers, one instance each and named as a vector
(MBASE[7:0]), because a wide single finger mirrors short of its width ratio and the kit's
mismatch model draws one error for each instance. ``kuntrim size`` renames a vector in a
schematic when its count changes.

``kuntrim size`` writes sizes/trim_osc.tcl (``-sizes``) and W, L and ng into xschem/cs_stage.sch,
dac_unit.sch, dac.sch, bias_ref.sch, edge_restore.sch, tff.sch and trim_osc.sch (``-xschem``).
Only those values change in a schematic, and a file whose text would not change is not written.
The layout scripts of cs_stage and dac_unit read their sizes from the same file
(``kuntrim::cell_sizes`` in layout/common.tcl).

Before the sizing runs, ``kuntrim size`` checks everything it reads and writes, and a refusal
takes seconds. The netlists of ``-netlist`` and ``-dac`` must exist. The sizes file, the runs
folder and each schematic must be a file or a folder of their kind, or a new one whose nearest
existing folder can be written, and a refusal names the option and the path, for example
``-sizes build/x/sizes.tcl: build/x is not a folder``. Every schematic is held to the devices of
the design, and a size whose device the schematic lacks, or a kit device that the sizes do not
name, is refused with a message naming both. The ring of trim_osc.sch must have as many
cs_stage instances as design.stages, otherwise the dict is refused, for example ``spec: key
design.stages: 5, but xschem/trim_osc.sch draws a ring of 3 stages``.

At the end the sizes file and every schematic that changes are written together. Each goes to a
temporary file beside its target (the target's name followed by the pid and ``.new``), and the
temporaries are renamed over the targets only when every one was written, so a failed write
removes the temporaries and leaves every target as it was. A rename that fails puts back the
targets renamed before it.

The run of ``kuntrim size -jobs 3 spec/trim_osc.tcl`` on this machine for commit e574b30 took
90 s of wall time, most of it the spread on one core, and gave:

=================================== ===================================
Figure                              Value
=================================== ===================================
PB diode                            3 coarse fingers, 24 units
Base leg B                          eight coarse fingers
Load length (MCP, MCN)              2.14 um
Coarse and unit finger sigma        0.294 % and 1.086 %
Carry 63 to 64                      0.094 units, 10.7 sigmas
=================================== ===================================

The spread, B, typical code, margins, supply and unit currents of the drawn design are those of
doc/spread_table.rst, and the OTA's lengths, its headroom and the splitter's bias with its
headroom are in doc/reference.rst.

Whole coarse fingers put the PB diode at 24 units, since 32 would leave the weakest unit at
28.6 nA. The unit current then rises by a quarter over the unit-finger drawing, and no base of
64 units or more keeps the supply at code 127 under the 15 uA target, so B stays at the least
base and the report says so. The 30 uA limit of the specification is not at risk. The load
grows to 2.14 um to put code 44 at 1.5 MHz at tt_27.

tests/size.test runs ``kuntrim size -jobs 2`` into a scratch folder and requires the sizes file
and every schematic to come out byte for byte as committed, holds the schematics and the
netlists of ``make netlist`` to the sizes file, and compares the typical unit current with IREF
over the PB fingers (within 2 %).

Sizes file
----------

sizes/trim_osc.tcl is a plain Tcl dict that ``kuntrim size`` writes. ``kuntrim::size::load``
reads it for the commands and the benches, and checks every key:

============ ==============================================================================
Key          Contents
============ ==============================================================================
rho          share of VDD across R, a decimal number in 0..1
segments     ``total`` and ``bottom`` of the divider's equal segments, integers with bottom
             from 1 to total - 1 and bottom / total equal to rho
base_units   B, a positive multiple of the coarse finger's 8 units
pb_units     units of the PB diode, a positive multiple of 8
typical_code the typical code, an integer in 0..2^n - 1, n being the count of the dac's
             switches MS0 to MS(n - 1)
stages       stages of the drawn ring, the cs_stage instances of xschem/trim_osc.sch, an odd
             number in 3..15
cells        for each of cs_stage, dac_unit, dac, bias_ref, edge_restore, tff and trim_osc,
             instance name to w and l in um, each a finite number above 0, and ng, an integer
             above 0, where the schematic has it
============ ==============================================================================

Numbers are decimal only, and the dict that the reader returns holds them without leading
zeros, so a typical code of 044 is code 44. A missing key, an unknown key and a key given twice,
at any level, are refused. A refusal names the file and the key, for example ``sizes:
sizes/trim_osc.tcl: key typical_code: 200 is outside 0..127``. The layout scripts read the file
through the same loader (layout/common.tcl loads the kuntrim package), so ``make layout`` refuses
what the commands refuse and shows the refusal.

``kuntrim::size::drawn`` also holds the file to the specification wherever the drawn design is
evaluated. trim_bits must equal the dac's switches, design.stages the file's stages, and
base_units and pb_units the fingers of MBASE and MPB times coarse_units, for example ``spec:
key design.stages: 5, but the drawn ring has 3 stages``.

Worst corner
------------

``kuntrim::worst`` takes a dict of corner to figure and the direction, lowest or highest, and
returns the corner and its figure. The spread takes its fastest and slowest crossings, its
weakest unit and its highest supply through it. tests/faults/worst_swap.patch swaps the two
comparisons inside it, and the [[fault]] worst_swap of signoff/trim_osc.toml shows that
``make test-worst`` then fails. That target runs tests/worst.test alone, with no lookup
tables, sizing or netlists, and took under a second.

Run time
--------

Timed on this machine with ``taskset -c 2,3 make lut``, which runs ``kuntrim characterize`` on
two cores with two workers, the 22 runs took 16.2 s of wall time and 22.0 s of user time. With
the sweep as it was before 0.25 um was added, tables written on two cores equalled those written
on eight below their generator lines. ``kuntrim spread`` then took 18.6 s on one core, most of
it in the 54 evaluations of the delay equations, and ``kuntrim frequency`` over all 128 codes of
one crossing about 30 s. These are benchmark figures, not limits of a test.
