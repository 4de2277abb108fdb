# Datasheet runs, table and plots, outside CI. Each step is one signoff sim into its
# own folder under build/datasheet, with its log, exit status and time beside it. A
# step that exits non-zero stops the build, and the table and plots refuse any figure
# that a run did not print. make sweep must have written build/sweep/sweep.csv first.
DATASHEET_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
DATASHEET_JOBS ?= 2
DATASHEET_OUT := build/datasheet
DATASHEET_SWEEP := build/sweep/sweep.csv
DATASHEET_NETLISTS := $(CELL_NETLISTS) build/seq/cfia_seq_routed.spice $(DRAWN:%=build/wells/%.spice) netlist/coquia.spice \
	benches/netlists.spice benches/rig.spice benches/probe.spice
DATASHEET_DECKS := datasheet/datasheet.toml datasheet/surroundings.spice datasheet/measure.py
DATASHEET_VCM := 0.30,0.35,0.40,0.45,0.50,0.55,0.60
DATASHEET_STEPS := rows response corners samples psrr imbalance thd_tt thd_ss_cold vcm_thd vcm_margins

datasheet_rows = signoff/coquia.toml ac noise testpath system stability startup --corner $(DATASHEET_CORNERS)
datasheet_response = datasheet/datasheet.toml response --corner $(DATASHEET_CORNERS)
datasheet_corners = datasheet/datasheet.toml noise states thd --corner $(DATASHEET_CORNERS)
datasheet_samples = datasheet/datasheet.toml cmrr --corner tt --samples 30
datasheet_psrr = datasheet/datasheet.toml psrr --corner tt --samples 5
datasheet_imbalance = datasheet/datasheet.toml imbalance --corner tt
datasheet_thd_tt = datasheet/datasheet.toml thd --corner tt --at amp=3m,10m,16m,20m,23m,27m
datasheet_thd_ss_cold = datasheet/datasheet.toml thd --corner ss_cold --at amp=16m,20m,23m,27m
datasheet_vcm_thd = datasheet/datasheet.toml thd --corner $(DATASHEET_CORNERS) --at vcm=$(DATASHEET_VCM)
datasheet_vcm_margins = datasheet/datasheet.toml margins --corner $(DATASHEET_CORNERS) --at vcm=$(DATASHEET_VCM) --schematic

.PHONY: datasheet datasheet-sweep

datasheet: datasheet-sweep $(DATASHEET_STEPS:%=$(DATASHEET_OUT)/%.done)
	$(PYTHON) -m datasheet.plots $(DATASHEET_OUT) $(DATASHEET_SWEEP) doc
	$(PYTHON) -m datasheet.table $(DATASHEET_OUT) doc/datasheet.md
	@for step in $(DATASHEET_STEPS); do echo "$$step took $$(cat $(DATASHEET_OUT)/$$step.time) s"; done

datasheet-sweep:
	@test -s $(DATASHEET_SWEEP) || { echo "$(DATASHEET_SWEEP) is missing: run make sweep before make datasheet" >&2; exit 1; }

$(DATASHEET_OUT)/rows.done: $(DATASHEET_NETLISTS) benches/ac.spice benches/noise.spice benches/testpath.spice \
	benches/system.spice benches/stability.spice benches/startup.spice
$(DATASHEET_OUT)/response.done: $(DATASHEET_NETLISTS) $(DATASHEET_DECKS) datasheet/response.spice
$(DATASHEET_OUT)/corners.done: $(DATASHEET_NETLISTS) $(DATASHEET_DECKS) datasheet/noise.spice datasheet/states.spice \
	datasheet/thd.spice
$(DATASHEET_OUT)/samples.done: $(DATASHEET_NETLISTS) $(DATASHEET_DECKS) datasheet/cmrr.spice
$(DATASHEET_OUT)/psrr.done: $(DATASHEET_NETLISTS) $(DATASHEET_DECKS) datasheet/psrr.spice
$(DATASHEET_OUT)/imbalance.done: $(DATASHEET_NETLISTS) $(DATASHEET_DECKS) datasheet/imbalance.spice
$(DATASHEET_OUT)/thd_tt.done $(DATASHEET_OUT)/thd_ss_cold.done: $(DATASHEET_NETLISTS) $(DATASHEET_DECKS) datasheet/thd.spice
$(DATASHEET_OUT)/vcm_thd.done: $(DATASHEET_NETLISTS) $(DATASHEET_DECKS) datasheet/thd.spice
$(DATASHEET_OUT)/vcm_margins.done: $(DATASHEET_NETLISTS) $(DATASHEET_DECKS) benches/margins.spice

$(DATASHEET_OUT)/%.done:
	@mkdir -p $(DATASHEET_OUT)
	@rm -f $@
	@echo "== datasheet $*: $(datasheet_$*)"
	@start=$$(date +%s); \
	signoff sim -j $(DATASHEET_JOBS) $(datasheet_$*) --out $(DATASHEET_OUT)/$* > $(DATASHEET_OUT)/$*.log 2>&1; \
	status=$$?; echo $$(( $$(date +%s) - start )) > $(DATASHEET_OUT)/$*.time; \
	echo "$(datasheet_$*)" > $(DATASHEET_OUT)/$*.args; \
	tail -3 $(DATASHEET_OUT)/$*.log; \
	if [ $$status -ne 0 ]; then echo "datasheet step $* failed ($$status), see $(DATASHEET_OUT)/$*.log" >&2; exit $$status; fi
	@touch $@
