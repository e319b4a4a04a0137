# magpie-wake build and checks

PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl layout test wake-tt logic flow signoff plots clean

all: rtl layout

# Controller for co-simulation
rtl:
	$(MAKE) -C rtl all

# Preamplifier and trim DAC layout, GDS in build/layout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/preamp.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	grep '^layout:' build/layout.log
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/extract.log 2>&1 || (tail -20 build/extract.log; exit 1)
	grep '^extract:' build/extract.log
	$(PYTHON) layout/merge.py build/layout/trimdac.flat.spice cells/trimdac.spice build/layout/trimdac.spice
	$(PYTHON) layout/merge.py build/layout/preamp.flat.spice cells/preamp.spice build/layout/preamp.spice

# Measurement and model tests
test: rtl
	$(PYTHON) -m pytest -q tests

# Receiver at one corner
wake-tt: rtl
	signoff sim signoff/wakerx.toml wake --corner $(CORNER) --at cmsel=0.5 --at vppd=0.1

# Controller testbenches, and its place and route with timing and power
logic:
	signoff sim signoff/wakerx.toml logic

flow:
	signoff sim signoff/wakerx.toml flow

# Whole sign-off
signoff: rtl
	signoff run signoff/wakerx.toml

# Datasheet plots: simulations in build/plots, the offset plot from the last signoff run
plots: rtl
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
