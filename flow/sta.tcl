# ==============================================================================
# sta.tcl  slack of the routed test-control logic at one corner
# ==============================================================================

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
foreach liberty $::env(TESTCTL_LIBERTY) {
    read_liberty $liberty
}
read_db  $::env(TESTCTL_ODB)
read_sdc $::env(TESTCTL_SDC)

# The flow extracts once with the kit's single set of RCX rules, so both
# corners read the same parasitics.
read_spef $::env(TESTCTL_SPEF)
report_parasitic_annotation

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay min_max -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Hold is reported for completeness only: the same 8 ns input and output
# delays stand for the earliest and latest arrival, so hold slack is 16 ns
# plus the path.
