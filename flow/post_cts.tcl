# After the clock tree: the SDC again, so that the port budgets count from the built tree's
# mean arrival, then the flow's timing repair (setup and hold at both corners) and legalisation.
set ::clock_tree_built 1
source $::env(CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
