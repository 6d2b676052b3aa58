# ----------------------------------------------------------------------------
# derate.tcl   layer parasitics and the 5% derate at every stage
# ----------------------------------------------------------------------------
# The flow rewrites the SDC after synthesis and drops set_timing_derate, so the
# derate is applied here, where every stage sources its parasitics after the SDC.
source $::env(PLATFORM_DIR)/setRC.tcl

set_timing_derate -early 0.95
set_timing_derate -late  1.05
