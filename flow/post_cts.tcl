# Port budgets measured on the built tree, then the repair the flow would have run
set ::clock_tree_built 1
source $::env(RAKMONO_SDC)
repair_timing_helper
detailed_placement
