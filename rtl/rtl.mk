BUILD ?= build
RTL_BUILD := $(BUILD)/rtl
RTL_SOURCES := rtl/finbrak_seq.sv
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: rtl rtl-test logic-reset

# sequencer for ngspice d_cosim (simulation="ivlng", sim_args = the .vvp file)
rtl: $(RTL_BUILD)/finbrak_seq.vvp

$(RTL_BUILD)/finbrak_seq.vvp: $(RTL_SOURCES) rtl/finbrak_seq_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s finbrak_seq_cosim -o $@ $^

# self-checking Icarus bench of the sequencer alone
rtl-test: $(RTL_BUILD)/finbrak_seq_tb
	cd $(RTL_BUILD) && $(VVP) -n finbrak_seq_tb | tee finbrak_seq_tb.log
	grep -qx PASS $(RTL_BUILD)/finbrak_seq_tb.log

$(RTL_BUILD)/finbrak_seq_tb: $(RTL_SOURCES) tests/rtl/finbrak_seq_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s finbrak_seq_tb -o $@ $^

# the cosimulation bench needs the compiled sequencer
block-sequencer: rtl

# reset test figure for signoff: outputs left unknown after reset, in Icarus
logic-reset: $(RTL_BUILD)/finbrak_seq_tb
	cd $(RTL_BUILD) && $(VVP) -n finbrak_seq_tb > finbrak_seq_reset.log
	sed -n 's/^logic\.reset_unknown_outputs \([0-9][0-9]*\)$$/reset_unknown_outputs = \1/p' $(RTL_BUILD)/finbrak_seq_reset.log | grep .
