# ----------------------------------------------------------------------------
# Makefile   simulation, sweeps and sign-off of gavlna
# ----------------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
CONFIG     := signoff/gavlna.toml
CORNERS    := tt ss_cold ss_hot ff_cold
BENCHES    := ac noise stability transient turnon twotone mgtr replica loopgain compression \
              mixer_transient mixer_twotone mixer_ac mixer_noise mixer_loopgain mixer_if_loops \
              mixer_stress frontend frontend_noise
JOBS       ?= $(shell nproc)
CROSSED    := ff_hot_low,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc
SHORT      := ac stability transient replica loopgain mixer_ac mixer_loopgain mixer_if_loops mixer_transient
CODES      := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
POWERS     := -35,-32.5,-30,-27.5,-25,-22.5,-20
PDK_ROOT   ?= /opt/pdk
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
comma      := ,
space      := $(empty) $(empty)

.PHONY: all sim sweeps model linearity transconductor crossings plots layout picture test check clean

all: sim

# ============================================================================
# Design runs
# ============================================================================
# Main benches at typical, one table, mismatch rows left out
# The table is printed even when a row is missed; the target then fails.
sim: build/gds/lna_core.gds
	@mkdir -p build
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/sim \
	    > build/sim.log 2>&1 || { grep -E '^row .*(missed|not measured)' build/sim.log; status=1; }; \
	$(PYTHON) tools/sim_table.py $(CONFIG) build/sim/spec/values.csv || status=1; \
	exit $$status

# DC sweeps of MT and ST about their operating points, every corner
sweeps:
	@mkdir -p build
	@for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) dc_sweep --corner $$corner > build/sweeps.$$corner.log 2>&1 || \
	        { cat build/sweeps.$$corner.log; exit 1; }; \
	    grep -E '^dc_sweep' build/sweeps.$$corner.log; \
	done

# Volterra model beside the transistors at the four corners
model: build/gds/lna_core.gds
	@mkdir -p build
	@$(SIGNOFF) sim $(CONFIG) model twotone ac noise --corner $(subst $(space),$(comma),$(CORNERS)) \
	    --samples 0 -j $(JOBS) --out build/model > build/model.log 2>&1 || { cat build/model.log; exit 1; }
	@$(PYTHON) tools/model_table.py build/model/spec $(subst $(space),$(comma),$(CORNERS))

# IIP3 against code and against input power at typical, doc/linearity.png
# Every sweep runs even when one of its runs fails; the failed runs are
# printed, named on the plot, and the target then fails.
linearity: build/gds/lna_core.gds
	@mkdir -p build
	@failed=0; \
	$(SIGNOFF) sim $(CONFIG) twotone --corner tt --at code=$(CODES) -j $(JOBS) --out build/linearity/code \
	    > build/linearity.code.log 2>&1 || { cat build/linearity.code.log; failed=1; }; \
	$(SIGNOFF) sim $(CONFIG) twotone --corner tt --at pin=$(POWERS) -j $(JOBS) --out build/linearity/pin \
	    > build/linearity.pin.log 2>&1 || { cat build/linearity.pin.log; failed=1; }; \
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at code=$(CODES) -j $(JOBS) --out build/linearity/model \
	    > build/linearity.model.log 2>&1 || { cat build/linearity.model.log; failed=1; }; \
	$(PYTHON) tools/linearity.py || failed=1; \
	exit $$failed

# The mixer's transconductor alone, node A held, at codes 0 to 15
transconductor:
	@mkdir -p build
	@$(SIGNOFF) sim $(CONFIG) mixer_gm --corner tt,ss_cold -j 2 --out build/transconductor \
	    > build/transconductor.log 2>&1 || { cat build/transconductor.log; exit 1; }
	@grep -E '^mixer_gm ' build/transconductor.log

# Shortest benches of every block at the corner crossings
crossings: build/gds/lna_core.gds
	@mkdir -p build
	@$(SIGNOFF) sim signoff/crossings/crossings.toml $(SHORT) --corner $(CROSSED) --samples 0 -j $(JOBS) \
	    --out build/crossings > build/crossings.log 2>&1; status=$$?; \
	    grep -E '^(ac|stability|transient|replica|loopgain|mixer_ac|mixer_loopgain|mixer_if_loops|mixer_transient) ' \
	        build/crossings.log; \
	    $(PYTHON) tools/sim_table.py signoff/crossings/crossings.toml build/crossings/spec/values.csv; \
	    exit $$status

# Datasheet plots from the last signoff run, with NF across the band
plots:
	@mkdir -p build
	@$(SIGNOFF) sim $(CONFIG) noise_band --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 \
	    -j $(JOBS) --out build/noise_band > build/noise_band.log 2>&1 || { cat build/noise_band.log; exit 1; }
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
