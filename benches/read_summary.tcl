#!/usr/bin/env tclsh
# Usage: tclsh benches/read_summary.tcl RUN_FOLDER
package require fileutil

set folder [lindex $argv 0]
set log [fileutil::cat [file join $folder run.log]]
set deck [fileutil::cat [file join $folder run.sp]]

foreach name {c_ri c_rb vref_code word bit_errors cal_failed t_valid_ns window_mv} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
        puts stderr "read: the run printed no $name"
        exit 1
    }
    set figure($name) $value
}
if {![regexp -line {^\* run at (.*)$} $deck -> corner]} {
    set corner "unknown corner"
}

set word [expr {int($figure(word))}]
set bits {}
for {set k 0} {$k < 10} {incr k} {
    lappend bits [expr {($word >> $k) & 1}]
}

puts "Lomtrim power-up read on transistors, $corner"
puts [format "  sout at the ten sen edges, d0 first:  %s   ri %s   rb %s" \
          [join [lrange $bits 0 7] " "] [lindex $bits 8] [lindex $bits 9]]
puts [format "  bit errors against the fuses:        %d" [expr {int($figure(bit_errors))}]]
puts [format "  calibration codes:                   c_ri %d, c_rb %d, read at code %d" \
          [expr {int($figure(c_ri))}] [expr {int($figure(c_rb))}] [expr {int($figure(vref_code))}]]
puts [format "  sense window:                        %.1f mV" $figure(window_mv)]
puts [format "  cal_fail:                            %s" [expr {$figure(cal_failed) > 0 ? "high" : "low"}]]
puts [format "  valid after pg:                      %.0f ns" $figure(t_valid_ns)]
