PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS := switch_core arm_driver boost_driver bias_ref trim_dac bias_buffer body_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
JOBS ?= 2
SAMPLES ?= 200
MISMATCH_CORNERS ?= tt,slow_cold,fast_hot
TRIM_SAMPLES ?= 20
PYTHON_EXE ?= python3
PLOT_PYTHON := build/venv/bin/python

.PHONY: all netlists logic logic-bench layout extract model function flow loss-budget check test clean

all: netlists logic function

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	test -s $@

logic: build/logic/arundo_ctrl.spice

build/logic/arundo_ctrl.v: rtl/arundo_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p build/logic
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth_ctrl.tcl

build/logic/arundo_ctrl.spice: build/logic/arundo_ctrl.v scripts/verilog_to_spice.tcl
	tclsh scripts/verilog_to_spice.tcl $< $(KIT_CELLS) $@

logic-bench: logic
	SIGNOFF_DIR=build/logic/bench tclsh benches/logic.tcl

model: build/model/switch_arm.osdi

build/model/switch_arm.osdi: model/switch_arm.va
	@mkdir -p build/model
	openvaf $< -o $@

layout: build/layout/switch_core.mag

build/layout/switch_core.mag: layout/switch_core.tcl
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/switch_core.tcl < /dev/null
	test -s $@

# magic's resistance extraction has one transistor per finger and thousands of wire resistors;
# the macro's benches run on one node a net, fingers merged and RF wiring as lumped resistors
extract: build/extracted/switch_core_reduced.spice

build/extracted/switch_core_reduced.spice: build/layout/switch_core.mag build/xschem/switch_core.spice \
  scripts/reduce_core.tcl scripts/merge_fingers.tcl
	signoff extract signoff/arundo_core.toml switch_core
	tclsh scripts/reduce_core.tcl build/extracted/switch_core.spice build/xschem/switch_core.spice $@

# the main job: the whole macro from power-up at the typical corner
function: netlists logic extract
	signoff sim signoff/arundo.toml function --corner tt

# the decode through the stock OpenROAD flow, into build/flow
flow:
	tclsh scripts/flow.tcl

# each element of the reduced switch core made ideal in turn at the worst il and iso corners
loss-budget: netlists logic layout extract
	tclsh scripts/loss_budget.tcl

test:
	tclsh tests/run.tcl

check: netlists logic layout extract model test
	signoff run signoff/arundo_core.toml
	signoff run signoff/arundo.toml

# the production trim at every corner of the configuration, nominal part and mismatch samples
.PHONY: trim

trim: netlists logic layout extract
	tclsh scripts/trim_corners.tcl $(TRIM_SAMPLES) $(JOBS)

# records outside CI, written to doc/ or build/
.PHONY: crossings mismatch sparams plots

# the branch model's three-port S-parameters of each mode, 0.1 to 6 GHz, at every corner
sparams: netlists layout extract model
	tclsh scripts/sparams.tcl build/sparams

# the datasheet's plots in doc/, from their own runs; the S-parameter plot needs make sparams first
plots: netlists logic layout extract $(PLOT_PYTHON)
	tclsh scripts/plots.tcl $(PLOT_PYTHON) $(JOBS)
	$(PYTHON_EXE) doc/render_layout.py

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

crossings: netlists logic layout extract
	tclsh scripts/crossings.tcl $(JOBS)

mismatch: netlists logic layout extract
	tclsh scripts/mismatch.tcl $(SAMPLES) $(MISMATCH_CORNERS) $(JOBS)

clean:
	rm -rf build
