# =============================================================================
# Makefile    Build, sign off and test the receiver library
# =============================================================================

CELLS   := $(filter $(basename $(notdir $(wildcard layout/*.py))),$(basename $(notdir $(wildcard schem/*.sch))))
SETUP   := build/.setup
LUMEN   := python3 -m lumen_hyst.cli
CONFIGS := signoff/receivers.toml signoff/out_core.toml

.PHONY: all setup netlist cells ci-cells characterise views signoff test clean

all: cells characterise signoff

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

# Liberty and Verilog from the netlists that signoff extracts from the layouts;
# out_core's fastest transition follows the receivers' fastest edge into it
characterise: $(SETUP)
	signoff extract signoff/receivers.toml
	signoff extract signoff/out_core.toml
	$(LUMEN) characterise
	$(LUMEN) edges
	$(LUMEN) characterise --config signoff/out_core.toml

views:
	mkdir -p lef verilog
	cp build/lef/*.lef lef/
	rm -rf lib
	cp -r build/lib lib
	cp build/verilog/*.v verilog/

signoff: $(SETUP)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: $(SETUP)
	python3 -m pytest -q

clean:
	rm -rf build
