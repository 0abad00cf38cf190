# Set-up and the two top-level jobs. Both targets install what they need first.

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

.PHONY: install run test ci-fit signoff clean

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	bash .ci/install-packages
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

run: install
	$(PYTHON) -m swems fit nfet_01v8 1/0.15

# CI refits its sample into build/, so signoff judges what was just built
ci-fit: install
	$(PYTHON) -m swems fit nfet_01v8 1/0.15 --card build/cards/nfet_01v8.toml

signoff: install
	signoff run signoff/swems.toml

test: install
	$(PYTHON) -m pytest -q
	$(MAKE) ci-fit
	$(MAKE) signoff

clean:
	rm -rf build
