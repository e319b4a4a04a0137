# magpie-wake build and checks

PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl test wake-tt signoff clean

all: rtl

# Controller for co-simulation
rtl:
	$(MAKE) -C rtl all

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
