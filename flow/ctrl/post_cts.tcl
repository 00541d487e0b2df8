# Port budgets count from the mean clock arrival of the built tree: read the SDC again now that the
# tree is there, then repair timing (the flow's own repair after CTS is skipped) and legalise.
set ::clock_tree_built 1
log_cmd read_sdc $::env(CTRL_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
