PYTHON ?= python3
CONFIG := signoff/yarrow_hv.toml
DECK_SOURCES := decks/hardening.drc yarrow_deck/hardening.py pairs/dice_sync.toml rules/sg13g2_hv.toml
SOURCES := rules/sg13g2_hv.toml $(wildcard cells/*.toml) $(wildcard cdl/*.cdl) \
	$(filter-out $(DECK_SOURCES) yarrow_deck/spacing.py,$(wildcard yarrow_deck/*.py))

.PHONY: all install cells extract lib views test sizing clean hardening
.DELETE_ON_ERROR:

# a step with its wall time
timed = start=$$(date +%s); $(1); status=$$?; echo "$(2): $$(( $$(date +%s) - start )) s"; exit $$status

all: lib block hardening

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --no-warn-script-location --root-user-action=ignore -e '.[test]'
	mkdir -p build && touch $@

cells: build/.cells

build/.cells: build/.installed $(SOURCES)
	$(PYTHON) -m yarrow_deck cells --rules rules/sg13g2_hv.toml --out build
	touch $@

extract: build/.extracted

build/.extracted: build/.cells $(CONFIG)
	@$(call timed,signoff extract $(CONFIG),signoff extract)
	touch $@

# liberty at every corner, and the verilog specify blocks from the typical one
lib: build/.lib

build/.lib: build/.extracted cells/characterisation.toml signoff/yarrow_hv.limits.toml $(wildcard yarrow_deck/characterise/*.py)
	@$(call timed,$(PYTHON) -m yarrow_deck.characterise,characterisation)
	touch $@

# copy the rebuilt views over the committed ones after a deliberate change
views: build/.lib
	cp build/lef/*.lef lef/
	mkdir -p lib && cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# datasheet tables from the committed views, and the spec values of a green signoff run for them
.PHONY: datasheets spec-values

datasheets:
	$(PYTHON) -m yarrow_deck.datasheet

spec-values:
	$(PYTHON) -m yarrow_deck.datasheet --take-spec build/signoff/yarrow_hv

# the hardening deck on the check rows and on the routed block
hardening: build/hard_rows.json build/hard_block.json

build/hard_rows.json: build/.cells $(DECK_SOURCES)
	@$(call timed,$(PYTHON) -m yarrow_deck drc build/rows.gds --deck hardening --report $@,hardening deck on the check rows)

build/hard_block.json: build/block/6_final.gds $(DECK_SOURCES)
	@$(call timed,$(PYTHON) -m yarrow_deck drc $< --deck hardening --report $@,hardening deck on the routed block)

test: build/.lib build/block/6_final.gds build/block/sta_typ.txt build/hard_rows.json build/hard_block.json
	rm -f build/second_simulation.txt
	@$(call timed,$(PYTHON) -m pytest -q -rx tests,pytest)
	@echo "second simulations, ngspice time by corner:" && cat build/second_simulation.txt
	@$(call timed,signoff run $(CONFIG),signoff run)

# schematic sweep behind the inverter's pmos width (doc/template.rst)
sizing:
	mkdir -p build/sizing
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/
	cd build/sizing && PDK=ihp-sg13g2 ngspice -b ../../benches/inv_sizing.sp

# routed block (doc/block.rst)
.PHONY: block

FLOW_HOME ?= /opt/orfs/flow
BLOCK_PLATFORM := build/platform/yarrow_hv
BLOCK_LIBERTY := lib/yarrow_hv_typ.lib
BLOCK_RESULTS := build/block/results/yarrow_hv/yarrow_block/base
BLOCK_SOURCES := $(wildcard flow/block/*) $(wildcard flow/platform/*) $(wildcard lef/*.lef) $(BLOCK_LIBERTY)

# tapcell spaces inner-row taps by twice its distance, rounded down to whole tap widths, so the
# distance is the least that leaves the widest tapless cell room between two taps; a cell wider
# than the tapless cap is placed as the composed cells are, with a tap at each end
BLOCK_TEMPLATE := from pathlib import Path; from yarrow_deck import cells, rules, template; \
	t = template.derive(rules.load("rules/sg13g2_hv.toml")); \
	wide = lambda c: float(Path(f"lef/{c.name}.lef").read_text().split(" SIZE ")[1].split()[0]) * 1000 > t.tapless_sites * t.site; \
	composed = ",".join(c.name for c in cells.library(Path("cells/library.toml")) if c.kind == "composed" or (c.kind != "fill" and c.kind != "tap" and wide(c))); \
	print(f"TAP_DISTANCE={t.tapcell_distance() / 1000:g} RAIL_WIDTH={t.rail / 1000:g} COMPOSED_CELLS={composed}")

block: build/block/6_final.gds build/block/sta_typ.txt

build/block/6_final.gds: build/.cells $(BLOCK_SOURCES)
	rm -rf $(BLOCK_PLATFORM) build/block
	mkdir -p $(BLOCK_PLATFORM)/lef $(BLOCK_PLATFORM)/lib $(BLOCK_PLATFORM)/gds build/block
	cp $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef lef/*.lef $(BLOCK_PLATFORM)/lef/
	cp $(BLOCK_LIBERTY) $(BLOCK_PLATFORM)/lib/
	# the library GDS holds each cell once; a composed cell's own file repeats its parts
	cp build/cells.gds $(BLOCK_PLATFORM)/gds/
	cp $(addprefix $(FLOW_HOME)/platforms/ihp-sg13g2/,sg13g2.lyt sg13g2.lyp sg13g2.map setRC.tcl rcx_patterns.rules) $(BLOCK_PLATFORM)/
	cp flow/platform/config.mk flow/platform/*.tcl $(BLOCK_PLATFORM)/
	values=$$($(PYTHON) -c '$(BLOCK_TEMPLATE)') && start=$$(date +%s) && \
	$(MAKE) -f $(FLOW_HOME)/Makefile finish FLOW_HOME=$(FLOW_HOME) \
		DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk PLATFORM_DIR=$(CURDIR)/$(BLOCK_PLATFORM) \
		WORK_HOME=$(CURDIR)/build/block NUM_CORES=$$(nproc) OR_SEED=7 $$values && \
	echo "routed block: $$(( $$(date +%s) - start )) s"
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

# setup and hold slack of the routed block at typ, from OpenSTA on its extracted parasitics
build/block/sta_typ.txt: build/block/6_final.gds flow/block/sta.tcl $(BLOCK_LIBERTY)
	LIBERTY=$(BLOCK_LIBERTY) NETLIST=$(BLOCK_RESULTS)/6_final.v SDC=$(BLOCK_RESULTS)/6_final.sdc \
		SPEF=$(BLOCK_RESULTS)/6_final.spef sta -no_init -no_splash -exit flow/block/sta.tcl > $@.part
	mv $@.part $@

clean:
	rm -rf build
