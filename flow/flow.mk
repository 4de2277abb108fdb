# OpenROAD flow of the sequencer, and its routed netlist as transistors
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/cfia_seq/base
FLOW_SOURCES := flow/config.mk flow/cfia_seq.sdc flow/make_tracks.tcl flow/fastroute.tcl \
	flow/pre_place.tcl flow/post_cts.tcl flow/final_corners.tcl flow/run.sh rtl/cfia_seq.sv rtl/cfia_lo.sv
STDCELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v

.PHONY: flow flow-figures seq-routed

flow: $(FLOW_WORK)/flow.done

$(FLOW_WORK)/flow.done: $(FLOW_SOURCES)
	@rm -f $@
	flow/run.sh
	@touch $@

flow-figures: $(FLOW_WORK)/flow.done flow/figures.py
	$(PYTHON) flow/figures.py $(FLOW_WORK)

seq-routed: build/seq/cfia_seq_routed.spice

# 6_final.v leaves out every physical-only cell, so the netlist is written again
# from the final database with all of them, and the converter drops only those
# without devices.
$(FLOW_WORK)/cfia_seq_routed.v: $(FLOW_WORK)/flow.done flow/write_netlist.tcl
	FINAL_ODB=$(FLOW_RESULTS)/6_final.odb NETLIST_OUT=$@ \
		openroad -no_init -exit flow/write_netlist.tcl > $(FLOW_WORK)/write_netlist.log 2>&1 || \
		{ tail -20 $(FLOW_WORK)/write_netlist.log >&2; exit 1; }
	@test -s $@ || { echo "$@ was not written" >&2; exit 1; }

build/seq/cfia_seq_routed.spice: $(FLOW_WORK)/cfia_seq_routed.v flow/routed_spice.py scripts/seq_to_spice.py
	@mkdir -p build/seq
	$(PYTHON) -m flow.routed_spice $< $(STDCELL_SPICE) $(STDCELL_VERILOG) $@
