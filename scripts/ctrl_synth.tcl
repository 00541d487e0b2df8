# Synthesis of rtl/ctrl.sv onto sky130_fd_sc_hd at tt (25 C, 1.8 V) for the transistor netlist.
# Run from the project's root: CTRL_NETLIST=build/ctrl/ctrl.v yosys -c scripts/ctrl_synth.tcl
yosys -import

foreach name {PDK_ROOT CTRL_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "ctrl_synth.tcl: $name is not set" }
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file readable $liberty]} { error "ctrl_synth.tcl: $liberty is missing" }

# as the flow's platform keeps them out: probe cells, the low-power cells of other supplies
set dont_use {}
foreach pattern {sky130_fd_sc_hd__probe* sky130_fd_sc_hd__lpflow_*} { lappend dont_use -dont_use $pattern }

read_liberty -lib $liberty
read_slang rtl/ctrl.sv --top ctrl
hierarchy -check -top ctrl
synth -top ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
# one inverter for the reset that dfflibmap gives each flop, before abc maps the logic
opt -purge
abc -liberty $liberty {*}$dont_use
# constants become conb_1 ties, one cell for each polarity; the analog supply then feeds them
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
# the flow's clock tree drives the flops from clkbuf_8 cells; one stands in for it after the clock gate,
# so that the 13 CLK pins see a buffer's edge and not the pin's 5 ns one (bare, with the clock ungated,
# their clock inverters drew crowbar current: 97 nA instead of 61 nA powered down at ff 1.98 V 70 C in
# benches/blocks/ctrl_ready_ff.sp)
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_8 X:A
opt_clean -purge
# the buffered clock net gets a name of its own, for its wire load in the decks
set listing [file rootname $::env(CTRL_NETLIST)].clock_net
tee -q -o $listing select -list t:sky130_fd_sc_hd__clkbuf_8 %co:+\[X\] w:* %i
set handle [open $listing]
set tree_nets [lsearch -all -inline -not [split [string trim [read $handle]] \n] ""]
close $handle
if {[llength $tree_nets] != 1} { error "ctrl_synth.tcl: expected one buffered clock net, found: $tree_nets" }
yosys cd ctrl
yosys rename [lindex [split [lindex $tree_nets 0] /] end] clk_tree
yosys cd ..
check -assert
tee -o [file rootname $::env(CTRL_NETLIST)].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(CTRL_NETLIST)
