# Pomna: the two commands that a fresh machine needs are `make signoff` and `make test`.
# Both set up the Python environment (build/venv) from requirements.txt first.
#   make test                  unit tests of the product's Python code (pytest)
#   make signoff               signoff run on every configuration in signoff/
#   make sim BENCH=ac CORNER=tt   one bench at one corner, while designing
#   make op CORNER=ss_hot      the operating-point table of DR-2, DR-3 and DR-7

VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

BENCH   ?= ac
CORNER  ?= tt
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: venv test signoff sim op clean

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff: venv
	@status=0; for c in $(RUNS); do echo "== signoff run $$c"; \
	  signoff run $$c || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

sim: venv
	signoff sim signoff/pomna.toml $(BENCH) --corner $(CORNER)

op: venv
	signoff sim signoff/pomna.toml op --corner $(CORNER) --schematic

clean:
	rm -rf build
