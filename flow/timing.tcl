# One corner a session: LOMTRIM_CORNER names it and LOMTRIM_LIB is its Liberty.
set corner $::env(LOMTRIM_CORNER)
set run $::env(LOMTRIM_RUN)

read_liberty $::env(LOMTRIM_LIB)
read_db $::env(LOMTRIM_ODB)
# The SDC's port budgets count from the clock's mean arrival, measured on the parasitics, and a
# load set after them is timed right only once they are read again.
read_spef $::env(LOMTRIM_SPEF)
set ::clock_tree_built 1
read_sdc $::env(LOMTRIM_SDC)
read_spef $::env(LOMTRIM_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set rpt [file join $run timing_$corner.rpt]
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3 > $rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3 >> $rpt
report_checks -path_delay min_max -through [get_pins -of_objects [get_nets {q_ri q_rb}]] \
    -format full_clock_expanded -digits 3 >> $rpt
# Unclocked registers, unconstrained endpoints or loops would leave paths out of the slack.
if {![check_setup -verbose >> $rpt]} { error "check_setup found unchecked paths; see $rpt" }
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt

set f [open [file join $run timing_$corner.txt] w]
puts $f "setup_ns = [sta::worst_slack -max]"
puts $f "hold_ns = [sta::worst_slack -min]"
close $f
