PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit layout couplings signoff demo crossings clean ctrl-netlist ctrl-flow

all: test

layout:
	$(KLAYOUT_PYTHON) layout/core.py build/gds/core.gds

# drawn coupling onto the core's floating nodes, from the C-only extraction
couplings: layout
	signoff extract signoff/core.toml core
	$(PYTHON) scripts/couplings.py build/extracted/core.spice

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "pending rows (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: layout unit signoff

demo: layout
	signoff sim signoff/picoamp.toml gain100 --corner tt --samples 0 | grep -E "gain100|row gain_100m"

# the specification's crossings beyond the CI corners, outside CI; each bench's log is kept in
# build/crossings and its rows are printed at the end
CROSSING_BENCHES ?= bias_startup ota_ac wake step pm
crossings: layout
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench -j 3 --out build/crossings/$$bench \
			> build/crossings/$$bench.log 2>&1 || status=1; \
	done; \
	grep -h -E "^row|exited|not measured|ngspice:" $(addprefix build/crossings/,$(addsuffix .log,$(CROSSING_BENCHES))); \
	exit $$status

# ctrl's synthesised sky130_fd_sc_hd netlist as kit transistors, for the decks (pins VDD VSS CLK PD
# RANGE LOST READY); constants are tied by conb_1 cells on the same supply, and one clkbuf_8 drives
# the flops' clocks as the flow's clock tree does
HD_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
ctrl-netlist: build/ctrl/ctrl.spice

build/ctrl/ctrl.v: rtl/ctrl.sv scripts/ctrl_synth.tcl
	@mkdir -p build/ctrl
	CTRL_NETLIST=$@ yosys -q -l build/ctrl/yosys.log -c scripts/ctrl_synth.tcl

build/ctrl/ctrl.spice: build/ctrl/ctrl.v scripts/ctrl_spice.py Makefile
	$(PYTHON) scripts/ctrl_spice.py --verilog $< --cells $(HD_SPICE) --top ctrl \
		--port clk=CLK --port pd=PD --port range_select=RANGE --port clock_lost=LOST --port ready=READY \
		--open sky130_fd_sc_hd__conb_1:HI --open sky130_fd_sc_hd__conb_1:LO \
		--wire-cap "clk_tree=22f:clock wire from the clkbuf_8 to the 12 flop CLK pins (their pin capacitance is in the transistors): the clock nets of the routed layout of flow/ctrl.sh (40 um core) carry 22 fF" \
		--command "make ctrl-netlist" --out $@

# the stock OpenROAD flow on ctrl; prints setup_slack_ns, hold_slack_ns and route_violations
ctrl-flow:
	bash flow/ctrl.sh

clean:
	rm -rf build
