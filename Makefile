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
# judges what was just built; the second CI geometry is judged on its committed card against a fresh own reference
ci-fit: install
	mkdir -p build/cards
	cp $(CARD) build/$(CARD)
	$(PYTHON) -m swems fit nfet_01v8 1/0.15 --card build/$(CARD)
	$(PYTHON) -m swems reference nfet_g5v0d10v5 0.42/0.5

signoff: install
	signoff run signoff/swems.toml

# every flavour, geometry and bench of the committed cards, before a release, after the own references that its own
# checks read
release: install
	$(PYTHON) -m swems.signoff_config --references
	signoff run signoff/release.toml

test: install
	$(PYTHON) -m pytest -q
	$(MAKE) ci-fit
	$(MAKE) signoff

clean:
	rm -rf build
