# wangaincell

PYTHON ?= python3
STAMP := build/.installed

.PHONY: all build test signoff design clean

all: build

# Install the package and its test tools once per build folder
$(STAMP): pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build: $(STAMP)
	$(PYTHON) -m wangaincell.build

test: $(STAMP)
	$(PYTHON) -m pytest -v tests

signoff: build
	signoff run signoff/gaincell6.toml

design: $(STAMP)
	$(PYTHON) -m wangaincell.design

clean:
	rm -rf build spec
