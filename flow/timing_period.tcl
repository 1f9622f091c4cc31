# the routed layout timed as timing.tcl times it, with clk_word at CDR_PERIOD ps in place of the sign-off's period:
# openroad with CDR_RESULTS, CDR_LIBERTY and CDR_PERIOD
set period $::env(CDR_PERIOD)
if {![string is double -strict $period] || $period <= 0} {
    error "CDR_PERIOD must be a word period in ps, not '$period'"
}

foreach file $::env(CDR_LIBERTY) {
    read_liberty $file
}
read_db $::env(CDR_RESULTS)/6_final.odb
read_spef $::env(CDR_RESULTS)/6_final.spef

# the sign-off constraints with the period replaced, so that din's window and the crossings follow it
set channel [open [file join [file dirname [info script]] cdr_logic.sdc]]
set constraints [read $channel]
close $channel
if {[llength [regexp -all -inline -line {^set word_period [0-9.]+} $constraints]] != 1} {
    error "cdr_logic.sdc does not set word_period once"
}
regsub -line {^set word_period [0-9.]+} $constraints "set word_period $period" constraints

set ::clock_tree_built 1
eval $constraints
if {$word_period != $period} {
    error "word_period is $word_period after the constraints, not $period"
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the SDC's loads are timed wrongly until the SPEF is read again
read_spef $::env(CDR_RESULTS)/6_final.spef

report_units
puts "word period $period"
report_checks -path_delay max -group_path_count 3 -digits 1

# the failing setup endpoints, and the worst paths of the 60 worst endpoints of each group
set failing {}
foreach path [find_timing_paths -path_delay max -slack_max 0 -group_path_count 100000 -endpoint_path_count 1] {
    dict set failing [get_full_name [get_property $path endpoint]] 1
}
puts "failing setup endpoints [dict size $failing]"
report_checks -path_delay max -group_path_count 60 -endpoint_path_count 1 -format summary -digits 1
report_tns -digits 1
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
