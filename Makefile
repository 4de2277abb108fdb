# Coquia build
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := cfia_bias cfia_input cfia_output cfia_cmfb cfia_testnet cfia_demod
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells layout wells layout-png check test signoff signoff-input signoff-output signoff-cmfb crossings clean

all: cells seq-routed wells
	signoff sim signoff/coquia.toml system --corner tt

include rtl/seq.mk
include tb/tb.mk
include flow/flow.mk
include model/model.mk
include doc/datasheet.mk

cells: $(CELL_NETLISTS)

DRAWN := cfia_input cfia_output cfia_cmfb

layout: $(DRAWN:%=build/layout/%.gds)

# Magic's exit code says nothing of the script, so the GDS itself is checked
build/layout/%.gds: layout/%.tcl layout/draw.tcl scripts/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$@ was not written" >&2; exit 1; }
	$(KLAYOUT_PYTHON) scripts/extblock.py $@

# Magic's netlist of each drawn block, without the floating rppd bodies (the kit's
# model holds their capacitance, and they slowed every operating point sixfold)
# and with the n-well junctions added, which the kit's extraction rules leave out
wells: $(DRAWN:%=build/wells/%.spice)

build/wells/%.spice: build/layout/%.gds build/cells/%.spice scripts/extracted.py scripts/wells.py layout/extract.toml
	@mkdir -p build/wells
	signoff extract layout/extract.toml $* > build/wells/$*.log 2>&1 || { cat build/wells/$*.log; exit 1; }
	$(PYTHON) scripts/extracted.py build/extracted/$*.spice build/wells/$*.ready.spice >> build/wells/$*.log
	$(KLAYOUT_PYTHON) scripts/wells.py $< build/wells/$*.ready.spice $@ >> build/wells/$*.log
	@cat build/wells/$*.log

layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds scripts/render_layout.py
	$(KLAYOUT_PYTHON) scripts/render_layout.py $< $@ 800

# xschem exits non-zero on netlists that it wrote, so the file itself is checked
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$(HOME)/.xschem"
	-xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	$(PYTHON) scripts/check_netlist.py $@ $*

test:
	$(PYTHON) -m pytest -q tests

# The verdict is the run's last line, so OPEN (every miss listed in signoff/pending)
# passes and FAIL or ERROR stops the build.
signoff: cells seq seq-routed wells model
	@mkdir -p build
	signoff run signoff/coquia.toml > build/signoff.log 2>&1; status=$$?; \
	cat build/signoff.log; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

signoff-input signoff-output signoff-cmfb: signoff-%: cells wells
	signoff run signoff/coquia_$*.toml

check: cells seq layout wells model flow seq-routed test signoff signoff-input signoff-output signoff-cmfb

# Crossing corners, outside CI. Each step runs on, whatever fails, and records its
# exit status; doc/crossings.md is then written from every step found in
# build/crossings. CROSSING_STEPS reruns some steps alone, and the corner lists can
# be narrowed on the command line to try the target out.
CROSSING_CORNERS ?= ss_1v32_cold,ss_1v32_hot,ff_1v08_cold,ff_1v08_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
VCM_CORNERS ?= ss_cold,ff_hot
SAMPLE_CORNER ?= ss_cold
SAMPLES ?= 30
MARGIN_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
STRAP_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
CROSSING_STEPS ?= corners vcm samples margins straps
JOBS ?= 2

crossing_args_corners = ac stability startup testpath noise --corner $(CROSSING_CORNERS)
crossing_args_vcm = ac stability thd --corner $(VCM_CORNERS) --at vcm=0.35,0.5
crossing_args_samples = cmrr thd --corner $(SAMPLE_CORNER) --samples $(SAMPLES)
crossing_args_margins = margins --schematic --corner $(MARGIN_CORNERS)
# the drawn blocks extracted with their wiring resistance, in a configuration of its own
crossing_args_straps = ac --corner $(STRAP_CORNERS)

crossings: cells seq-routed wells
	@mkdir -p build/crossings
	@for step in $(CROSSING_STEPS); do \
		case $$step in \
		corners) args="$(crossing_args_corners)" ;; \
		vcm) args="$(crossing_args_vcm)" ;; \
		samples) args="$(crossing_args_samples)" ;; \
		margins) args="$(crossing_args_margins)" ;; \
		straps) args="$(crossing_args_straps)" ;; \
		*) echo "unknown crossing step $$step" >&2; exit 1 ;; \
		esac; \
		echo "== $$step: $$args"; \
		rm -rf build/crossings/$$step build/crossings/$$step.log build/crossings/$$step.status; \
		echo "$$args" > build/crossings/$$step.args; \
		start=$$(date +%s); \
		config=crossings/crossings.toml; [ $$step = straps ] && config=crossings/straps.toml; \
		signoff sim -j $(JOBS) $$config $$args --out build/crossings/$$step > build/crossings/$$step.log 2>&1; \
		echo $$? > build/crossings/$$step.status; \
		echo "$$step took $$(( $$(date +%s) - start )) s"; \
	done
	$(PYTHON) crossings/report.py build/crossings doc/crossings.md

clean:
	rm -rf build
