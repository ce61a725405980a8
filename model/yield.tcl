#!/usr/bin/env tclsh
# Usage: tclsh model/yield.tcl FOLDER CORNER...

lassign $argv folder
set corners [lrange $argv 1 end]
set names {words bit_errors word_errors cal_fails timeouts window_min_mv margin_min_mv}
set status 0

puts [format "%-6s %8s %10s %11s %9s %8s %13s %13s" corner {*}$names]
foreach corner $corners {
    set path [file join $folder $corner.log]
    if {![file exists $path]} {
        puts stderr "yield: no log for $corner"
        exit 1
    }
    set channel [open $path]
    set log [read $channel]
    close $channel
    set row [list $corner]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
            puts stderr "yield: $corner printed no $name"
            exit 1
        }
        lappend row $value
        set figure($name) $value
    }
    puts [format "%-6s %8s %10s %11s %9s %8s %13s %13s" {*}$row]
    if {$figure(words) < 10000 || $figure(bit_errors) > 0 || $figure(cal_fails) > 0 || $figure(timeouts) > 0} {
        set status 1
    }
}
exit $status
