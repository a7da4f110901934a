IVERILOG = iverilog -g2012
VVP = vvp -n
PYTHON = python3
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_CELLS = $(basename $(notdir $(wildcard layout/haifuse_*.py)))
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout reset-test logic-bench test read block-benches crossings bounce-sweep bounce-transfer threshold-split flow datasheet check signoff clean

all: rtl

rtl: build/haifuse_seq.vvp

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# the kit's PCell library writes and deletes a module of its own in the temporary folder
# while it loads, so each script gets a folder of its own: two builds at once (the planted
# layout faults) otherwise delete each other's file
build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(PYTHON_EXE) $< $@

build/haifuse_seq.vvp: rtl/haifuse_seq.sv
	@mkdir -p build
	$(IVERILOG) -Wall -s haifuse_seq -o $@ $^

build/haifuse_seq_reset_tb.vvp: rtl/haifuse_seq.sv tests/rtl/haifuse_seq_reset_tb.sv
	@mkdir -p build
	$(IVERILOG) -s haifuse_seq_reset_tb -o $@ $^

build/haifuse_seq_tb.vvp: rtl/haifuse_seq.sv rtl/haifuse_read_model.sv tests/rtl/haifuse_seq_tb.sv
	@mkdir -p build
	$(IVERILOG) -Wall -s haifuse_seq_tb -o $@ $^

reset-test: build/haifuse_seq_reset_tb.vvp
	$(VVP) $< | tee build/haifuse_seq_reset_tb.log
	@grep -q '^reset_unknowns = 0$$' build/haifuse_seq_reset_tb.log
	@grep -q '^slot_failures = 0$$' build/haifuse_seq_reset_tb.log

# sign-off bench: failures from the self-checking testbench, reset_unknowns from the reset test,
# whose slot checks reset-test gates. The reset test stops with exit code 1 when its own checks
# fail, so only that code is let through, and a time-out, a crash or a missing figure fails the target.
logic-bench: build/haifuse_seq_tb.vvp build/haifuse_seq_reset_tb.vvp
	@timeout 300 $(VVP) build/haifuse_seq_tb.vvp > build/logic_bench.log
	@timeout 300 $(VVP) build/haifuse_seq_reset_tb.vvp > build/logic_bench_reset.log || test $$? -eq 1
	@grep -E '^failures = [0-9]+$$' build/logic_bench.log
	@grep -E '^reset_unknowns = [0-9]+$$' build/logic_bench_reset.log

test:
	$(PYTHON) -m pytest -q tests

# sign-off bench: the sequencer through the stock OpenROAD flow, prints route violations,
# slow and fast slacks and power
flow:
	@$(PYTHON) flow/run_flow.py

read: rtl
	signoff sim signoff/haifuse.toml read --corner tt
	@grep -h "^read word" build/signoff/haifuse.sim.read/spec/read/tt/command.log

block-benches: rtl
	signoff sim benches/blocks.toml sense_cell --corner tt
	signoff sim benches/blocks.toml seq_smoke --corner tt

signoff: rtl layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# $(call sign-off-corners,BENCH,DIR): BENCH of benches/sweeps.toml at tt, slow and fast at once,
# each into DIR/CORNER and DIR/CORNER.txt, then the three results
define sign-off-corners
@mkdir -p $(2)
@for corner in tt slow fast; do \
  echo "signoff sim benches/sweeps.toml $(1) --corner $$corner --out $(2)/$$corner > $(2)/$$corner.txt 2>&1"; \
done | xargs -P 3 -I{} sh -c '{}'
@cat $(2)/*.txt | grep -v '^Not a sign-off'
endef

# outside CI: a run of nine bits under square aggressors of five half periods from 8 to 80 ns,
# each with its delay stepped over one period, at tt, slow and fast; misreads are listed after
# the results
SWEEP_HALVES = 8 16 32 50 80
JOBS ?= 8
bounce-sweep: rtl layout
	@mkdir -p build/sweeps
	@for corner in tt slow fast; do \
	  for half in $(SWEEP_HALVES); do \
	    echo "signoff sim benches/sweeps.toml bounce_sweep_$$half --corner $$corner -j 1 --out build/sweeps/$$half.$$corner > build/sweeps/$$half.$$corner.txt 2>&1"; \
	  done; \
	done | xargs -P $(JOBS) -I{} sh -c '{}'
	@cat build/sweeps/*.txt | grep -v '^Not a sign-off'
	@grep -h misread build/sweeps/*/spec/bounce_sweep_*/*/command.log || true

# outside CI: trip-point shift under single supply edges at every corner, into build/bounce, and
# the worst grid positions into model/bounce_worst.toml, which the model refines around; then
# three seeded samples at the worst corner, whose spread the table takes as well.
# BOUNCE_FLAGS=--schematic runs it on the schematics
BOUNCE_FLAGS ?=
BOUNCE_SEEDS = 31 32 33
bounce-transfer: rtl layout
	@rm -rf build/bounce && mkdir -p build/bounce/parts build/bounce/mismatch
	@{ git rev-parse --short HEAD; git diff --quiet HEAD -- spice layout benches || echo changed; } > build/bounce/commit
	@for job in lat.tt lat.slow phf.tt phf.slow lat.fast phf.fast; do \
	  for polarity in fall rise; do \
	    bench=bounce_$${job%.*}_$$polarity; corner=$${job#*.}; \
	    echo "signoff sim benches/sweeps.toml $$bench --corner $$corner $(BOUNCE_FLAGS) --out build/bounce/$$bench.$$corner > build/bounce/$$bench.$$corner.txt 2>&1"; \
	  done; \
	done | xargs -P $(JOBS) -I{} sh -c '{}'
	$(PYTHON) benches/bounce_transfer.py collect --parts build/bounce/parts --out build/bounce
	@corner=$$($(PYTHON) benches/bounce_transfer.py worst-corner); for seed in $(BOUNCE_SEEDS); do \
	  echo "signoff sim benches/sweeps.toml bounce_sample_$$seed --corner $$corner $(BOUNCE_FLAGS) --out build/bounce/bounce_sample_$$seed.$$corner > build/bounce/bounce_sample_$$seed.$$corner.txt 2>&1"; \
	done | xargs -P $(JOBS) -I{} sh -c '{}'
	@cat build/bounce/*.txt | grep -v '^Not a sign-off'
	$(PYTHON) benches/bounce_transfer.py collect --parts build/bounce/parts --mismatch build/bounce/mismatch --out build/bounce

# outside CI: the threshold bench on the nominal sample at each corner (doc/threshold_split.rst)
threshold-split: rtl layout
	$(call sign-off-corners,threshold_nominal,build/split)

# outside CI: each block's shortest bench at the crossings of the ranges, the start-up at the
# lowest reference resistor, the read at three and the threshold at the headroom crossing
crossings: rtl layout
	@mkdir -p build/crossings
	@for corner in ss_cold_high ss_hot_low ff_cold_high ff_hot_low tt_wcs tt_bcs ss_cold_low_bcs_droop ff_hot_high_wcs_droop; do \
	  for bench in startup bias_loop column sense_cell latch; do \
	    echo "signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.txt 2>&1"; \
	  done; \
	done > build/crossings/jobs
	@echo "signoff sim benches/crossings.toml startup --corner ss_cold_low_bcs --out build/crossings/startup.ss_cold_low_bcs > build/crossings/startup.ss_cold_low_bcs.txt 2>&1" >> build/crossings/jobs
	@echo "signoff sim benches/crossings.toml read --corner ss_hot_low --out build/crossings/read.ss_hot_low > build/crossings/read.ss_hot_low.txt 2>&1" >> build/crossings/jobs
	@echo "signoff sim benches/crossings.toml read --corner ff_cold_high --out build/crossings/read.ff_cold_high > build/crossings/read.ff_cold_high.txt 2>&1" >> build/crossings/jobs
	@echo "signoff sim benches/crossings.toml read --corner ss_cold_low_bcs_droop --out build/crossings/read.ss_cold_low_bcs_droop > build/crossings/read.ss_cold_low_bcs_droop.txt 2>&1" >> build/crossings/jobs
	@echo "signoff sim benches/crossings.toml threshold --corner ss_cold_low_bcs_droop --out build/crossings/threshold.ss_cold_low_bcs_droop > build/crossings/threshold.ss_cold_low_bcs_droop.txt 2>&1" >> build/crossings/jobs
	xargs -P 8 -I{} sh -c '{}' < build/crossings/jobs
	@cat build/crossings/*.txt | grep -v '^Not a sign-off'

# outside CI: the plots of doc/datasheet.rst into doc/plots, from the sign-off run in SIGNOFF_RUN,
# the bounce run's build/bounce/CORNER.csv and two short runs at tt; needs matplotlib for $(PYTHON_EXE)
SIGNOFF_RUN ?= build/signoff/haifuse
datasheet: layout
	$(PYTHON_EXE) doc/datasheet_plots.py --run $(SIGNOFF_RUN)

check: rtl layout reset-test test signoff

clean:
	rm -rf build
