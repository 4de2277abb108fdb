# Sequencer bench and reset test in Icarus, on the RTL and on the synthesised netlist
SEQ_TB := build/seq/tb
SEQ_CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
	$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v

# The kit's models print a 'sorry' for every ifnone path, which Icarus skips
# without changing the function, so those lines are left out of the log shown.
SEQ_IVERILOG = iverilog -g2012 -o $@ $^ > $@.log 2>&1 || \
	{ rm -f $@; grep -v "sorry: ifnone" $@.log >&2; echo "iverilog failed on $@" >&2; exit 1; }

.PHONY: seqbench

seqbench: $(SEQ_TB)/bench_rtl.vvp $(SEQ_TB)/bench_netlist.vvp $(SEQ_TB)/reset_rtl.vvp $(SEQ_TB)/reset_netlist.vvp tb/seqbench.py
	$(PYTHON) tb/seqbench.py $(SEQ_TB)

# the netlist that rtl/cfia_seq.tcl wrote, as Verilog
$(SEQ_TB)/cfia_seq_netlist.v: build/seq/cfia_seq.json
	@mkdir -p $(SEQ_TB)
	yosys -q -l $@.log -p "read_json $<; write_verilog -noattr $@"

$(SEQ_TB)/bench_rtl.vvp: tb/cfia_seq_tb.sv rtl/cfia_seq.sv rtl/cfia_lo.sv
	@mkdir -p $(SEQ_TB)
	$(SEQ_IVERILOG)

$(SEQ_TB)/bench_netlist.vvp: tb/cfia_seq_tb.sv $(SEQ_TB)/cfia_seq_netlist.v $(SEQ_CELL_MODELS)
	$(SEQ_IVERILOG)

$(SEQ_TB)/reset_rtl.vvp: tb/cfia_seq_reset_tb.sv rtl/cfia_seq.sv rtl/cfia_lo.sv
	@mkdir -p $(SEQ_TB)
	$(SEQ_IVERILOG)

$(SEQ_TB)/reset_netlist.vvp: tb/cfia_seq_reset_tb.sv $(SEQ_TB)/cfia_seq_netlist.v $(SEQ_CELL_MODELS)
	$(SEQ_IVERILOG)
