PYTHON ?= python3
DESCRIPTIONS := $(wildcard cells/*/*.toml)
LAYOUTS := $(patsubst cells/%.toml,build/%.gds,$(DESCRIPTIONS))
SOURCES := $(wildcard baytiler/*.py baytiler/kits/*.toml)
CONFIGS := signoff/qfg_ota_sky130.toml signoff/qfg_ota_ihp.toml

# Blocks are netlisted for the kits whose cells they use are all drawn.
BLOCK_KITS := sky130A ihp-sg13g2
BLOCKS := $(foreach kit,$(BLOCK_KITS),build/$(kit)/qfg_ota.spice)

.PHONY: all cells views test pytest check-layout signoff gmid

all: cells

cells: $(LAYOUTS) $(BLOCKS)

build/%.gds: cells/%.toml $(SOURCES)
	$(PYTHON) -m baytiler build $< --out build

build/%/qfg_ota.spice: blocks/qfg_ota/qfg_ota.toml $(LAYOUTS) $(SOURCES)
	$(PYTHON) -m baytiler block $< --kit $* --out build

# Copy the rebuilt SPICE and pin views over the committed ones.
views: cells
	for gds in $(LAYOUTS); do \
		base=$${gds%.gds}; view=views/$${base#build/}; \
		cp $$base.spice $$view.spice; cp $$base.json $$view.json; \
	done
	for netlist in $(BLOCKS); do cp $$netlist views/$${netlist#build/}; done

pytest: cells
	$(PYTHON) -m pytest -q tests

# Our centroid, edge-dummy and guard-ring checks on every drawn array.
check-layout: cells
	status=0; for gds in $(LAYOUTS); do \
		kit=$${gds#build/}; kit=$${kit%%/*}; \
		$(PYTHON) -m baytiler check $$gds --kit $$kit || status=1; \
	done; exit $$status

signoff: cells
	@echo "== signoff/pending"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest check-layout signoff

# Reruns the gm/ID sweeps and rewrites sizing/gmid/*.csv. It takes minutes
# of ngspice, so test leaves it out.
gmid:
	$(PYTHON) sizing/gmid/run.py
