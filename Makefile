# magpie-wake build and checks

PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl layout test wake-tt signoff clean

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

# Measurement and model tests
test: rtl
	$(PYTHON) -m pytest -q tests

# Receiver at one corner
wake-tt: rtl
	signoff sim signoff/wakerx.toml wake --corner $(CORNER) --at cmsel=0.5 --at vppd=0.1

# Whole sign-off
signoff: rtl
	signoff run signoff/wakerx.toml

clean:
	rm -rf build
