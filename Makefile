BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy control scikit-rf cocotb matplotlib pytest
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache

.PHONY: setup lane test signoff ci tables channel sweeps corners-crossed clean

setup: $(VENV)/.done

$(VENV)/.done:
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet $(PACKAGES)
	touch $@

lane: setup
	$(PYTHON) benches/lane.py --corner tt --out build/lane/tt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/cahringcdr.toml

ci:
	bash .ci/run

tables: setup
	$(PYTHON) tables/generate.py

channel: setup
	$(PYTHON) channel/generate.py

sweeps: setup
	$(PYTHON) benches/sweeps.py --out runs/sweeps

clean:
	rm -rf build
