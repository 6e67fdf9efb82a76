# =============================================================================
# Makefile                  Maglo benches, tests and sign-off
# =============================================================================
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := untrimmed trim span loop equaliser servo step psrr short limit startup iq noise window no_load load_steps range_step system ret_short model retention_model comparator logic
DRAWN    := ea pass divider
PYTHON   ?= python3
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all tt cases knee crossings window-mismatch load-steps-mismatch range-step-light trim-yield comparator-offset retention retention-mismatch retention-range1 curves flow test unit signoff layout extract rules plot junctions clean

all: test

# every bench at the typical corner, on the drawn core as signed off
tt: extract build/rtl/maglo_seq.vvp build/rtl/maglo_ctrl.vvp
	signoff sim signoff/maglo.toml $(BENCHES) --corner tt

# design cases of the first cut, every corner
# The bench reads device operating points, which only the schematic names.
cases: extract
	signoff sim signoff/maglo.toml cases --schematic

# load current at 1 % droop, where regulation hands over to the limit
knee: extract
	signoff sim signoff/maglo.toml knee

# shortest benches at the crossings of the ranges, outside CI
# Every crossing runs in one command, so the corners share the cores.
CROSSINGS := sf_cold,sf_hot,fs_cold,fs_hot,ff_cold_low,ff_cold_high,ss_hot_high,ss_fast_passives,ff_slow_passives
crossings: extract build/rtl/maglo_seq.vvp build/rtl/maglo_ctrl.vvp
	signoff sim benches/crossings.toml untrimmed span step psrr short limit startup window no_load system --corner $(CROSSINGS) --out build/crossings/benches
	signoff sim benches/crossings.toml loop equaliser servo --corner $(CROSSINGS) --at iload=1e-4,1e-2 --out build/crossings/loops
	signoff sim benches/crossings.toml cases --schematic --corner $(CROSSINGS) --out build/crossings/cases

# window trips under 30 fixed-seed mismatch samples, outside CI
window-mismatch: extract
	signoff sim signoff/maglo.toml window --corner tt --samples 30
	signoff sim signoff/maglo.toml window --corner ss_cold --samples 30

# test load steps under 30 fixed-seed mismatch samples at each corner and at
# the fast, cold, high-supply crossing, outside CI
load-steps-mismatch: extract
	@for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim signoff/maglo.toml load_steps --corner $$corner --samples 30 --at range=0,1 --out build/load_steps_mismatch/$$corner || exit 1; \
	done
	signoff sim signoff/maglo.toml load_steps --corner ff_hot --samples 30 --at temp=-20 --at vdd=1.32 --at range=0,1 --out build/load_steps_mismatch/fast_cold

# retention comparator's threshold under 30 fixed-seed mismatch samples,
# outside CI
comparator-offset:
	signoff sim signoff/maglo.toml comparator --corner tt --samples 30 --out build/comparator_offset/tt
	signoff sim signoff/maglo.toml comparator --corner ss_cold --samples 30 --out build/comparator_offset/ss_cold

# chained and light retention runs of the whole circuit, every corner, and
# the light run at the fast, cold, high-supply crossing, outside CI
retention: extract build/rtl/maglo_ctrl.vvp
	signoff sim signoff/maglo.toml retention --at run=0,1 --out build/retention
	signoff sim signoff/maglo.toml retention --corner ff_hot --at run=1 --at temp=-20 --out build/retention_fast_cold

# light retention run under 10 fixed-seed mismatch samples at tt, outside CI
retention-mismatch: extract build/rtl/maglo_ctrl.vvp
	signoff sim signoff/maglo.toml retention --corner tt --at run=1 --samples 10 --out build/retention_mismatch

# chained retention run in range 1, every corner, outside CI
retention-range1: extract build/rtl/maglo_ctrl.vvp
	signoff sim signoff/maglo.toml retention --at run=0 --at range=1 --out build/retention_range1

# range change at 0.1 mA, every corner, outside CI
range-step-light: extract
	signoff sim signoff/maglo.toml range_step --at iload=1e-4

# trim yield of the model from 30 fixed-seed mismatch samples at tt, outside CI
trim-yield: extract
	signoff sim signoff/maglo.toml model --corner tt --samples 30 --out build/trim_yield
	$(PYTHON) model/trim_yield.py build/trim_yield/spec/model

# typical curves of the datasheet, from the benches' own data at tt
curves: extract
	signoff sim signoff/maglo.toml step --corner tt
	signoff sim signoff/maglo.toml psrr --corner tt
	signoff sim signoff/maglo.toml loop --corner tt --at iload=1e-4,1e-2
	signoff sim signoff/maglo.toml startup --corner tt
	signoff sim signoff/maglo.toml trim --corner tt --samples 0
	signoff sim signoff/maglo.toml knee --corner tt
	$(PYTHON) tools/curves.py doc/curves

# sequencer through the stock flow, slow and fast corners
flow:
	sh flow/run.sh

# compiled sequencer that the system bench runs through d_cosim
build/rtl/maglo_seq.vvp: rtl/maglo_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/maglo_seq.sv

# compiled logic top that the retention benches run through d_cosim
build/rtl/maglo_ctrl.vvp: rtl/maglo_seq.sv rtl/maglo_ret.sv rtl/maglo_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/maglo_seq.sv rtl/maglo_ret.sv rtl/maglo_ctrl.sv

# unit tests, then the whole sign-off of every configuration
test: unit extract rules build/rtl/maglo_seq.vvp build/rtl/maglo_ctrl.vvp signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: extract build/rtl/maglo_seq.vvp build/rtl/maglo_ctrl.vvp
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# drawn core, then the extracted netlists that the configurations read
# The fingers of the pass array and the ea are merged, so that whole-circuit
# runs evaluate one device for each group of parallel fingers.
layout:
	$(KLAYOUT) -r layout/core.py

# signoff/pass.toml signs off on the merged netlist, which does not exist yet
# when Magic's is made: its extraction runs with the merged path set empty.
extract: layout
	@for cell in ea divider; do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract -D merged= signoff/pass.toml pass
	$(PYTHON) tools/merge_fingers.py build/extracted/pass.spice build/extracted/pass_merged.spice
	$(PYTHON) tools/merge_fingers.py build/extracted/ea.spice build/extracted/ea_merged.spice

# LU.b and wide-line spacing of each drawn cell, measured and printed
rules: layout
	$(PYTHON) tools/rules.py $(DRAWN:%=build/gds/%.gds)

# picture of the drawn core for the documents
plot: layout
	$(KLAYOUT) -r layout/plot.py

# junction areas and perimeters of every MOS in ip/
junctions:
	$(PYTHON) tools/junctions.py ip/*.sp

clean:
	rm -rf build
