#==========================================================================
# Makefile   build, sign-off and design runs of Cavrix
#==========================================================================
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim test tb-sweep skew-corners blocks cost cost-startup cost-readpath crossings layout layout-rules model model-check clean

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

# Design runs of the whole macro, three at a time; kept out of CI.
tb-sweep: build
	$(PYTHON) benches/tb_sweep.py --jobs 3

# The bleed and wake at the design T_B at 27 C and 1.2 V on each process corner, seed 1 (R18).
skew-corners: build
	$(PYTHON) benches/tb_sweep.py --corners --jobs 3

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
# Error model
#--------------------------------------------------------------------------
# The model bench through signoff at a corner (MODEL_CORNER, default tt), both samples, one ngspice process
# each (doc/model.md). Until signoff/cavrix.toml holds the bench, signoff/model_bench.toml.txt is added to it.
MODEL_CORNER ?= tt
model:
	@mkdir -p build
	@if grep -q '^name = "model"' signoff/cavrix.toml; then cp signoff/cavrix.toml build/model.toml; \
	  else cat signoff/cavrix.toml signoff/model_bench.toml.txt > build/model.toml; fi
	CAVRIX_MODEL_PROCESSES=1 $(SIGNOFF) sim build/model.toml model --corner $(MODEL_CORNER)

# The model's start-up values against transistor power-ups of the array at the nine supply and temperature
# points, tt, one mismatch draw (MODEL_SEED), two ngspice processes (doc/model.md, section 3).
MODEL_SEED ?= 1
model-check:
	$(PYTHON) -m model.check --seed $(MODEL_SEED)

clean:
	rm -rf build
