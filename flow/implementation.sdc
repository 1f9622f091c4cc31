# the flow repairs against the sign-off constraints and derate
source $::env(CDR_FLOW_DIR)/cdr_logic.sdc

set_timing_derate -early 0.95
set_timing_derate -late 1.05
