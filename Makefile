# Set-up and the two top-level jobs. Both targets install what they need first.

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

# ngspice runs at once, for swems and the swems commands that signoff starts; empty means every core
JOBS ?=
export SWEMS_JOBS := $(JOBS)
CARD := cards/nfet_01v8.toml

.PHONY: install run test ci-fit signoff release clean

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	bash .ci/install-packages
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

run: install
	$(PYTHON) -m swems fit nfet_01v8 1/0.15 --card $(CARD)

# CI refits its sample into a copy of the committed card, so the other geometries stay as committed and signoff
# judges what was just built
ci-fit: install
	mkdir -p build/cards
	cp $(CARD) build/$(CARD)
	$(PYTHON) -m swems fit nfet_01v8 1/0.15 --card build/$(CARD)

signoff: install
	signoff run signoff/swems.toml

# every flavour, geometry and bench of the committed cards, before a release; about 40 minutes on 8 cores
release: install
	signoff run signoff/release.toml

test: install
	$(PYTHON) -m pytest -q
	$(MAKE) ci-fit
	$(MAKE) signoff

clean:
	rm -rf build
