#==========================================================================
# Makefile   build, sign-off and design runs of Cavrix
#==========================================================================
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim test blocks cost cost-startup cost-readpath crossings layout layout-rules clean \
        ctrl ctrl-reset ctrl-flow ctrl-gates model model-check model-draws

all: build

#--------------------------------------------------------------------------
# Build and sign-off
#--------------------------------------------------------------------------
# The generated netlists and stimulus are committed and rebuilt from their
# generators; the array's GDS is drawn from its script.
build: layout
	$(PYTHON) ip/generate.py
	$(PYTHON) benches/stimulus.py

#--------------------------------------------------------------------------
# Design runs
#--------------------------------------------------------------------------
# One startup run at tt on mismatch draw 1 (benches/design_run.py).
sim: build
	$(PYTHON) benches/design_run.py benches/startup.sp build/sim/tt_seed1 --corner tt --seed 1
	SIGNOFF_DIR=build/sim/tt_seed1 SIGNOFF_VDD=1.2 $(PYTHON) -m benches.post.startup

test: build layout-rules
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending
	$(PYTHON) -m pytest -q tests

blocks:
	$(PYTHON) benches/blocks/run.py

# Simulation cost per phase (README, Run times): design runs at tt, seed 1 (make -j2 cost runs both at once).
cost: cost-startup cost-readpath
cost-startup: build
	$(PYTHON) benches/cost.py startup
cost-readpath: build
	$(PYTHON) benches/cost.py readpath

# Crossings outside the sign-off corners, run once before the corners count as closed (doc/crossings.md):
# each block's shortest bench at ss_cold and ff_hot_low, as design runs. make -j2 crossings runs two at once.
CROSSINGS := ss_cold ff_hot_low
crossings: $(addprefix crossings-blocks-,$(CROSSINGS)) $(addprefix crossings-readpath-,$(CROSSINGS))
crossings-blocks-%: build
	$(PYTHON) benches/blocks/run.py --corner $* --rundir build/crossings/blocks
crossings-readpath-%: build
	$(PYTHON) benches/design_run.py benches/readpath.sp build/crossings/readpath_$*_seed1 --corner $* --seed 1
	SIGNOFF_DIR=build/crossings/readpath_$*_seed1 \
	SIGNOFF_VDD=$$($(PYTHON) -c "from benches import kit; print(kit.CORNERS['$*'][1])") \
	$(PYTHON) -m benches.post.readpath > build/crossings/readpath_$*_seed1/figures.txt; \
	status=$$?; cat build/crossings/readpath_$*_seed1/figures.txt; exit $$status

# The drawn array with the kit's PCells, and the latch-up and wide-metal rules measured on it.
KLAYOUT ?= klayout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/array.py \
	  -rd out=build/layout/cavrix_array.gds -rd png=build/layout/cavrix_array.png
layout-rules: layout
	$(PYTHON) layout/rules.py build/layout/cavrix_array.gds

#--------------------------------------------------------------------------
# Minimum power-down time
#--------------------------------------------------------------------------
# Power-down from a written state at five corners, and a confirming wake at
# the worst one (doc/pd_sweep.md); design runs, three at a time, outside CI.
.PHONY: pd-sweep
pd-sweep: build
	$(PYTHON) benches/pd_sweep.py --jobs 3

#--------------------------------------------------------------------------
# Enrollment controller
#--------------------------------------------------------------------------
# Command benches of the sign-off: each works in SIGNOFF_DIR when signoff
# runs it, and in its own folder under build/ otherwise.
IVERILOG ?= iverilog
VVP      ?= vvp
CTRL_DIR  = $(or $(SIGNOFF_DIR),build/ctrl)
CTRL_RTL  = rtl/cavrix_clock_gate.sv rtl/cavrix_enroll.sv

ctrl:
	mkdir -p $(CTRL_DIR)
	$(IVERILOG) -g2012 -o $(CTRL_DIR)/enroll_tb.vvp $(CTRL_RTL) tb/cavrix_macro_model.sv tb/cavrix_enroll_tb.sv
	$(VVP) -n $(CTRL_DIR)/enroll_tb.vvp

ctrl-reset:
	mkdir -p $(CTRL_DIR)
	$(IVERILOG) -g2012 -o $(CTRL_DIR)/reset_tb.vvp $(CTRL_RTL) tb/cavrix_enroll_reset_tb.sv
	$(VVP) -n $(CTRL_DIR)/reset_tb.vvp

# The stock flow on two threads, its work folder under build/ (flow/run.py)
ctrl-flow:
	$(PYTHON) flow/run.py

# Both benches on the routed netlist of the last ctrl-flow, with the kit's cell models; a design run
CELL_MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
ROUTED      = build/flow/results/ihp-sg13g2/cavrix_enroll/base/6_final.v
ctrl-gates:
	mkdir -p build/ctrl_gates
	$(IVERILOG) -g2012 -DGATES -o build/ctrl_gates/enroll_tb.vvp $(CELL_MODELS)/sg13g2_udp.v \
	  $(CELL_MODELS)/sg13g2_stdcell.v $(ROUTED) tb/cavrix_macro_model.sv tb/cavrix_enroll_tb.sv 2> build/ctrl_gates/compile.log
	$(IVERILOG) -g2012 -DGATES -o build/ctrl_gates/reset_tb.vvp $(CELL_MODELS)/sg13g2_udp.v \
	  $(CELL_MODELS)/sg13g2_stdcell.v $(ROUTED) tb/cavrix_enroll_reset_tb.sv 2>> build/ctrl_gates/compile.log
	$(VVP) -n build/ctrl_gates/enroll_tb.vvp
	$(VVP) -n build/ctrl_gates/reset_tb.vvp

#--------------------------------------------------------------------------
# Error model
#--------------------------------------------------------------------------
# The model bench through signoff at a corner (MODEL_CORNER, default tt), both samples, one ngspice process
# each (doc/model.md).
MODEL_CORNER ?= tt
model:
	CAVRIX_MODEL_PROCESSES=1 $(SIGNOFF) sim signoff/cavrix.toml model --corner $(MODEL_CORNER)

# The model's start-up values against transistor power-ups of the array at the nine supply and temperature
# points, and its keep rule against tilted power-ups at three codes, tt, one mismatch draw (MODEL_SEED) that
# sign-off does not judge (doc/model.md).
MODEL_SEED ?= 3
model-check:
	CAVRIX_MODEL_PROCESSES=2 $(PYTHON) -m model.check --seed $(MODEL_SEED)

# The model bench on draws 3 to 6 and its weighted curve over codes and reads a pass, from which the skew
# test's constants in benches/stimulus.py are chosen (doc/model.md).
model-draws:
	$(PYTHON) -m model.draws --corner $(MODEL_CORNER) --seeds 3 4 5 6 --jobs 2

clean:
	rm -rf build

#--------------------------------------------------------------------------
# Datasheet plots
#--------------------------------------------------------------------------
# Drawn from recorded runs only: a startup run at tt, sample 1 (by default where `signoff sim
# signoff/cavrix.toml startup --corner tt` writes it), the T_B sweep record, and the model's error rate.
STARTUP_RAW ?= build/signoff/cavrix.sim.startup/spec/startup/tt_sample_1/startup.raw
ERROR_RATE  ?= build/model/error_rate.json
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py --startup $(STARTUP_RAW) --sweep doc/skew_sweep.md \
	  --error-rate $(ERROR_RATE) --out doc/plots
