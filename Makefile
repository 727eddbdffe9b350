# chopfront: build from source, main simulation, tests

SIGNOFF ?= signoff
PYTHON_EXE ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := cf_chopin cf_chopout cf_selamp
GDS := $(DRAWN:%=build/gds/%.gds)
BLOCK_BENCHES := selamp_ac selamp_noise gm_dc selamp_op opamp_dc lpf_ac chop_sw sacomp_tr clkdrv_tr cal_cosim
CROSSINGS := ss_cold ff_hot_lowv ss_fastpass ff_slowpass

.PHONY: all rtl layout sim test unit kitrules signoff pending blocks crossings offset-samples clean

all: rtl layout

include rtl/Makefile.inc

rtl: $(COSIM_VVP)

# layouts: KLayout Python from the kit's PCells
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/pcells.py
	$(KLAYOUT) -r layout/$*.py -rd out=$@

# main job: the whole front end at tt from power-up, calibration in d_cosim
sim: rtl layout
	$(SIGNOFF) sim signoff/chopfront.toml chain --corner tt --samples 0

# short tests of the project's own scripts
unit:
	tclsh tests/decks_test.tcl
	$(PYTHON_EXE) tests/test_kitrules.py

# our own measurement of LU.b and wide-metal spacing on the drawn cells
kitrules: layout
	$(PYTHON_EXE) layout/kitrules.py $(GDS)

# signoff's verdict is its last line: only SIGNOFF PASS is signed off, and
# SIGNOFF OPEN exits 0 with every failure on signoff/pending
signoff: rtl layout
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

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
	@for c in $(CROSSINGS); do for b in $(BLOCK_BENCHES) stab; do \
	  $(SIGNOFF) sim sweeps/crossings.toml $$b --corner $$c --samples 0 --out build/crossings/$$c-$$b || exit 1; \
	done; done

clean:
	rm -rf build
