# =============================================================================
# Makefile    Build, sign off and test the receiver library
# =============================================================================

CELLS   := $(filter $(basename $(notdir $(wildcard layout/*.py))),$(basename $(notdir $(wildcard schem/*.sch))))
SETUP   := build/.setup
LUMEN   := python3 -m lumen_hyst.cli
SIGNOFF := signoff run signoff/receivers.toml

.PHONY: all setup netlist cells ci-cells views signoff test clean

all: cells signoff

setup: $(SETUP)

$(SETUP): tools/setup.sh pyproject.toml
	bash tools/setup.sh
	@mkdir -p build && touch $@

netlist: $(SETUP)
	$(LUMEN) netlist

# Interactive build: layout, kit DRC and LVS, extraction and LEF of every cell
cells: $(SETUP)
	$(LUMEN) build $(CELLS)

# CI build: DRC and LVS are left to signoff, so each layout is checked once
ci-cells: $(SETUP)
	$(LUMEN) build --views-only $(CELLS)

views:
	mkdir -p lef
	cp build/lef/*.lef lef/

signoff: $(SETUP)
	$(SIGNOFF)
	@echo "signoff/pending:"
	@cat signoff/pending

test: $(SETUP)
	python3 -m pytest -q

clean:
	rm -rf build
