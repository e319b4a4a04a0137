# Controller simulation build
# Run from the project root as make -C rtl, or from here.

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/rtl

all: $(BUILD)/wake_ctrl.vvp

$(BUILD)/wake_ctrl.vvp: $(ROOT)/rtl/wake_ctrl.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $<

clean:
	rm -f $(BUILD)/wake_ctrl.vvp

.PHONY: all clean
