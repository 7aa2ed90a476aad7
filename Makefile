# Cavrix: power-gated 16x16 SRAM start-up fingerprint macro on IHP SG13G2.
#   make sim       one startup run at tt: the 256-bit fingerprint in hex and the figures
#   make test      build, signoff run on every configuration in signoff/, the pending list, pytest
#   make tb-sweep  the recorded sweep that chose the skew bleed time T_B at tt (doc/skew_sweep.md)
#   make skew-corners  the skew bleed and wake at the enrollment point of each process corner (doc/skew_corners.md)
#   make blocks    the block benches under benches/blocks (design runs, not sign-off)
#   make cost      time points, iterations and time of each phase of the startup and readpath benches at tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim test tb-sweep skew-corners blocks cost cost-startup cost-readpath clean

all: build

# The generated netlists and stimulus are committed; rebuilding them from their generators is the build.
build:
	$(PYTHON) ip/generate.py
	$(PYTHON) benches/stimulus.py

# One startup run at tt on mismatch draw 1, as a design run (benches/design_run.py): the fingerprint and figures.
sim: build
	$(PYTHON) benches/design_run.py benches/startup.sp build/sim/tt_seed1 --corner tt --seed 1
	SIGNOFF_DIR=build/sim/tt_seed1 SIGNOFF_VDD=1.2 $(PYTHON) -m benches.post.startup

test: build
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

clean:
	rm -rf build
