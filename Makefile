# donau-refbuf: the buffer's benches and the sign-off run.
#   make                        kick and loop at tt: the buffer's main figures
#   make sim BENCH=kick CORNER=ss_hot    one bench at one corner (any bench of signoff/refbuf.toml)
#   make corners                every bench at the four locked corners (schematic), no verdict
#   make crossings              the shortest benches at the four crossings (benches/crossings.toml), outside CI
#   make plots                  the datasheet's plots (docs/plots/make_plots.py; needs matplotlib)
#   make gds                    the drawn core's GDS from layout/refbuf_core.py (build/gds)
#   make rules                  LU.b and wide-line spaces on the drawn core (layout/rule_check.py)
#   make test                   what CI runs: the measurement tests, then signoff run on each configuration
# signoff (the project's sign-off command) and ngspice 45 must be on the PATH.

CONFIG  ?= signoff/refbuf.toml
BENCH   ?= kick
CORNER  ?= tt
JOBS    ?= 4
CORNERS  = tt,ss_cold,ss_hot,ff_hot
CROSSINGS = ss_cold_bcs,ff_hot_lowv,ff_hot_wcs,ss_hot_bcs
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: all gds rules sim corners crossings plots test measures signoff pending clean
all: gds
	signoff sim $(CONFIG) kick loop --corner tt --out build/make_tt

gds:
	klayout -zz -r layout/refbuf_core.py

rules: gds
	$(PYTHON_EXE) layout/rule_check.py --gate build/gds/refbuf_core.gds refbuf_core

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

plots:
	python3 docs/plots/make_plots.py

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
