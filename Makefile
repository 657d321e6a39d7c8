PYTHON ?= python3
CELLS_BUILT := build/cells build/gds build/lef build/verilog

.PHONY: all views schematics layouts lef verilog update block signoff datasheets test clean

all: views block signoff

# VIEWS
views: schematics layouts lef verilog

schematics:
	$(PYTHON) -m mcml.schematics build/cells

layouts:
	$(PYTHON) -m mcml.layouts build/gds

lef: layouts
	$(PYTHON) -m mcml.lef build/gds build/lef

verilog:
	$(PYTHON) -m mcml.verilog build/verilog

# Copies the generated views over the committed ones; signoff's rebuilt check compares them.
update: views
	cp build/cells/*.spice cells/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# ROUTED LIBRARY BLOCK
block: lef
	$(MAKE) -C blocks/libtest

# SIGN-OFF
signoff:
	signoff run signoff/mcml.toml

# Datasheets take their figures from the last full run of signoff.
datasheets:
	$(PYTHON) -m mcml.datasheet signoff/mcml.toml doc/cells

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
