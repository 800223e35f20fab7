# wangaincell

# Every Python step runs in a virtual environment of its own, because a system Python may refuse
# package installs (externally managed)
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
STAMP := build/.installed

.PHONY: all build test signoff design common op matching clean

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

# Operating points of the schematic at every corner, read by design.py
op:
	echo "# written by make op from signoff sim signoff/gaincell6.toml op --schematic; do not edit" > benches/op.txt.new
	signoff sim signoff/gaincell6.toml op --schematic | grep '^op ' >> benches/op.txt.new
	mv benches/op.txt.new benches/op.txt

clean:
	rm -rf build spec
