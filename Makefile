PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODEL_PARAMS_DIR ?= build/model
SWEEPS := sweep-duty sweep-fs sweep-linearity

.PHONY: all test unit layout ctrl-vvp couplings signoff demo crossings clean $(SWEEPS)

all: test

layout:
	$(KLAYOUT_PYTHON) layout/core.py build/gds/core.gds

# ctrl's RTL for the d_cosim instance of the transient benches
ctrl-vvp: build/ctrl/ctrl.vvp

build/ctrl/ctrl.vvp: rtl/ctrl.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -o $@ rtl/ctrl.sv

# drawn coupling onto the core's floating nodes, from the C-only extraction
couplings: layout
	signoff extract signoff/core.toml core
	$(PYTHON) scripts/couplings.py build/extracted/core.spice

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout ctrl-vvp
	@echo "pending rows (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: layout unit signoff

demo: layout ctrl-vvp
	signoff sim signoff/picoamp.toml gain100 --corner tt --samples 0 | grep -E "gain100|row gain_100m"

# the specification's crossings beyond the CI corners, outside CI; each bench's log is kept in
# build/crossings and its rows are printed at the end
CROSSING_BENCHES ?= bias_startup ota_ac wake step pm
crossings: layout ctrl-vvp
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench -j 3 --out build/crossings/$$bench \
			> build/crossings/$$bench.log 2>&1 || status=1; \
	done; \
	grep -h -E "^row|exited|not measured|ngspice:" $(addprefix build/crossings/,$(addsuffix .log,$(CROSSING_BENCHES))); \
	exit $$status

# sweeps of the real-number model at the corners that the characterisation wrote into
# $(MODEL_PARAMS_DIR)/CORNER/model.params, outside CI; CSV and PNG in doc/
$(SWEEPS):
	$(PYTHON) scripts/sweep.py $(@:sweep-%=%) --params-dir $(MODEL_PARAMS_DIR) --out doc

clean:
	rm -rf build
