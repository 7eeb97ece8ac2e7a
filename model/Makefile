# Slice model builds in Verilator: the model on its own, and the drift and
# training benches with the logic.

ROOT      := $(abspath ..)
BUILD     := $(ROOT)/build/model
VERILATOR ?= verilator

MODEL     := slice_params.sv driver_side.sv calibration.sv eye_monitor.sv \
             channel_response.sv prbs31_checker.sv corsift_model.sv
LOGIC     := $(addprefix $(ROOT)/rtl/,lane_pkg.sv prbs_gen.sv serial_16to8.sv register_block.sv \
             bringup_sequencer.sv impedance_cal.sv tap_map.sv scan_controller.sv prbs_checker.sv \
             corsift_logic.sv)

# Assertions are compiled in, and the C++ is built for any x86-64 host.
FLAGS     := --binary --timing --assert -O3 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
             -Wno-UNUSEDPARAM -Wno-WIDTH -Wno-BLKSEQ -Wno-PROCASSINIT --x-assign unique --x-initial unique -j 2

.PHONY: all check drift train

all: check drift train

check: $(BUILD)/check/Vmodel_check

drift: $(BUILD)/drift/Vdrift_bench

train: $(BUILD)/train/Vtrain_bench

$(BUILD)/check/Vmodel_check: $(MODEL) model_check.sv Makefile
	@mkdir -p $(BUILD)/check
	$(VERILATOR) $(FLAGS) --Mdir $(BUILD)/check --top-module model_check $(MODEL) model_check.sv

$(BUILD)/drift/Vdrift_bench: $(MODEL) drift_bench.sv $(LOGIC) Makefile
	@mkdir -p $(BUILD)/drift
	$(VERILATOR) $(FLAGS) -Wno-fatal --Mdir $(BUILD)/drift --top-module drift_bench $(LOGIC) $(MODEL) drift_bench.sv

$(BUILD)/train/Vtrain_bench: $(MODEL) train_bench.sv $(LOGIC) $(ROOT)/rtl/lane_logic.sv Makefile
	@mkdir -p $(BUILD)/train
	$(VERILATOR) $(FLAGS) -Wno-fatal --Mdir $(BUILD)/train --top-module train_bench $(LOGIC) $(ROOT)/rtl/lane_logic.sv $(MODEL) train_bench.sv
