# Logic build: Icarus image for co-simulation in ngspice, and the slice
# logic compiled in Icarus and linted in Verilator

ROOT      := $(abspath ..)
BUILD     := $(ROOT)/build/rtl
IVERILOG  ?= iverilog
VERILATOR ?= verilator
SOURCES   := lane_pkg.sv prbs_gen.sv serial_16to8.sv lane_logic.sv
SLICE     := lane_pkg.sv prbs_gen.sv serial_16to8.sv tap_map.sv bringup_sequencer.sv impedance_cal.sv \
             prbs_checker.sv scan_controller.sv register_block.sv corsift_logic.sv

.PHONY: all lint
all: $(BUILD)/lane_logic.vvp $(BUILD)/corsift_logic.vvp

# The ngspice Icarus shim loads its own libvvp, so an image from any other
# Icarus release will not load. Check the compiler before building.
$(BUILD)/lane_logic.vvp: $(SOURCES) Makefile
	@mkdir -p $(BUILD)
	@$(IVERILOG) -V 2>/dev/null | grep -q 'version 13\.' || \
	  { echo "$(IVERILOG) is not Icarus Verilog 13" >&2; exit 1; }
	$(IVERILOG) -g2012 -Wall -s lane_logic -o $@ $(SOURCES)

$(BUILD)/corsift_logic.vvp: $(SLICE) Makefile
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s corsift_logic -o $@ $(SLICE)

# unused bits of bus data and wide sums are expected
lint: $(SLICE)
	$(VERILATOR) --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL --top-module corsift_logic $(SLICE)
