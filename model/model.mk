# Verilog-A model and the spectroscopy sweep
.PHONY: model sweep

model: build/model/coquia.osdi

build/model/coquia.osdi: model/coquia.va
	@mkdir -p build/model
	rm -f $@
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "$@ was not written" >&2; exit 1; }

# Outside CI. The run goes on whatever fails, and doc/sweep.md records its status.
sweep: model cells seq-routed wells
	@mkdir -p build/sweep
	rm -rf build/sweep/run build/sweep/run.log build/sweep/run.status build/sweep/sweep.csv
	signoff sim model/sweep.toml sweep --corner tt --out build/sweep/run > build/sweep/run.log 2>&1; echo $$? > build/sweep/run.status
	$(PYTHON) -m model.sweep_report build/sweep doc/sweep.md
