# chopfront: build from source, main simulation, tests

SIGNOFF ?= signoff
PYTHON_EXE ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := cf_chopin cf_chopout cf_selamp
GDS := $(DRAWN:%=build/gds/%.gds)
PEX := $(DRAWN:%=build/pex/%.spice)
BLOCK_BENCHES := selamp_ac selamp_noise gm_dc selamp_op opamp_dc lpf_ac chop_sw sacomp_tr clkdrv_tr cal_cosim overrange
CROSSINGS := ss_cold ff_hot_lowv ss_fastpass ff_slowpass
CROSSING_BENCHES := search selamp_ac gm_dc selamp_op opamp_dc lpf_ac chop_sw chopout_sw sacomp_tr clkdrv_tr stab noise

.PHONY: all rtl layout pex sim test unit kitrules signoff pending results blocks crossings tuning_records tuning_chains cal_records offset_next settle_records drift noise_records transfer board plots clean

all: rtl layout pex model

include rtl/Makefile.inc
include model/Makefile.inc
include flow/Makefile.inc

rtl: $(COSIM_VVP)

# layouts: KLayout Python from the kit's PCells
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/pcells.py
	$(KLAYOUT) -r layout/$*.py -rd out=$@

# the drawn core as the chain simulates it: Magic's extraction (through the
# cell's own analog configuration) with parallel fingers as one instance
pex: $(PEX)

build/pex/%.spice: build/gds/%.gds cells/%.spice tools/mergefingers.tcl
	$(SIGNOFF) extract signoff/$*.toml $*
	@mkdir -p build/pex
	tclsh tools/mergefingers.tcl build/extracted/$*.spice $@

# main job: the whole front end at tt from power-up, calibration in d_cosim
sim: rtl layout pex
	$(SIGNOFF) sim signoff/chopfront.toml chain --corner tt --samples 0

# short tests of the project's own scripts; generated files equal their generators' output
unit:
	tclsh tests/decks_test.tcl
	tclsh tests/mergefingers_test.tcl
	tclsh tests/flow_test.tcl
	tclsh tests/model_test.tcl $(MODEL_VVP)
	tclsh tests/drift_test.tcl $(MODEL_VVP)
	tclsh tests/spectrum_test.tcl
	tclsh tests/transfer_test.tcl
	tclsh tests/search_test.tcl
	tclsh tests/settle_test.tcl
	tclsh tests/cal_test.tcl
	tclsh tests/cal_table_test.tcl
	PYTHON_EXE=$(PYTHON_EXE) tclsh tests/results_test.tcl
	@mkdir -p build/gen
	tclsh tools/gen_idac.tcl > build/gen/cf_idac.spice
	tclsh tools/junctions.tcl build/gen/cf_idac.spice
	diff build/gen/cf_idac.spice cells/cf_idac.spice
	tclsh tools/gen_selamp_op.tcl > build/gen/selamp_op.sp
	diff build/gen/selamp_op.sp benches/selamp_op.sp
	$(PYTHON_EXE) tests/test_kitrules.py

# our own measurement of LU.b and wide-metal spacing on the drawn cells
kitrules: layout
	$(PYTHON_EXE) layout/kitrules.py $(GDS)

# signoff's verdict is its last line: only SIGNOFF PASS is signed off, and
# SIGNOFF OPEN exits 0 with every failure on signoff/pending
signoff: rtl layout pex
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# the results and views tables of README.md and doc/datasheet.md from the
# reports of the last signoff run of every configuration
results:
	PYTHON_EXE=$(PYTHON_EXE) tclsh tools/results.tcl signoff/chopfront.toml $(CONFIGS:signoff/%.toml=build/signoff/%/report.json)

test: all
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory kitrules
	$(MAKE) --no-print-directory signoff

# design-review block benches at tt, outside CI; results in doc/
blocks: rtl
	@for b in $(BLOCK_BENCHES); do \
	  $(SIGNOFF) sim signoff/chopfront.toml $$b --corner tt --samples 0 --out build/blocks/$$b || exit 1; \
	done

# the crossings of the specification's ranges, outside CI (doc/crossings.md)
crossings: rtl layout
	@status=0; for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim sweeps/crossings.toml $$b --corner $$c --samples 0 --out build/crossings/$$c-$$b || status=1; \
	done; done; exit $$status

# the calibration's criterion at every crossing of supply, temperature and
# process and at the two passive crossings, over the 8 samples, outside CI
# (doc/records.md)
TUNING_CORNERS := tt_cold_lowv,tt_cold,tt_hot_lowv,tt_hot,ss_cold_lowv,ss_cold,ss_hot_lowv,ss_hot,ff_cold_lowv,ff_cold,ff_hot_lowv,ff_hot,ss_fastpass,ff_slowpass
tuning_records: rtl layout pex
	$(SIGNOFF) sim sweeps/tuning.toml search --corner $(TUNING_CORNERS) --samples 8 --out build/tuning_records
	cat build/tuning_records/spec/table.md

# the whole chain at slow-hot and fast-cold, no mismatch, outside CI
TUNING_CHAIN_CORNERS = ss_hot_lowv,ss_hot,ff_cold_lowv,ff_cold
tuning_chains: rtl layout pex
	$(SIGNOFF) sim sweeps/tuning.toml chain --corner $(TUNING_CHAIN_CORNERS) --samples 0 --out build/tuning_chains

# the calibration over the 8 samples at tt and ff_hot, outside CI
# (ss_cold runs in CI; doc/records.md); a missed row exits 1 after the table
cal_records: rtl layout pex
	-$(SIGNOFF) sim signoff/chopfront.toml cal --corner tt,ff_hot --samples 8 --out build/cal_records
	tclsh tools/cal_table.tcl build/cal_records/spec/cal

# the offset over the 8 samples at tt with the code one above the search's,
# where the calibration lands on about half the samples (doc/records.md)
offset_next: rtl layout pex
	$(SIGNOFF) sim signoff/chopfront.toml offset_next --corner tt --samples 8 --out build/offset_next

# OUT after cal_done with zero input at the locked corners, outside CI
# (doc/benches.md); gain_db refers OUT to the input: the chain's gain at
# each corner (signoff run signoff/chopfront.toml, chain)
SETTLE_AT = tt:38.545 ss_cold:37.55 ff_hot:39.359
settle_records: rtl layout pex
	@for a in $(SETTLE_AT); do c=$${a%%:*}; g=$${a##*:}; \
	  $(SIGNOFF) sim signoff/chopfront.toml settle --corner $$c --samples 0 --at gain_db=$$g --out build/settle_records/$$c || exit 1; \
	done

# the model's lock drift over temperature with the code held, outside CI
# (parameters from the model bench at tt and five temperatures; doc/records.md)
drift: model
	$(SIGNOFF) sim signoff/chopfront.toml model --corner tt --at temp=-20,0,27,50,85 --out build/drift
	tclsh tools/drift.tcl $(MODEL_VVP) build/drift/spec/model/*/params.txt > build/drift/drift.md
	cat build/drift/drift.md

# noise records of the model at tt (RECORD_S seconds each) against the .noise estimate,
# outside CI (doc/records.md); the sim exits 1 as the noise row is missed,
# and noise_record.tcl fails on any figure the runs did not leave
RECORD_S ?= 1
noise_records: model
	-$(SIGNOFF) sim signoff/chopfront.toml model noise lpf_ac --corner tt --out build/records
	tclsh tools/noise_record.tcl build/records build/records/noise $(RECORD_S) > build/records/noise.md
	cat build/records/noise.md

# OUT at 21 inputs from -5 to +5 mV at three corners on the transistors
# (extracted core), outside CI (doc/records.md)
TRANSFER_CORNERS ?= tt ss_cold ff_hot
transfer: rtl layout pex
	@for c in $(TRANSFER_CORNERS); do \
	  $(SIGNOFF) sim signoff/chopfront.toml transfer --corner $$c --out build/transfer/$$c > build/transfer-$$c.log 2>&1 & \
	done; wait
	@for c in $(TRANSFER_CORNERS); do echo "== $$c"; \
	  grep -E '^(lpf_lag_ms|vin_mv|step_at_mv|large_at_mv|step_worst_db) ' build/transfer/$$c/spec/transfer/$$c/run.log || exit 1; \
	done

# the offset transient and a 1 mV step with the thermocouple's board filter
# across the pins and without it, at tt on the extracted core, outside CI
# (doc/datasheet.md, Conditions)
board: rtl layout pex
	$(SIGNOFF) sim signoff/chopfront.toml board --corner tt --samples 0 --out build/board

# the datasheet's curves (gnuplot) from a whole signoff run and the records
plots: model
	tclsh tools/plots.tcl build/signoff/chopfront build/drift build/records/noise build/transfer doc/plots

clean:
	rm -rf build
