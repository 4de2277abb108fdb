# Sequencer synthesis onto the sg13g2 standard cells
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: seq

seq: build/seq/cfia_seq.spice

build/seq/cfia_seq.json: rtl/cfia_seq.sv rtl/cfia_lo.sv rtl/cfia_seq.tcl
	@mkdir -p build/seq
	PDK_ROOT=$(PDK_ROOT) SEQ_JSON=$@ yosys -q -l build/seq/yosys.log -c rtl/cfia_seq.tcl

build/seq/cfia_seq.spice: build/seq/cfia_seq.json scripts/seq_to_spice.py
	$(PYTHON) scripts/seq_to_spice.py $< $(STDCELL_SPICE) $@
