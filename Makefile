# elver-ladder: the designer's targets. Run from the project's root.
#   make dac CORNER=ss_1v7_m40   code sweep, settling and loop gain at one corner (main job)
#   make test                    known-answer tests, then the whole sign-off runs
#   make layout extract          the ladder drawn (gdstk) and extracted (Magic), build/
PYTHON ?= python3
CORNER ?= tt_1v8_27
L ?=
CONFIG = signoff/elver.toml
comma := ,
space := $(subst ,, )
# the Python packages the project imports (elver/*.py, layout/, tests/)
PY_PACKAGES = pytest numpy matplotlib gdstk

.PHONY: deps tables ladder-sweep dac test layout extract convergence crossings model datasheet clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PY_PACKAGES)

tables: deps
	$(PYTHON) -m elver.tables

# make ladder-sweep L=4: one unit length; without L, the whole sweep and its plot
ladder-sweep: deps
	$(PYTHON) -m elver.ladder_sweep $(if $(L),--L $(L),--all)

# one corner through signoff sim: transfer (no mismatch samples), settling, buffer and bias loops.
# signoff sim exits 1 on a missed row; every bench still runs (the leading -), and the summary
# fails when a bench left no figure.
dac: deps layout
	-signoff sim $(CONFIG) transfer --corner $(CORNER) --samples 0
	-signoff sim $(CONFIG) settling --corner $(CORNER) --samples 0
	-signoff sim $(CONFIG) bufloop --corner $(CORNER) --samples 0
	-signoff sim $(CONFIG) biasloop --corner $(CORNER) --samples 0
	$(PYTHON) -m elver.summary $(CORNER)

# both configurations: the whole DAC (with the drawn ladder) and the ladder alone
test: deps layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	signoff run signoff/ladder.toml
	@echo "--- signoff/pending (open items, each with its reason) ---"
	@cat signoff/pending

# the benches that judge INL, DNL, an offset or an output level, at reltol 1e-5 and 1e-6
JUDGING = transfer settling startup
convergence: deps
	-signoff sim $(CONFIG) $(JUDGING) --corner $(CORNER) --samples 0 --out build/convergence/reltol_1e-5
	-signoff sim $(CONFIG) $(JUDGING) --corner $(CORNER) --samples 0 -D reltol=1e-6 --out build/convergence/reltol_1e-6
	$(PYTHON) -m elver.convergence build/convergence/reltol_1e-5 build/convergence/reltol_1e-6

# each block's shortest bench once at the crossings beyond the five corners (outside CI);
# doc/crossings.md keeps the table
CROSSINGS = ss_1v9_m40 ff_1v7_125 ff_1v7_m40 ss_lowrc_1v7_m40 ss_lowrc_1v7_125 ff_highrc_1v7_m40 ff_highrc_1v7_125
SHORTEST = driver biasloop bufloop transfer startup
crossings: deps
	mkdir -p build
	-signoff sim benches/crossings.toml $(SHORTEST) --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 --out build/crossings 2>&1 | tee build/crossings.log
	$(PYTHON) -m elver.crossings build/crossings.log

# the ladder's layout (GDS under build/, never committed) and its picture
layout: deps
	$(PYTHON) layout/ladder.py --gds build/gds/elver_ladder.gds --png doc/plots/ladder_layout.png

# the ladder's extracted netlist with wire resistance, build/extracted/elver_ladder.spice
extract: layout
	signoff extract signoff/ladder.toml elver_ladder

model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
