# wangaincell

# Every Python step runs in a virtual environment of its own, because a system Python may refuse
# package installs (externally managed)
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
STAMP := build/.installed

.PHONY: all build test signoff design common op loop gain matching clean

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

# Operating points of the schematic at every corner and code, read by design.py
op:
	echo "# written by make op from signoff sim signoff/gaincell6.toml op --schematic --at code=0,1,2,3,4; do not edit" > benches/op.txt.new
	signoff sim signoff/gaincell6.toml op --schematic --at code=0,1,2,3,4 | grep '^op ' >> benches/op.txt.new
	mv benches/op.txt.new benches/op.txt

# Loop gain of the schematic at every corner, read by design.py
loop:
	echo "# written by make loop from signoff sim signoff/gaincell6.toml loop --schematic; do not edit" > benches/loop.txt.new
	signoff sim signoff/gaincell6.toml loop --schematic | grep '^loop ' >> benches/loop.txt.new
	mv benches/loop.txt.new benches/loop.txt

# Gain of the schematic at every code at the typical corner, against which the gain equation is tested
gain:
	echo "# written by make gain from signoff sim signoff/gaincell6.toml ac --schematic --corner tt; do not edit" > benches/ac_tt.txt.new
	signoff sim signoff/gaincell6.toml ac --schematic --corner tt | grep '^ac tt cload=2e-13' >> benches/ac_tt.txt.new
	mv benches/ac_tt.txt.new benches/ac_tt.txt

clean:
	rm -rf build spec
