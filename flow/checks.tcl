read_db $::env(LOMTRIM_ODB)

set report [file join $::env(LOMTRIM_RUN) final_drc.rpt]
file delete $report
drt::check_drc -output_file $report
if {![file exists $report]} { error "check_drc wrote no $report" }
set f [open $report]
set drc [regexp -all -line {^\s*violation type:} [read $f]]
close $f

set antenna [check_antennas -report_file [file join $::env(LOMTRIM_RUN) final_antennas.rpt]]
if {![string is integer -strict $antenna]} { error "check_antennas returned '$antenna'" }

set f [open [file join $::env(LOMTRIM_RUN) checks.txt] w]
puts $f "drc = $drc"
puts $f "antenna = $antenna"
close $f
