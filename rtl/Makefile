# Logic build: Icarus image for co-simulation in ngspice

ROOT     := $(abspath ..)
BUILD    := $(ROOT)/build/rtl
IVERILOG ?= iverilog
SOURCES  := lane_pkg.sv prbs_gen.sv serial_16to8.sv lane_logic.sv

.PHONY: all
all: $(BUILD)/lane_logic.vvp

# The ngspice Icarus shim loads its own libvvp, so an image from any other
# Icarus release will not load. Check the compiler before building.
$(BUILD)/lane_logic.vvp: $(SOURCES) Makefile
	@mkdir -p $(BUILD)
	@$(IVERILOG) -V 2>/dev/null | grep -q 'version 13\.' || \
	  { echo "$(IVERILOG) is not Icarus Verilog 13" >&2; exit 1; }
	$(IVERILOG) -g2012 -Wall -s lane_logic -o $@ $(SOURCES)
