SHELL := /bin/bash

export PDK := ihp-sg13g2
KIT = $(PDK_ROOT)/$(PDK)
XSCHEMRC = $(KIT)/libs.tech/xschem/xschemrc
MAGICRC = $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := cs_stage dac_unit
SCHEMATICS := $(CELLS) bias_ref dac edge_restore tff trim_osc

NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all tools tools-tcl tools-netlist tools-layout tools-lut netlist layout lut spread spread-table size study reference-supply unit-mismatch dac-mismatch clock-fine block-cost sweep-cost sweep-table divider-case jitter-floor test test-unit test-worst signoff clean

.DELETE_ON_ERROR:

all: netlist layout

# tool checks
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

# xschem writes no netlist when HOME lacks .xschem, and parallel runs need the
# undo buffer in memory. It exits 0 for a missing symbol and writes IS MISSING
# in its place.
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

# Magic exits 0 after a script error, so its errors are shown when no GDS
# was written.
build/gds/%.gds: layout/%.tcl layout/common.tcl sizes/trim_osc.tcl kuntrim/lib/size.tcl \
  kuntrim/lib/spec.tcl | tools-layout
	@mkdir -p build/mag build/gds
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl \
	  </dev/null >$*.magic.log 2>&1 || { tail -20 $*.magic.log >&2; exit 1; }
	@test -s $@ || { grep -h '^Error' build/mag/$*.magic.log >&2; \
	  echo "magic wrote no $@; see build/mag/$*.magic.log" >&2; exit 1; }

# lookup tables, swapped in whole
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

# committed table, checked by tests/delay.test
spread-table: lut
	$(KUNTRIM) spread -table doc/spread_table.rst $(SPEC)

# checked by tests/size.test
size: lut build/netlist/bias_ref.spice build/netlist/dac.spice
	$(KUNTRIM) size $(if $(JOBS),-jobs $(JOBS)) $(SPEC)

# reference study
study: build/netlist/cs_stage.spice build/netlist/bias_ref.spice
	tclsh scripts/study/run.tcl

# reference at 1.08 and 1.32 V
reference-supply: lut build/netlist/bias_ref.spice build/netlist/dac.spice
	tclsh scripts/reference_supply.tcl

# one-word goal variables, checked first
one_word = $(if $(filter $(1),$(MAKECMDGOALS)),$(if $(filter-out 1,$(words $($(2)))),\
  $(error $(2) $(3), not '$($(2))')))

# unit mismatch in a locked folder
MISMATCH_DIR ?= build/unit_mismatch
$(call one_word,unit-mismatch,MISMATCH_DIR,must name one folder without spaces)

unit-mismatch: tools-lut build/netlist/dac_unit.spice
	@tclsh scripts/unit_mismatch.tcl $(MISMATCH_DIR)

# for tests/clock_fine.test, ten minutes
clock-fine: netlist
	tclsh scripts/clock_fine.tcl

# cpu cost, pinned to CORE
CORE ?=

block-cost: netlist
	$(if $(CORE),taskset -c $(CORE)) tclsh scripts/block_cost.tcl

# sweep bench cost at tt_27
sweep-cost: tools-lut netlist lut
	$(if $(CORE),taskset -c $(CORE)) tclsh scripts/sweep_cost.tcl

# tests/cases/clock/divider_* at trtol=2 and 7
divider-case: tools-lut netlist
	tclsh scripts/divider_case.tcl

# jitter without noise, about three minutes
jitter-floor: tools-lut netlist lut
	tclsh scripts/jitter_floor.tcl

# from the run folders of signoff sim signoff/trim_osc.toml sweep --schematic
sweep-table: tools-tcl
	tclsh scripts/sweep_table.tcl

# DAC Monte Carlo at tt_27
DAC_MISMATCH_DIR ?= build/dac_mismatch
DAC_SAMPLES ?= 200
$(call one_word,dac-mismatch,DAC_MISMATCH_DIR,must name one folder without spaces)
$(call one_word,dac-mismatch,DAC_SAMPLES,must be an integer of at least 2)

dac-mismatch: tools-lut build/netlist/bias_ref.spice build/netlist/dac.spice
	tclsh scripts/dac_mismatch.tcl $(DAC_MISMATCH_DIR) $(DAC_SAMPLES)

test: test-unit signoff

# the test files in children, JOBS at once (default: every core), and the wall time for CI
test-unit: tools lut netlist
	@start=$$(date +%s); tclsh tests/all.tcl -jobs $(if $(JOBS),$(JOBS),$$(nproc)); status=$$?; \
	  echo "unit tests: $$(( $$(date +%s) - start )) s of wall time"; exit $$status

# run by the worst_swap fault
test-worst: tools-tcl
	@start=$$(date +%s); tclsh tests/all.tcl -file worst.test; status=$$?; \
	  echo "tests of worst: $$(( $$(date +%s) - start )) s of wall time"; exit $$status

signoff: tools all lut
	@start=$$(date +%s); signoff run signoff/trim_osc.toml; status=$$?; \
	  echo "sign-off: $$(( $$(date +%s) - start )) s of wall time"; exit $$status

clean:
	rm -rf build
