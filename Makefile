# chopfront: build from source, run the main simulation, run the tests.
#   make        build the calibration logic for d_cosim (Icarus)
#   make sim    the whole chain at tt from power-up: gain, calibration time,
#               lock error, code (transistors, logic in d_cosim)
#   make blocks the design-review block benches at tt
#   make test   build, block benches, `signoff run` on each configuration in
#               signoff/, then print signoff/pending
#   make offset the offset bench at tt and its 8 mismatch samples (outside CI:
#               nine whole-chain runs of about 28 ms each; see sweeps/offset.toml)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := selamp_ac selamp_noise gm_dc selamp_op opamp_dc lpf_ac chop_sw sacomp_tr clkdrv_tr cal_cosim

.PHONY: all rtl sim blocks test signoff pending offset clean

all: rtl

include rtl/Makefile.inc

rtl: $(COSIM_VVP)

sim: rtl
	$(SIGNOFF) sim signoff/chopfront.toml chain --corner tt --samples 0

# block benches run side by side (one ngspice thread each), each in its own
# run folder
blocks: $(addprefix block-,$(BLOCK_BENCHES))

block-%: rtl
	@$(SIGNOFF) sim signoff/chopfront.toml $* --corner tt --samples 0 --out build/blocks/$* \
	  > build/blocks-$*.log 2>&1 || { cat build/blocks-$*.log; exit 1; }
	@echo "== block bench $* (tt)"; cat build/blocks-$*.log

# signoff's verdict is its last line; only SIGNOFF PASS is signed off, and
# SIGNOFF OPEN exits 0 with every failure on signoff/pending.
signoff: rtl
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

test: rtl
	$(MAKE) --no-print-directory -j8 blocks
	$(MAKE) --no-print-directory signoff

offset: rtl
	$(SIGNOFF) sim sweeps/offset.toml offset --corner tt --samples 8 -j 9 --out build/sweeps/offset

clean:
	rm -rf build
