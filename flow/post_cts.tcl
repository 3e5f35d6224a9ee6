# galcal timing repair after CTS

# Reread the constraints on the built tree.
# The stock repair in the CTS step is skipped, and this one reads the project's
# SDC by its own variable because the flow has unset SDC_FILE by now.
set ::clock_tree_built 1
source $::env(GALCAL_SDC)

# repair setup and hold, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
