# wangaincell

# Every Python step runs in a virtual environment of its own, because a system Python may refuse
# package installs (externally managed)
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
STAMP := build/.installed

.PHONY: all build test signoff design common op loop gain matching budget clean

all: build

# Install the package and its test tools once per build folder
$(STAMP): pyproject.toml
	mkdir -p build
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build: $(STAMP)
	$(PYTHON) -m wangaincell.build

test: $(STAMP)
	$(PYTHON) -m pytest -v tests

signoff: build
	signoff run signoff/gaincell6.toml

# Centroids and dummies of the built primitives
MATCHED := ccpair_m3 rstring_half mirror_m1 mimbank_d3

matching: $(STAMP)
	@status=0; for cell in $(MATCHED); do \
	    $(PYTHON) -m wangaincell.checks.matching build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

design: $(STAMP)
	$(PYTHON) -m wangaincell.design

# Bench constants, generated from design.py
common: $(STAMP)
	$(PYTHON) -m wangaincell.design --common benches/common.inc

# Bench runs on the schematic, one printout line per run. signoff sim cuts its own lines
# short, so wangaincell.printout reads every figure from the run folders. Each printout is
# written beside its target first so that a failed run leaves the last one in place.
SIM_CORES ?= 1
SIM := signoff sim -j $(SIM_CORES) signoff/gaincell6.toml
RUNS := build/signoff/gaincell6.sim
PRINTOUT := $(PYTHON) -m wangaincell.printout

# Operating points of the schematic at every corner and code, read by design.py
op: $(STAMP)
	$(SIM) op --schematic --at code=0,1,2,3,4
	echo "# written by make op from signoff sim signoff/gaincell6.toml op --schematic --at code=0,1,2,3,4 and python -m wangaincell.printout; do not edit" > benches/op.txt.new
	$(PRINTOUT) op $(RUNS).op/spec/op >> benches/op.txt.new || { rm -f benches/op.txt.new; exit 1; }
	mv benches/op.txt.new benches/op.txt

# Loop gain of the schematic at every corner, read by design.py
loop: $(STAMP)
	$(SIM) loop --schematic
	echo "# written by make loop from signoff sim signoff/gaincell6.toml loop --schematic and python -m wangaincell.printout; do not edit" > benches/loop.txt.new
	$(PRINTOUT) loop $(RUNS).loop/spec/loop >> benches/loop.txt.new || { rm -f benches/loop.txt.new; exit 1; }
	mv benches/loop.txt.new benches/loop.txt

# Gain of the schematic at every code at the typical corner, against which the gain equation is tested
gain: $(STAMP)
	$(SIM) ac --schematic --corner tt
	echo "# written by make gain from signoff sim signoff/gaincell6.toml ac --schematic --corner tt and python -m wangaincell.printout --only cload=2e-13; do not edit" > benches/ac_tt.txt.new
	$(PRINTOUT) ac $(RUNS).ac/spec/ac --only cload=2e-13 >> benches/ac_tt.txt.new || { rm -f benches/ac_tt.txt.new; exit 1; }
	mv benches/ac_tt.txt.new benches/ac_tt.txt

# Gain and step response of the schematic with the layout's wiring budget added, at every
# corner and code. signoff sim exits 1 when a row is missed, and the printout must still be
# made then, so only a higher exit stops the target. The printout refuses a run whose log
# holds an ngspice error.
BUDGET_RUNS := build/signoff/budget.sim.ac+step
BUDGET_TXT := build/budget/budget.txt

budget: $(STAMP)
	$(PYTHON) -m wangaincell.budget
	signoff sim -j $(SIM_CORES) signoff/budget.toml ac step --schematic; status=$$?; [ $$status -le 1 ] || exit $$status
	echo "# written by make budget from signoff sim signoff/budget.toml ac step --schematic and python -m wangaincell.printout; do not edit" > $(BUDGET_TXT).new
	$(PRINTOUT) ac $(BUDGET_RUNS)/spec/ac >> $(BUDGET_TXT).new || { rm -f $(BUDGET_TXT).new; exit 1; }
	$(PRINTOUT) step $(BUDGET_RUNS)/spec/step >> $(BUDGET_TXT).new || { rm -f $(BUDGET_TXT).new; exit 1; }
	mv $(BUDGET_TXT).new $(BUDGET_TXT)
	cat $(BUDGET_TXT)

clean:
	rm -rf build spec
