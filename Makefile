# ---------------------------------------------------------------------------
# Makefile: venbpsd build, simulation and test targets
# ---------------------------------------------------------------------------

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG    := signoff/venbpsd.toml
NETDIR    := build/netlist

LEAF_CELLS  := ota ota_core ota_cmfb bias clkgen strongarm srlatch swn swp swt inv nand2 nand3 nor2
NETLISTS    := $(LEAF_CELLS:%=$(NETDIR)/%.spice)

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
LIMITS          := $(wildcard signoff/*.limits.toml)
CROSSINGS       := benches/crossings.toml
JOBS            ?= $(shell nproc)

.PHONY: all netlists layout pex logic flow plots-layout plots sim test test-measure signoff pending ron quantizer valid step power crossings mismatch model-figures placements clean

all: netlists

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the subcircuit line is checked too
$(NETDIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETDIR) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETDIR) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: netlists
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/resonator.tcl > build/layout.log 2>&1
	@test -s build/layout/resonator.gds -a -s build/layout/ota.gds || { tail build/layout.log; exit 1; }

# flat netlists with wiring capacitance and merged fingers, one Magic run per cell
PEX_CELLS := ota resonator

pex: layout
	@mkdir -p build/pex
	@for cell in $(PEX_CELLS); do \
	  rm -f build/pex/$$cell.spice; CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/pex/$$cell.log 2>&1; \
	  grep -q '^\.subckt '$$cell'\b' build/pex/$$cell.spice || { tail build/pex/$$cell.log; exit 1; }; \
	  echo "build/pex/$$cell.spice"; \
	done

plots-layout: layout
	$${PYTHON_EXE:-python3} layout/render.py build/layout/resonator.gds doc/resonator_layout.png 1600
	$${PYTHON_EXE:-python3} layout/render.py build/layout/ota.gds doc/ota_layout.png 1600

# ---------------------------------------------------------------- logic
# The decks simulate the netlist of the flow's own synthesis step. Each kit
# cell it uses needs a [[cell]] entry, or signoff would run that cell from
# the kit's netlist without junction areas.
LOGIC_DIR  := build/logic
CTRL_PORTS := CLK RST_N RANGE_IN Y RANGE RES_RST_N DOUT
SC_SPICE   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

logic: $(LOGIC_DIR)/venbpsd_ctrl.spice

$(LOGIC_DIR)/venbpsd_ctrl.spice: rtl/venbpsd_ctrl.sv flow/config.mk flow/venbpsd_ctrl.sdc flow/flow.tcl tcl/gates_spice.tcl
	tclsh flow/flow.tcl synth $(LOGIC_DIR)
	tclsh tcl/gates_spice.tcl $(LOGIC_DIR)/venbpsd_ctrl.v $(SC_SPICE) $@ -ports "$(CTRL_PORTS)"
	@for cell in $$(sed -n 's/^\.subckt \(sky130_fd_sc_hd__[a-z0-9_]*\) .*/\1/p' $@); do \
	  grep -q "^name *= \"$$cell\"" $(CONFIG) || { echo "$$cell has no [[cell]] entry in $(CONFIG)"; rm -f $@; exit 1; }; \
	done

# the whole stock flow by hand, in build/flow
flow:
	tclsh flow/flow.tcl

# ---------------------------------------------------------------- datasheet plots
# mod, ota, ring and model benches at tt into build/plots, then the PNG files
# in doc/. signoff sim exits 1 on any missed row (booster_pm is not printed
# yet), so plots.tcl checks each run's own files instead of the exit status.
PLOT_DIR := build/plots

plots: pex logic plots-layout
	@rm -rf $(PLOT_DIR) && mkdir -p $(PLOT_DIR)
	@start=$$(date +%s); \
	signoff sim $(CONFIG) mod --corner tt -j 2 --out $(PLOT_DIR)/mod > $(PLOT_DIR)/mod.log 2>&1 & mod=$$!; \
	for bench in ota ring model; do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 -j 1 --out $(PLOT_DIR)/$$bench > $(PLOT_DIR)/$$bench.log 2>&1; \
	  echo "signoff sim $$bench: exit $$?, $(PLOT_DIR)/$$bench.log"; \
	done; \
	wait $$mod; echo "signoff sim mod: exit $$?, $(PLOT_DIR)/mod.log"; \
	tclsh benches/plots.tcl $(PLOT_DIR) doc | tee $(PLOT_DIR)/plots.txt; status=$${PIPESTATUS[0]}; \
	echo "make plots: $$(( $$(date +%s) - start )) s wall"; exit $$status

# ---------------------------------------------------------------- main job
# the whole modulator at the typical corner, both ranges side by side
sim: pex logic
	@start=$$(date +%s); \
	signoff sim $(CONFIG) mod --corner tt -j 2 --out build/sim || exit 1; \
	echo "make sim: $$(( $$(date +%s) - start )) s wall"

# ---------------------------------------------------------------- tests
test: test-measure signoff pending

test-measure:
	tclsh tests/run.tcl

signoff: netlists pex logic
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
quantizer: netlists
	signoff sim $(CROSSINGS) quantizer --corner ss_cold --out build/quantizer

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

# power of each block at tt, both ranges, at 1.8 and 1.9 V
power: pex logic
	@for supply in 1.8 1.9; do \
	  signoff sim $(CROSSINGS) power --corner tt --at range=0,1 --at vdd=$$supply -j 2 \
	    --out build/power/$$supply > build/power-$$supply.log 2>&1; \
	  grep -h '^power' build/power-$$supply.log; \
	done

# shortest bench of every block at the crossing corners, recorded in the datasheet
CROSSING_CORNERS := ss_hot,ff_hot_low,ff_cold_high,tt_rc_high,tt_rc_low

crossings: netlists logic
	@mkdir -p build/crossings
	@for bench in ota settle ring quantizer startup; do \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/crossings/$$bench | tee build/crossings/$$bench.log; \
	done

# 200 mismatch samples of the ring bench for each range at tt, recorded in the datasheet
mismatch: netlists pex
	@mkdir -p build/mismatch
	signoff sim $(CONFIG) ring --corner tt --samples 200 -j $(JOBS) --out build/mismatch/ring \
	  | tee build/mismatch/ring.log
	tclsh benches/spread.tcl build/mismatch/ring/spec/values.csv | tee build/mismatch/spread.txt

# ---------------------------------------------------------------- model
# figures of the real-number model from one parameter file
PARAMS ?= tests/cases/model_params_tt.txt

model-figures:
	tclsh benches/model_figures.tcl $(PARAMS)

# SNDR over 16 tone placements per range, 65,536 points each, with the
# block figures of a fresh model bench run at ss_cold
PLACEMENT_PARAMS := build/placements/blocks/spec/model/ss_cold/model_params.txt

# signoff sim exits 1 when a row misses, so the parameter file itself is checked
placements: netlists pex
	@rm -rf build/placements && mkdir -p build/placements
	-signoff sim $(CONFIG) model --corner ss_cold --out build/placements/blocks > build/placements/blocks.log
	@test -s $(PLACEMENT_PARAMS) || { tail build/placements/blocks.log; exit 1; }
	tclsh benches/placements.tcl $(PLACEMENT_PARAMS) | tee build/placements/placements.txt

clean:
	rm -rf build
