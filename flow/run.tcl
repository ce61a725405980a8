# Usage: tclsh flow/run.tcl. The run folder is $SIGNOFF_DIR, else build/flow.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc fail {message {log ""}} {
    puts stderr "flow: $message"
    if {$log ne "" && [file exists $log]} {
        set lines [split [string trimright [read [set f [open $log]]]] \n]
        close $f
        puts stderr [join [lrange $lines end-40 end] \n]
        puts stderr "flow: whole log in $log"
    }
    exit 1
}

# RUN FOLDER
# A fresh run each time, so every figure comes from this run.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $root build flow]
}
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    set env(FLOW_HOME) /opt/orfs/flow
}
set flow_home [file normalize $env(FLOW_HOME)]
foreach folder [list $root $flow_home] {
    if {$run eq $folder || [string first $run/ $folder/] == 0} {
        fail "run folder $run holds $folder"
    }
}
if {[string first $flow_home/ $run/] == 0} {
    fail "run folder $run lies inside $flow_home"
}
file mkdir $run
foreach old {logs objects reports results} {
    file delete -force [file join $run $old]
}

# ENVIRONMENT
# Two threads at most. The tools are those on PATH, since the flow has no build of its own here.
set cores 2
if {[info exists env(NUM_CORES)] && [string is integer -strict $env(NUM_CORES)]
        && $env(NUM_CORES) >= 1 && $env(NUM_CORES) < 2} {
    set cores $env(NUM_CORES)
}
set env(NUM_CORES) $cores
set env(WORK_HOME) $run
set env(DESIGN_CONFIG) [file join $here config.mk]
foreach {name tool} {OPENROAD_EXE openroad OPENSTA_EXE sta YOSYS_EXE yosys} {
    set found [auto_execok $tool]
    if {$found eq ""} { fail "$tool is not on PATH" }
    set env($name) [lindex $found 0]
}
# Yosys's abc can hang where TERM is unset and TMPDIR is long.
set env(TMPDIR) /tmp
# The flow's make owns its own flags, also under the project's make.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain env($name) }

set wall_start [clock milliseconds]
set cpu 0.0

# Runs a command in the run folder under /usr/bin/time, adds its CPU seconds, and fails with the
# tail of its log.
proc timed {name log args} {
    global run cpu
    set times [file join $run $name.time]
    file delete $times
    cd $run
    if {[catch {exec /usr/bin/time -f "%U %S" -o $times {*}$args >& $log} message]} {
        fail "$name failed: $message" $log
    }
    if {![file exists $times]
            || ![regexp {(\d+\.\d+) (\d+\.\d+)\s*$} [read [set f [open $times]]] -> user sys]} {
        fail "$name left no CPU time in $times"
    }
    close $f
    set cpu [expr {$cpu + $user + $sys}]
}

# FLOW
timed flow [file join $run flow.log] make -f [file join $flow_home Makefile] finish

set results [file join $run results ihp-sg13g2 lomtrim_ctrl base]
foreach name {6_final.odb 6_final.spef 6_final.gds} {
    set path [file join $results $name]
    if {![file exists $path] || [file size $path] == 0} {
        fail "the flow left no $name" [file join $run flow.log]
    }
}
set env(LOMTRIM_RUN) $run
set env(LOMTRIM_ODB) [file join $results 6_final.odb]
set env(LOMTRIM_SPEF) [file join $results 6_final.spef]
set env(LOMTRIM_SDC) [file join $here lomtrim_ctrl.sdc]
set openroad [list $env(OPENROAD_EXE) -exit -no_init -no_splash -threads $cores]

# Reads "key = number" from a file that a session wrote.
proc figure {file key} {
    if {![file exists $file]} { fail "no report $file" }
    set text [read [set f [open $file]]]
    close $f
    if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "no $key in $file"
    }
    return $value
}

# VIOLATIONS
timed checks [file join $run checks.log] {*}$openroad [file join $here checks.tcl]
set drc [figure [file join $run checks.txt] drc]
set antenna [figure [file join $run checks.txt] antenna]
foreach value [list $drc $antenna] {
    if {![string is integer -strict $value] || $value < 0} { fail "violation count $value" }
}

# TIMING
set platform [file join $flow_home platforms ihp-sg13g2 lib]
set setup {}
set hold {}
foreach {corner lib} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set env(LOMTRIM_CORNER) $corner
    set env(LOMTRIM_LIB) [file join $platform $lib]
    timed timing_$corner [file join $run timing_$corner.log] {*}$openroad [file join $here timing.tcl]
    foreach {key list} {setup_ns setup hold_ns hold} {
        set value [figure [file join $run timing_$corner.txt] $key]
        if {abs($value) > 1e6} { fail "$corner: no path for $key" }
        lappend $list $value
    }
}

set wall [expr {([clock milliseconds] - $wall_start) / 1000.0}]
set summary [format "wall %.0f s, CPU %.0f s, %d threads" $wall $cpu $cores]
set f [open [file join $run run_time.txt] w]
puts $f $summary
close $f
puts stderr "flow: $summary"

puts "violations = [expr {$drc + $antenna}]"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
