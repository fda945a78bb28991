# =============================================================================
# Makefile    Build, sign off and test the receiver library
# =============================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python
LUMEN   := $(PYTHON) -m lumen_hyst.cli
SETUP   := $(VENV)/.installed
LIBRARY := signoff/receivers.toml signoff/out_core.toml
CONFIGS := $(LIBRARY) signoff/ring_segment.toml
JOBS    ?= $(shell nproc)

# The cells of the configurations, so that a new receiver is listed once, and
# the ring segment, which places them
CELLS    = $(shell python3 -m lumen_hyst.cells)

# Benches and fault builds that signoff starts find the clone's own package
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONUNBUFFERED := 1

ifeq ($(shell echo '$(JOBS)' | grep -xE '[1-9][0-9]*'),)
$(error JOBS must be a whole number of 1 or more, not '$(JOBS)')
endif

.PHONY: all setup netlist cells ci-cells characterise views signoff sweep sweep-ci compare compare-ci \
        datasheets datasheet-check junctions test clean

# Each layout is checked once, inside signoff run, as in CI
all: ci-cells characterise sweep-ci compare-ci signoff datasheet-check

setup: $(SETUP)

$(SETUP): tools/setup.sh pyproject.toml
	bash tools/setup.sh
	@touch $@

netlist: $(SETUP)
	$(LUMEN) netlist

# Interactive build: layout, kit DRC and LVS, extraction and LEF of every cell
cells: $(SETUP)
	$(LUMEN) build --jobs $(JOBS) $(CELLS)

# Layout, extraction and LEF only; DRC and LVS are left to signoff
ci-cells: $(SETUP)
	$(LUMEN) build --jobs $(JOBS) --views-only $(CELLS)

# Liberty and Verilog from the netlists that signoff extracts from the layouts;
# out_core's fastest transition follows the receivers' fastest edge into it
characterise: $(SETUP)
	signoff extract signoff/receivers.toml
	signoff extract signoff/out_core.toml
	$(LUMEN) characterise --jobs $(JOBS)
	$(LUMEN) edges --jobs $(JOBS)
	$(LUMEN) characterise --jobs $(JOBS) --config signoff/out_core.toml

views: $(SETUP)
	$(LUMEN) views $(LIBRARY)

signoff: $(SETUP)
	tools/signoff.sh $(CONFIGS)

# Al-Sarawi sizing sweep over the paper's alpha1 range, outside CI
SWEEP_ALPHAS := --alpha2 1.41 --alpha3 2 --corner typ --temp 27

sweep: $(SETUP)
	$(LUMEN) sweep st_alsarawi --alpha1 0.15:1.3 $(SWEEP_ALPHAS) --points 12 --jobs $(JOBS)

# Three drawn points and one whose M2 is past the finger limit
sweep-ci: $(SETUP)
	$(LUMEN) sweep st_alsarawi --alpha1 0.2:3.0 $(SWEEP_ALPHAS) --points 4 --jobs $(JOBS) --out build/sweep/ci
	$(LUMEN) sweep check build/sweep/ci/st_alsarawi.csv --drawn 3 --illegal 1

# Full comparison table outside CI; it feeds the datasheets
compare: $(SETUP)
	$(LUMEN) compare --corners typ,slow --temps -40,27,125 --runs 10 --jobs $(JOBS)

# One point per row of the table
compare-ci: $(SETUP)
	$(LUMEN) compare --corners typ --temps 27 --runs 6 --jobs $(JOBS) --out build/compare/ci

# The datasheets' typ and 27 C figures against compare-ci, and the ring cells'
# figures against the sign-off run
datasheet-check: $(SETUP)
	$(LUMEN) datasheet check build/compare/ci/compare.csv --signoff build/signoff

# From the full table and the last sign-off run; the ring cells' from sign-off alone
datasheets: $(SETUP)
	$(LUMEN) datasheet $(shell python3 -m lumen_hyst.cells --drawn)

# The junction row's schematic, after the ring segment or a ring cell changes
junctions: $(SETUP)
	$(LUMEN) junctions schematic

test: $(SETUP)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
