# Set-up and the two top-level jobs. Both targets install what they need first.

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

# ngspice runs at once, for swems and the swems commands that signoff starts; empty means every core
JOBS ?=
export SWEMS_JOBS := $(JOBS)
CARD := cards/nfet_01v8.toml
PFET_CARD := cards/pfet_01v8_hvt.toml

.PHONY: install run test ci-fit ci-cells signoff release clean

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	bash .ci/install-packages
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

run: install
	$(PYTHON) -m swems fit nfet_01v8 1/0.15 --card $(CARD)

# CI refits its sample into copies of the committed cards, so the other geometries stay as committed and signoff
# judges what was just built; the second CI geometry is judged on its committed card against a fresh own reference
ci-fit: install
	mkdir -p build/cards
	cp $(CARD) build/$(CARD)
	cp $(PFET_CARD) build/$(PFET_CARD)
	$(PYTHON) -m swems fit nfet_01v8 1/0.15 --card build/$(CARD)
	$(PYTHON) -m swems switch-fit pfet_01v8_hvt 1/0.15 --card build/$(PFET_CARD)
	$(PYTHON) -m swems reference nfet_g5v0d10v5 0.42/0.5 --benches cs_open,cs_10k,par4,ota5 \
		--reference build/reference/nfet_g5v0d10v5_w0p42_l0p5_ci.csv

# CI's fixed sample of cell arcs (signoff_config.CI_CELL_ARCS), on the switching sets of the cards that ci-fit wrote,
# at the nodes of their committed indexes that the validation points read; --no-fit refuses a set missing from
# a card instead of fitting it, so no card changes on the way to signoff
CI_CELLS := sky130_fd_sc_hd__nor3_2:A_Y sky130_fd_sc_hd__einvp_1:TE_Z_enable
ci-cells: install
	for item in $(CI_CELLS); do \
		$(PYTHON) -m swems cell $${item%%:*} --arcs $${item#*:} --cards build/cards --validation-nodes --no-fit || exit 1; \
	done

signoff: install
	signoff run signoff/swems.toml

# every flavour, geometry and bench of the committed cards, before a release, after the own references that its own
# checks read
# every cell of signoff_config.CELLS, each with all of its arcs on indexes chosen afresh, which swems cell --refine
# writes into cells/CELL.toml; --no-fit, because release.toml judges the switching sets that the committed cards hold
CELLS := sky130_fd_sc_hd__nor3_2 sky130_fd_sc_hd__einvp_1
release: install
	$(PYTHON) -m swems.signoff_config --references
	for cell in $(CELLS); do $(PYTHON) -m swems cell $$cell --refine --no-fit || exit 1; done
	signoff run signoff/release.toml

test: install
	$(PYTHON) -m pytest -q
	$(MAKE) ci-fit
	$(MAKE) ci-cells
	$(MAKE) signoff

clean:
	rm -rf build
