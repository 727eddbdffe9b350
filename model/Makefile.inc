# model/Makefile.inc: the front-end model with cf_cal in Icarus, the logic
# bench and the reset test. Include it from the top Makefile.
MODEL_DIR := build/model
MODEL_VVP := $(MODEL_DIR)/cf_system.vvp
MODEL_SV  := rtl/cf_cal.sv model/cf_model.sv model/cf_system.sv

.PHONY: model logic model-test

model: $(MODEL_VVP)

$(MODEL_VVP): $(MODEL_SV)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s cf_system -o $@ $(MODEL_SV)

# logic.errors and logic.x_outputs (the run folder is SIGNOFF_DIR when set)
logic:
	tclsh model/logic.tcl

model-test: model
	tclsh tests/model_test.tcl $(MODEL_VVP)
