# One corner of ctrl's routed layout in OpenSTA (inside openroad): that corner's Liberty alone (a list), the
# flow's extracted SPEF, then the committed SDC as sign-off reads it (clocks propagated, port
# budgets against the built tree, 5% derates). Prints the worst setup and hold slack in ns.
foreach name {CTRL_STA_CORNER CTRL_STA_LIB CTRL_STA_ODB CTRL_STA_SPEF CTRL_SDC_FILE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta_corner.tcl: $name is not set" }
}
foreach file [concat $::env(CTRL_STA_LIB) $::env(CTRL_STA_ODB) $::env(CTRL_STA_SPEF) $::env(CTRL_SDC_FILE)] {
    if {![file readable $file]} { error "sta_corner.tcl: $file is missing" }
}
foreach lib $::env(CTRL_STA_LIB) { read_liberty $lib }
read_db $::env(CTRL_STA_ODB)
read_spef $::env(CTRL_STA_SPEF)
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
set_propagated_clock [all_clocks]

# every register and port must be timed: an unconstrained endpoint or a missing delay is no slack
set setup_file check_setup_$::env(CTRL_STA_CORNER).txt
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -multiple_clock -loops -generated_clocks > $setup_file
set handle [open $setup_file]
set complaints [string trim [read $handle]]
close $handle
if {$complaints ne ""} { error "sta_corner.tcl: check_setup at $::env(CTRL_STA_CORNER):\n$complaints" }

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

set unit_check [sta::time_sta_ui 1e-9]
if {abs($unit_check - 1.0) > 1e-6} { error "sta_corner.tcl: the time unit is not ns" }
puts "corner = $::env(CTRL_STA_CORNER)"
puts "liberty = [join [lmap lib $::env(CTRL_STA_LIB) {file tail $lib}] { }]"
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
