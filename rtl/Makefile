# Logic checks: lint (Verilator -Wall) and synthesis (Yosys, read_slang) of gc_logic with no latch.
# Builds go under $(BUILD) (default ../build/rtl), never in the source tree.
BUILD ?= ../build/rtl
SRC := gc_pkg.sv gc_freq_count.sv gc_lock_det.sv gc_dcm_read.sv gc_qtrim.sv gc_selftest.sv \
       gc_band_search.sv gc_seq.sv gc_regs.sv gc_logic.sv

.PHONY: lint synth
lint:
	verilator --lint-only -Wall --top-module gc_logic $(SRC)

synth:
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth.log -s synth.ys
	@grep -A40 'Printing statistics' $(BUILD)/synth.log | tail -40
