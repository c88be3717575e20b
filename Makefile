# ----------------------------------------------------------------------------
# Makefile   simulation, sweeps and sign-off of gavlna
# ----------------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
CONFIG     := signoff/gavlna.toml
CORNERS    := tt ss_cold ss_hot ff_cold
BENCHES    := ac noise stability transient twotone mgtr
PDK_ROOT   ?= /opt/pdk
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sim sweeps plots layout picture test check clean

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
# Layout
# ============================================================================
# Drawn core as GDS, from the kit's device generators
layout: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl > build/layout.log 2>&1 || \
	    { cat build/layout.log; exit 1; }
	@grep '^lna_core:' build/layout.log

# Picture for the datasheet, through the Python that has the klayout module
picture: build/gds/lna_core.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/lna_core_layout.png

# ============================================================================
# Checks
# ============================================================================
test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build spec
