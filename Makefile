IVERILOG = iverilog -g2012
VVP = vvp -n
PYTHON = python3
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_CELLS = $(basename $(notdir $(wildcard layout/haifuse_*.py)))
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout reset-test logic-bench test read block-benches check signoff clean

all: rtl

rtl: build/haifuse_seq.vvp

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(PYTHON_EXE) $< $@

build/haifuse_seq.vvp: rtl/haifuse_seq.sv
	@mkdir -p build
	$(IVERILOG) -Wall -s haifuse_seq -o $@ $^

build/haifuse_seq_reset_tb.vvp: rtl/haifuse_seq.sv tests/rtl/haifuse_seq_reset_tb.sv
	@mkdir -p build
	$(IVERILOG) -s haifuse_seq_reset_tb -o $@ $^

reset-test: build/haifuse_seq_reset_tb.vvp
	$(VVP) $< | tee build/haifuse_seq_reset_tb.log
	@grep -q '^reset_unknowns = 0$$' build/haifuse_seq_reset_tb.log
	@grep -q '^slot_failures = 0$$' build/haifuse_seq_reset_tb.log

# sign-off bench: prints reset_unknowns and slot_failures
logic-bench: build/haifuse_seq_reset_tb.vvp
	@$(VVP) $< > build/logic_bench.log
	@grep -E '^(reset_unknowns|slot_failures) = ' build/logic_bench.log

test:
	$(PYTHON) -m pytest -q tests

read: rtl
	signoff sim signoff/haifuse.toml read --corner tt
	@grep -h "^read word" build/signoff/haifuse.sim.read/spec/read/tt/command.log

block-benches: rtl
	signoff sim benches/blocks.toml sense_cell --corner tt
	signoff sim benches/blocks.toml seq_smoke --corner tt

signoff: rtl
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: rtl reset-test test signoff

clean:
	rm -rf build
