PYTHON ?= python3
CONFIG := signoff/yarrow_hv.toml
SOURCES := rules/sg13g2_hv.toml cells/library.toml $(wildcard cdl/*.cdl) $(wildcard yarrow_deck/*.py)

.PHONY: all install cells views test sizing clean

all: cells

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --no-warn-script-location --root-user-action=ignore -e '.[test]'
	mkdir -p build && touch $@

cells: build/.cells

build/.cells: build/.installed $(SOURCES)
	$(PYTHON) -m yarrow_deck cells --rules rules/sg13g2_hv.toml --out build
	touch $@

# copy the rebuilt views over the committed ones after a deliberate change
views: build/.cells
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test: build/.cells
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; echo "pytest: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; echo "signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

# schematic sweep behind the inverter's pmos width (doc/template.rst)
sizing:
	mkdir -p build/sizing
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/
	cd build/sizing && PDK=ihp-sg13g2 ngspice -b ../../benches/inv_sizing.sp

clean:
	rm -rf build
