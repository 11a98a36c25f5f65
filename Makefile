# Pomna: the two commands that a fresh machine needs are `make signoff` and `make test`.
# Both set up the Python environment (build/venv) from requirements.txt first.
#   make test                  unit tests of the product's Python code (pytest)
#   make signoff               signoff run on every configuration in signoff/
#   make sim BENCH=ac CORNER=tt   one bench at one corner, while designing
#   make op CORNER=ss_hot      the operating-point table of DR-2, DR-3 and DR-7
#   make layout                the drawn blocks' GDS into build/layout/, from layout/*.py
#   make wide-space            the kit's wide-line space rules (M1.e, M1.f, Mn.e, Mn.f) on
#                              every drawn block: the sign-off command's run of the kit's
#                              deck passes them unchecked; make signoff runs this too
#   make layout-png            the layout pictures docs/layout_*.png (committed) from the GDS
#   make schematic-runs        the ac, noise and trim benches on the schematic (run R2 of the
#                              datasheet), into build/signoff/pomna.sim.BENCH/
#   make plots                 the datasheet's plots docs/plot_*.png from the last make signoff
#   make datasheet             the datasheet's generated tables and the README's results
#                              table from the last make signoff (R1) and make
#                              schematic-runs (R2), and the plots
#   make trim-mismatch         design review R-19, too long for CI (never run by make signoff
#                              or make test): the trimmc bench on 100 fixed-seed mismatch
#                              samples at each corner and the spread bench's nominal at tt,
#                              into build/signoff/pomna.tm.*; pomna.mismatch prints each
#                              corner's share trimmed inside the 1.0 dB window, its rejects
#                              and failed samples, and the stack current's spread
#   make ip1db-check           design review R-16, too long for CI (never run by make signoff
#                              or make test): the model's input 1 dB compression against one
#                              stepped transient of the whole extracted IP at each corner
#                              (bench ip1dbcheck), into build/signoff/pomna.ip1dbcheck.CORNER/;
#                              make -j5 ip1db-check runs the five corners at once

VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

BENCH   ?= ac
CORNER  ?= tt
CONFIGS := $(wildcard signoff/*.toml)
# one klayout.db script a drawn block; png.py draws the pictures, kit.py holds the layers,
# via rules and drawing steps that the balun and gain-switch scripts share, wide_space.py
# checks the wide-line space rules
LAYOUTS := $(filter-out layout/png.py layout/kit.py layout/wide_space.py,$(wildcard layout/*.py))
BLOCKS  := $(patsubst layout/%.py,%,$(LAYOUTS))
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: venv test signoff sim op layout wide-space layout-png schematic-runs plots datasheet clean \
	ip1db-check $(IP1DB_RUNS) trim-mismatch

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

# the wide-line space rules on every drawn block; status=1 on a violation
WIDE_SPACE = for b in $(BLOCKS); do echo "== wide-space $$b"; \
	  $(KLAYOUT_RUN) -rd gds=build/layout/$$b.gds -r layout/wide_space.py || status=1; done

wide-space: layout
	@status=0; $(WIDE_SPACE); exit $$status

signoff: venv layout
	@status=0; $(WIDE_SPACE); \
	for c in $(RUNS); do echo "== signoff run $$c"; \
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

# R-16: one signoff sim of bench ip1dbcheck a corner, then the table of the five
IP1DB_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
IP1DB_RUNS := $(addprefix ip1db-check-,$(IP1DB_CORNERS))
ip1db-check: $(IP1DB_RUNS)
	@printf '%-8s %18s %18s %14s\n' corner "whole IP (dBm)" "model (dBm)" "model - IP (dB)"
	@for c in $(IP1DB_CORNERS); do \
	  log=build/signoff/pomna.ip1dbcheck.$$c/spec/ip1dbcheck/$$c/command.log; \
	  awk -v c=$$c -v f=$$log -F ' = ' '$$1 == "ip_ip1db_dbm" {w = $$2} \
	    $$1 == "ip1db_dbm" {m = $$2} $$1 == "ip1db_error_db" {d = $$2} \
	    END {if (w == "" || m == "" || d == "") {print f ": no ip1db figures" > "/dev/stderr"; \
	    exit 1} printf "%-8s %18.2f %18.2f %+14.2f\n", c, w, m, d}' $$log || exit 1; done

$(IP1DB_RUNS): ip1db-check-%: venv layout
	signoff sim signoff/pomna.toml ip1dbcheck --corner $* --out build/signoff/pomna.ip1dbcheck.$*

clean:
	rm -rf build

# R-19: 100 samples a corner through the tester's procedure (the trimmc bench); a corner
# whose samples failed still goes on, and pomna.mismatch counts each failed sample
TM_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
TM_SAMPLES := 100
trim-mismatch: venv layout
	signoff sim signoff/pomna.toml spread --corner tt --out build/signoff/pomna.tm.spread
	@for c in $(TM_CORNERS); do \
	  signoff sim signoff/pomna.toml trimmc --corner $$c --samples $(TM_SAMPLES) -j 8 \
	    --out build/signoff/pomna.tm.$$c || echo "== trimmc $$c: some samples failed (counted below)"; \
	done
	$(PY) -m pomna.mismatch --nominal build/signoff/pomna.tm.spread --samples $(TM_SAMPLES) \
	  $(addprefix build/signoff/pomna.tm.,$(TM_CORNERS))
