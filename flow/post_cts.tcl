# SHRAM controller: the stock flow's step after clock tree synthesis (POST_CTS_TCL in flow/config.mk).
# With the tree built, the SDC is read again so that the port budgets count from the registers' mean
# clock arrival (a reference register at each corner) instead of the clock port, and only then is
# timing repaired at both corners (the flow's own repair is skipped: SKIP_CTS_REPAIR_TIMING = 1).
# The flow has dropped SDC_FILE by this step, so the path comes as SHRAM_CTRL_SDC.
set ::clock_tree_built 1
source $::env(SHRAM_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
