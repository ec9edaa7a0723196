SHELL := /bin/bash

export PDK := ihp-sg13g2
KIT = $(PDK_ROOT)/$(PDK)
XSCHEMRC = $(KIT)/libs.tech/xschem/xschemrc
MAGICRC = $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := cs_stage dac_unit
SCHEMATICS := $(CELLS) bias_ref dac edge_restore tff trim_osc

NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all tools tools-tcl tools-netlist tools-layout tools-lut netlist layout lut spread spread-table size study reference-supply unit-mismatch dac-mismatch clock-fine block-cost sweep-cost divider-case jitter-floor test test-unit test-worst signoff clean

# a failed rule leaves no half-written target for the next make to take
.DELETE_ON_ERROR:

all: netlist layout

# each target checks the tools it runs before anything runs
need = for tool in $(1); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "kuntrim needs $$tool, which is not on PATH" >&2; exit 1; }; \
	done
need_tcllib = echo 'package require tcltest; package require json' | tclsh >/dev/null 2>&1 \
	  || { echo "kuntrim needs tcllib, which tclsh can't load" >&2; exit 1; }
need_kit = test -n "$(PDK_ROOT)" -a -d "$(KIT)/libs.tech" \
	  || { echo "kuntrim needs the $(PDK) kit under PDK_ROOT, which is not there" >&2; exit 1; }

tools-netlist:
	@$(call need,tclsh xschem)
	@$(need_kit)

tools-layout:
	@$(call need,tclsh magic)
	@$(need_kit)

tools-tcl:
	@$(call need,tclsh)
	@$(need_tcllib)

tools-lut:
	@$(call need,tclsh ngspice)
	@$(need_tcllib)
	@$(need_kit)

tools:
	@$(call need,tclsh ngspice xschem magic netgen klayout openvaf signoff)
	@$(need_tcllib)
	@$(need_kit)

netlist: tools-netlist $(NETLISTS)

# xschem exits without a netlist when HOME lacks .xschem, and runs that start together
# need the undo buffer in memory. xschem exits 0 when it finds no symbol for an
# instance, and writes IS MISSING in its place.
build/netlist/%.spice: xschem/%.sch xschem/%.sym | tools-netlist
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(<F) >$(abspath $(@D))/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@" >&2; exit 1; }
	@! grep -H 'IS MISSING' $@ >&2 || { echo "xschem found no symbol for the instances above in $@" >&2; exit 1; }

build/netlist/dac.spice: xschem/dac_unit.sch xschem/dac_unit.sym
build/netlist/trim_osc.spice: $(foreach cell,bias_ref dac dac_unit cs_stage edge_restore tff,xschem/$(cell).sch xschem/$(cell).sym)

layout: tools-layout $(LAYOUTS)

# the layout scripts read the sizes through kuntrim's loader. Magic exits 0
# after an error in a script, so its errors are shown where no GDS was written.
build/gds/%.gds: layout/%.tcl layout/common.tcl sizes/trim_osc.tcl kuntrim/lib/size.tcl \
  kuntrim/lib/spec.tcl | tools-layout
	@mkdir -p build/mag build/gds
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl \
	  </dev/null >$*.magic.log 2>&1 || { tail -20 $*.magic.log >&2; exit 1; }
	@test -s $@ || { grep -h '^Error' build/mag/$*.magic.log >&2; \
	  echo "magic wrote no $@; see build/mag/$*.magic.log" >&2; exit 1; }

# device, rppd and unit mismatch tables of kuntrim. characterize writes the
# manifest last and swaps the folder in whole, so a failed or interrupted run
# leaves the old manifest and tables as they were.
KUNTRIM = tclsh kuntrim/kuntrim.tcl
SPEC = spec/trim_osc.tcl
LUT_SOURCES := $(SPEC) $(addprefix kuntrim/lib/,characterize.tcl folder.tcl ngspice.tcl spec.tcl)
JOBS ?=

lut: tools-lut build/lut/manifest

build/lut/manifest: $(LUT_SOURCES) | tools-lut
	@mkdir -p build
	$(KUNTRIM) characterize $(if $(JOBS),-jobs $(JOBS)) $(SPEC) >build/lut.log 2>&1 \
	  || { tail -20 build/lut.log >&2; exit 1; }

spread: lut
	$(KUNTRIM) spread $(SPEC)

# the committed table of doc/, held to a fresh one by tests/delay.test
spread-table: lut
	$(KUNTRIM) spread -table doc/spread_table.rst $(SPEC)

# sizes/trim_osc.tcl and the schematics' sizes, held to a fresh run by tests/size.test
size: lut build/netlist/bias_ref.spice build/netlist/dac.spice
	$(KUNTRIM) size $(if $(JOBS),-jobs $(JOBS)) $(SPEC)

# the three references of doc/reference_study.rst
study: build/netlist/cs_stage.spice build/netlist/bias_ref.spice
	tclsh benches/study/run.tcl

# the reference bench at 1.08 V and 1.32 V, outside signoff (doc/reference.rst)
reference-supply: lut build/netlist/bias_ref.spice build/netlist/dac.spice
	tclsh benches/reference_supply.tcl

# a variable of a goal on the command line must be one word, which is checked
# before any prerequisite runs
one_word = $(if $(filter $(1),$(MAKECMDGOALS)),$(if $(filter-out 1,$(words $($(2)))),\
  $(error $(2) $(3), not '$($(2))')))

# the kit's .spiceinit beside the deck, on one thread, in a folder of its own.
# The bench empties the folder only where an earlier unit-mismatch run made it,
# and holds its lock until the log is read.
MISMATCH_DIR ?= build/unit_mismatch
$(call one_word,unit-mismatch,MISMATCH_DIR,must name one folder without spaces)

unit-mismatch: tools-lut build/netlist/dac_unit.spice
	@tclsh benches/unit_mismatch.tcl $(MISMATCH_DIR)

# the startup bench at tt_27 with 4 ns and 0.1 ns steps, about ten minutes of
# one core. It writes tests/cases/clock/fine_tt_27.txt, which tests/clock_fine.test
# holds a 4 ns run to.
clock-fine: netlist
	tclsh benches/clock_fine.tcl

# cpu seconds of the startup deck per ring period, pinned to core CORE when it is set
CORE ?=

block-cost: netlist
	$(if $(CORE),taskset -c $(CORE)) tclsh benches/block_cost.tcl

# cpu seconds of the sweep bench's DC sweep and of a ring period of its
# transients at codes 0 and 127, at tt_27
sweep-cost: tools-lut netlist lut
	$(if $(CORE),taskset -c $(CORE)) tclsh benches/sweep_cost.tcl

# the startup deck at tt_27 with trtol=2 and with trtol=7, under which the
# divider ran inverted; writes the runs of tests/cases/clock/divider_*
divider-case: tools-lut netlist
	tclsh benches/divider_case.tcl

# the jitter bench's transient at tt_27 with its noise at zero, about three
# minutes of one core
jitter-floor: tools-lut netlist lut
	tclsh benches/jitter_floor.tcl

# bias_ref and the DAC at tt_27, seeded from the specification (doc/dac_mismatch.rst)
DAC_MISMATCH_DIR ?= build/dac_mismatch
DAC_SAMPLES ?= 200
$(call one_word,dac-mismatch,DAC_MISMATCH_DIR,must name one folder without spaces)
$(call one_word,dac-mismatch,DAC_SAMPLES,must be an integer of at least 2)

dac-mismatch: tools-lut build/netlist/bias_ref.spice build/netlist/dac.spice
	tclsh benches/dac_mismatch.tcl $(DAC_MISMATCH_DIR) $(DAC_SAMPLES)

test: test-unit signoff

# CI keeps the wall time of each step (doc/ci.rst)
test-unit: tools lut netlist
	@start=$$(date +%s); tclsh tests/all.tcl; status=$$?; \
	  echo "unit tests: $$(( $$(date +%s) - start )) s of wall time"; exit $$status

# the tests of worst alone, which the worst_swap fault runs
test-worst: tools-tcl
	@start=$$(date +%s); tclsh tests/all.tcl -file worst.test; status=$$?; \
	  echo "tests of worst: $$(( $$(date +%s) - start )) s of wall time"; exit $$status

signoff: tools all lut
	@start=$$(date +%s); signoff run signoff/trim_osc.toml; status=$$?; \
	  echo "sign-off: $$(( $$(date +%s) - start )) s of wall time"; exit $$status

clean:
	rm -rf build
