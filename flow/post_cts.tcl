# Timing repair after the clock tree

# Read the SDC again so that port budgets count from the built tree. ORFS has
# unset SDC_FILE by this step, so the path comes in ADC_SEQ_SDC.
set ::clock_tree_built 1
source $::env(ADC_SEQ_SDC)

# Repair at both corners and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
