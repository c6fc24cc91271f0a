# ---------------------------------------------------------------------------
# Makefile: layout, benches and sign-off of donau-refbuf
# ---------------------------------------------------------------------------
# make test is what CI runs; make sim BENCH=kick CORNER=ss_hot runs one bench.

CONFIG       ?= signoff/refbuf.toml
BENCH        ?= kick
CORNER       ?= tt
JOBS         ?= 4
CORNERS       = tt,ss_cold,ss_hot,ff_hot
CROSSINGS     = ss_cold_bcs,ff_hot_lowv,ff_hot_wcs,ss_hot_bcs
CONFIGS       = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE   ?= /opt/eda/bin/python3
export KLAYOUT_PATH PYTHON_EXE

.PHONY: all gds rules sim corners crossings plots test measures signoff pending clean

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
gds:
	klayout -zz -r layout/refbuf_core.py

rules: gds
	$(PYTHON_EXE) layout/rule_check.py --gate build/gds/refbuf_core.gds refbuf_core

# ---------------------------------------------------------------------------
# Benches, outside the sign-off
# ---------------------------------------------------------------------------
all: gds
	signoff sim $(CONFIG) kick loop --corner tt --out build/make_tt

sim: gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim_$(BENCH)_$(CORNER)

corners: gds
	signoff sim $(CONFIG) kick loop psrr offset power conversion startup wake pdown ibias \
	  --corner $(CORNERS) -j $(JOBS) --out build/corners
	signoff sim signoff/refbuf_schematic.toml sat --corner $(CORNERS) -j $(JOBS) --out build/corners_schematic

crossings: gds
	signoff sim benches/crossings.toml ibias loop kick pdown wake startup \
	  --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings
	signoff sim benches/crossings_schematic.toml sat \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/crossings_schematic

# matplotlib for the curves; the layout plot needs the GDS
plots: gds
	python3 doc/plots/make_plots.py
	klayout -zz -r layout/plot_core.py

# ---------------------------------------------------------------------------
# Tests and sign-off (CI)
# ---------------------------------------------------------------------------
test: measures rules pending signoff

measures:
	tclsh tests/test_measures.tcl
	tclsh tests/test_n1_cap.tcl
	tclsh tests/test_rules.tcl

pending:
	@echo "---- signoff/pending: not met or not built yet ----"
	@cat signoff/pending

signoff: gds
	@set -e; for c in $(CONFIGS); do echo "---- signoff run $$c"; signoff run $$c; done

clean:
	rm -rf build
