# SDC_FILE is unset by this stage, so the constraints come by a name of their own
set ::clock_tree_built 1
source $::env(DECODER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
