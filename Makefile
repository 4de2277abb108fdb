# Coquia build
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := cfia_bias cfia_input cfia_output cfia_cmfb cfia_testnet
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells layout layout-png check test signoff signoff-input clean

all: cells seq
	signoff sim signoff/coquia.toml system --corner tt

include rtl/seq.mk

cells: $(CELL_NETLISTS)

layout: build/layout/cfia_input.gds

# Magic's exit code says nothing of the script, so the GDS itself is checked
build/layout/cfia_input.gds: layout/cfia_input.tcl scripts/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "$@ was not written" >&2; exit 1; }
	$(KLAYOUT_PYTHON) scripts/extblock.py $@

layout-png: doc/cfia_input_layout.png

doc/cfia_input_layout.png: build/layout/cfia_input.gds scripts/render_layout.py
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
signoff: cells seq
	@mkdir -p build
	signoff run signoff/coquia.toml > build/signoff.log 2>&1; status=$$?; \
	cat build/signoff.log; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

signoff-input: cells layout
	signoff run signoff/coquia_input.toml

check: cells seq layout test signoff signoff-input

clean:
	rm -rf build
