# Pomna: the two commands that a fresh machine needs are `make signoff` and `make test`.
# Both set up the Python environment (build/venv) from requirements.txt first.
#   make test                  unit tests of the product's Python code (pytest)
#   make signoff               signoff run on every configuration in signoff/
#   make sim BENCH=ac CORNER=tt   one bench at one corner, while designing
#   make op CORNER=ss_hot      the operating-point table of DR-2, DR-3 and DR-7
#   make layout                the drawn blocks' GDS into build/layout/, from layout/*.py
#   make layout-png            the layout pictures docs/layout_*.png (committed) from the GDS
#   make schematic-runs        the ac, noise and trim benches on the schematic (run R2 of the
#                              datasheet), into build/signoff/pomna.sim.BENCH/
#   make plots                 the datasheet's plots docs/plot_*.png from the last make signoff
#   make datasheet             the datasheet's generated tables and the README's results
#                              table from the last make signoff (R1) and make
#                              schematic-runs (R2), and the plots

VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

BENCH   ?= ac
CORNER  ?= tt
CONFIGS := $(wildcard signoff/*.toml)
# one klayout.db script a drawn block; png.py draws the pictures, kit.py holds the layers,
# via rules and drawing steps that the balun and gain-switch scripts share
LAYOUTS := $(filter-out layout/png.py layout/kit.py,$(wildcard layout/*.py))
BLOCKS  := $(patsubst layout/%.py,%,$(LAYOUTS))
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: venv test signoff sim op layout layout-png schematic-runs plots datasheet clean

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q -p no:cacheprovider tests

# every GDS is drawn again from its script on every call: CI builds from source
layout:
	@mkdir -p build/layout
	@for b in $(BLOCKS); do echo "== layout $$b"; rm -f build/layout/$$b.gds; \
	  $(KLAYOUT_RUN) -r layout/$$b.py || exit 1; \
	  test -s build/layout/$$b.gds || { echo "layout/$$b.py wrote no build/layout/$$b.gds"; exit 1; }; \
	done

layout-png: layout
	@for b in $(BLOCKS); do \
	  $(KLAYOUT_RUN) -r layout/png.py -rd gds=build/layout/$$b.gds -rd png=docs/layout_$$b.png \
	  || exit 1; done

signoff: venv layout
	@status=0; for c in $(RUNS); do echo "== signoff run $$c"; \
	  signoff run $$c || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

sim: venv layout
	signoff sim signoff/pomna.toml $(BENCH) --corner $(CORNER)

op: venv layout
	signoff sim signoff/pomna.toml op --corner $(CORNER) --schematic

SCHEMATIC_BENCHES := ac noise trim
schematic-runs: venv layout
	@for b in $(SCHEMATIC_BENCHES); do echo "== schematic $$b"; \
	  signoff sim signoff/pomna.toml $$b --schematic --samples 0 -j 4 || exit 1; done

plots: venv
	$(PY) -m pomna.plots build/signoff/pomna docs

datasheet: venv plots
	$(PY) -m pomna.sheet --run build/signoff/pomna --label "R1 (section 10)" \
	  $(foreach b,$(SCHEMATIC_BENCHES),--schematic build/signoff/pomna.sim.$(b)) \
	  --schematic-label "R2 (section 10)" docs/datasheet.md
	$(PY) -m pomna.sheet --run build/signoff/pomna --label "R1 (the datasheet, section 10)" \
	  --sections rows README.md

clean:
	rm -rf build
