# ---------------------------------------------------------------------------
# Makefile: venbpsd build, simulation and test targets
# ---------------------------------------------------------------------------

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG    := signoff/venbpsd.toml
NETDIR    := build/netlist

LEAF_CELLS  := ota ota_core ota_cmfb bias clkgen strongarm srlatch swn swp swt inv nand2 nand3 nor2
BENCH_CELLS :=
NETLISTS    := $(LEAF_CELLS:%=$(NETDIR)/%.spice) $(BENCH_CELLS:%=$(NETDIR)/%.spice)
GENERATORS  := gates clkgen comparator ota_bias

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
LIMITS          := $(wildcard signoff/*.limits.toml)

.PHONY: all schematics netlists sim test test-measure signoff pending ron quantizer valid step clean

all: netlists

# ---------------------------------------------------------------- schematics
# the leaf schematics are written by xschem/gen, and committed
schematics:
	for g in $(GENERATORS); do python3 xschem/gen/$$g.py || exit 1; done

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the subcircuit line is checked too
$(NETDIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETDIR) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETDIR) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- main job
# the whole modulator at the typical corner, both ranges
sim: netlists
	signoff sim $(CONFIG) mod --corner tt

# ---------------------------------------------------------------- tests
test: test-measure signoff pending

test-measure:
	tclsh tests/run.tcl

signoff: netlists
	@set -e; for config in $(filter-out $(LIMITS),$(SIGNOFF_CONFIGS)); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

pending:
	@echo "---------------- signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------- recorded runs
# switch on-resistance, 0.3 to 1.5 V, at ss_cold, tt and ff_hot
RON_CORNERS := tt:tt:27:1.8 ff_hot:ff:85:1.9

ron: $(NETDIR)/swn.spice $(NETDIR)/swp.spice $(NETDIR)/swt.spice
	@mkdir -p build/ron
	ngspice -b benches/ron.sp > build/ron/ss_cold.log
	@for c in $(RON_CORNERS); do IFS=: read name lib temp vdd <<< "$$c"; \
	  sed -e "s/^\(\.lib .*\) ss$$/\1 $$lib/" -e "s/^\.temp -40/.temp $$temp/" -e "s/vdd=1.7/vdd=$$vdd/" \
	    benches/ron.sp > build/ron/$$name.sp; ngspice -b build/ron/$$name.sp > build/ron/$$name.log; done
	@grep -H '^ron_' build/ron/*.log

# quantizer decisions at ss_cold, 1 V and 10 mV, both signs and both previous states
quantizer: $(addprefix $(NETDIR)/,inv.spice nand2.spice srlatch.spice strongarm.spice clkgen.spice) spice/quantizer.spice
	@mkdir -p build/quantizer
	ngspice -b benches/quantizer_tran.sp > build/quantizer/ss_cold.log
	@grep -E '^[a-z_0-9]+ = ' build/quantizer/ss_cold.log

# VALID gating the DAC and the adder reset, quantizer with adder and resonator
valid: netlists
	@mkdir -p build/valid
	ngspice -b benches/valid_tran.sp > build/valid/ss_cold.log
	@sed -n '/^cycle/,/^[^0-9c]/p' build/valid/ss_cold.log

# OTA2 in its hold network, small differential step, at ff_hot
step: netlists
	@mkdir -p build/step
	ngspice -b benches/ota_step.sp > build/step/ff_hot.log
	@grep -E '^(step |overshoot_pct)' build/step/ff_hot.log

clean:
	rm -rf build
