# ----------------------------------------------------------------------------
# Makefile   simulation, sweeps and sign-off of gavlna
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/gavlna.toml
CORNERS := tt ss_cold ss_hot ff_cold
BENCHES := ac noise stability transient twotone mgtr

.PHONY: all sim sweeps plots test check clean

all: sim

# ============================================================================
# Design runs
# ============================================================================
# Main benches at typical, one table
sim:
	@mkdir -p build
	@for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt > build/sim.$$bench.log 2>&1 || \
	        { cat build/sim.$$bench.log; exit 1; }; \
	done
	@$(PYTHON) tools/sim_table.py build/sim.*.log

# DC sweeps of MT and ST about their operating points, every corner
sweeps:
	@mkdir -p build
	@for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) dc_sweep --corner $$corner > build/sweeps.$$corner.log 2>&1 || \
	        { cat build/sweeps.$$corner.log; exit 1; }; \
	    grep -E '^dc_sweep' build/sweeps.$$corner.log; \
	done

# Datasheet plots from the last signoff run
plots:
	$(PYTHON) tools/plots.py

# ============================================================================
# Checks
# ============================================================================
test:
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build spec
