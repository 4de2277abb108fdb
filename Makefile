# Coquia build
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := cfia_bias cfia_input cfia_output cfia_cmfb cfia_testnet
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells check test signoff clean

all: cells seq
	signoff sim signoff/coquia.toml system --corner tt

include rtl/seq.mk

cells: $(CELL_NETLISTS)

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

check: cells seq test signoff

clean:
	rm -rf build
