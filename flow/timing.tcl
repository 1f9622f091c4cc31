# sign-off timing of the routed layout at one library corner: openroad with CDR_RESULTS (the flow's results),
# CDR_LIBERTY (the corner's Liberty files) and CDR_APPLIED (where the constraints as applied are written)
foreach file $::env(CDR_LIBERTY) {
    read_liberty $file
}
read_db $::env(CDR_RESULTS)/6_final.odb
read_spef $::env(CDR_RESULTS)/6_final.spef

set ::clock_tree_built 1
source [file join [file dirname [info script]] cdr_logic.sdc]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the SDC's loads are timed wrongly until the SPEF is read again
read_spef $::env(CDR_RESULTS)/6_final.spef

write_sdc -no_timestamp $::env(CDR_APPLIED)
report_units
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 1
report_checks -path_delay min -group_path_count 3 -digits 1
report_tns -digits 1
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
