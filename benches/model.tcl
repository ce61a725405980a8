#!/usr/bin/env tclsh
package require fileutil

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set run $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
cd $run

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# DECKS
# A deck's includes are inlined. A file under $ROOT, such as the controller's image for d_cosim,
# is copied into the run folder under a lower-case name, because ngspice lower-cases the strings
# of a .model line and a project path may hold capitals.
proc inline {path} {
    global root run
    set folder [file dirname $path]
    set lines {}
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> target]} {
            lappend lines {*}[split [inline [file join $folder $target]] \n]
            continue
        }
        foreach {reference relative} [regexp -all -inline {\$ROOT/([^"\s\]]+)} $line] {
            set copy [string tolower [string map {/ _} $relative]]
            file copy -force [file join $root $relative] [file join $run $copy]
            set line [string map [list $reference ./$copy] $line]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The title stays first, then the corner's models and the cells, then the deck's body.
proc simulate {name body {models ""}} {
    global header netlist
    if {$models eq ""} {set models $header}
    set title [lindex [split $body \n] 0]
    set rest [join [lrange [split $body \n] 1 end] \n]
    fileutil::writeFile $name.sp "$title\n.include $models\n.include $netlist\n$rest\n"
    if {[catch {exec -ignorestderr ngspice -b $name.sp > $name.log 2>@1} message]} {
        fail "$name: ngspice failed ($message), see $name.log"
    }
    set log [fileutil::cat $name.log]
    if {[regexp -line {^(Error|.*simulation\(s\) aborted|.*Simulation interrupted).*$} $log error]} {
        fail "$name: $error"
    }
    return $log
}

# A deck started in the background, and its end: the whole-circuit calibrations run beside the
# block simulations, each ngspice on one thread.
proc launch {name body} {
    global header netlist
    set title [lindex [split $body \n] 0]
    set rest [join [lrange [split $body \n] 1 end] \n]
    fileutil::writeFile $name.sp "$title\n.include $header\n.include $netlist\n$rest\n"
    return [open "|ngspice -b $name.sp >$name.log 2>@1" w]
}

proc finish {name channel} {
    if {[catch {close $channel} message]} {
        fail "$name: ngspice failed ($message), see $name.log"
    }
    set log [fileutil::cat $name.log]
    if {[regexp -line {^(Error|.*simulation\(s\) aborted|.*Simulation interrupted).*$} $log error]} {
        fail "$name: $error"
    }
    return $log
}

proc figure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
        return ""
    }
    return $value
}

# TRANSISTORS
# The whole circuit calibrates and reads in each margin mode (0 normal, 1 raised, 2 lowered).
set modes {0 1 2}
set calibration_deck [inline $root/benches/window.sp]
foreach mode $modes {
    set deck $calibration_deck
    if {![regsub -line {^(\.param .*)margin_mode=0} $deck "\\1margin_mode=$mode" deck]} {
        fail "calibration: no margin_mode parameter in the deck"
    }
    set calibration($mode) [launch calibration_$mode $deck]
}

set parameters "vdd 0 $vdd\n"

# SENSE CURRENT
set log [simulate sense [inline $root/benches/model/sense.sp]]
set points 0
foreach {- index v weak strong} [regexp -all -line -inline \
        {^curve (\d+) (\S+) (\S+) (\S+)$} $log] {
    append parameters "curve_v $index $v\ncurve_weak $index $weak\ncurve_strong $index $strong\n"
    incr points
}
if {$points < 10} {fail "sense: $points points on the current curve"}
if {![regexp -line {^release (\S+) (\S+) (\S+) (\S+)$} $log -> v_start v_end t_tenth i_end]} {
    fail "sense: no release record"
}

# FUSES
# Each fuse of the core and of the test pattern as drawn there, carrying 20 uA.
set fuses {}
foreach {source pattern} [list $root/spice/lomtrim_core.spice {^xfuse_(ri|rb)\s} \
                               $root/benches/pattern.inc {^xfuse([0-7])\s}] {
    foreach line [split [fileutil::cat $source] \n] {
        if {[regexp $pattern $line -> slice]} {
            lappend fuses [string map {ri 8 rb 9} $slice] [lrange $line 4 end]
        }
    }
}
if {[llength $fuses] != 20} {fail "fuses: [expr {[llength $fuses] / 2}] fuse lines found, 10 expected"}
set deck "Fuse resistance at the sense current\n"
foreach {slice device} $fuses {
    append deck "xfuse$slice node$slice 0 0 $device\nisense$slice 0 node$slice 20u\n"
}
append deck ".control\nop\n"
foreach {slice device} $fuses {
    append deck "let r = v(node$slice) / 20u\necho \"fuse $slice \$&r\"\n"
}
append deck ".endc\n.end\n"
set log [simulate fuses $deck]
array set r_fuse {}
foreach {- slice r} [regexp -all -line -inline {^fuse (\d) (\S+)$} $log] {
    set r_fuse($slice) $r
    append parameters "r_fuse $slice $r\n"
}
if {[array size r_fuse] != 10} {fail "fuses: [array size r_fuse] resistances read"}

# The release slice's time constant over its own fuse's resistance gives the node capacitance.
set tau [expr {($t_tenth - 100e-9) / log(10.0)}]
set c_node [expr {$tau * $i_end / $v_end}]
append parameters "c_node 0 $c_node\n"

# REFERENCE
set log [simulate reference [inline $root/benches/model/reference.sp]]
set levels 0
foreach {- k tap sampled seen} [regexp -all -line -inline {^level (\d+) (\S+) (\S+) (\S+)$} $log] {
    if {$seen != 1} {fail "reference: level $k was never sampled"}
    append parameters "tap $k $tap\nsampled $k $sampled\n"
    incr levels
}
if {$levels != 17} {fail "reference: $levels levels read"}

# LATCH OFFSET
# At the blown replica's level, where the calibration's decisions fall. The mean is the run
# without mismatch, the sigma that of the mismatch samples about their own mean.
set samples 8
set offset_deck [inline $root/benches/offset.sp]
if {![regsub -line {^(\.param .*)level=0} $offset_deck {\1level=1} offset_deck]} {
    fail "offset: no level parameter in the deck"
}
set offset_mean [figure [simulate offset $offset_deck] offset_mv]
if {$offset_mean eq ""} {fail "offset: no offset without mismatch"}
set mismatch_header [fileutil::cat $header]
if {![regsub -line {^(\.lib\s+\S+cornerMOSlv\.lib\s+mos_\w\w)\s*$} $mismatch_header {\1_mismatch} \
        mismatch_header]} {
    fail "offset: no MOS corner line in the header"
}
set offsets {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    set sample_header $mismatch_header
    if {![regsub {seed=\d+} $sample_header "seed=$seed" sample_header]} {
        fail "offset: no seed option in the header"
    }
    fileutil::writeFile header_$seed.spice $sample_header
    set value [figure [simulate offset_$seed $offset_deck header_$seed.spice] offset_mv]
    if {$value eq ""} {fail "offset: sample $seed printed no offset"}
    lappend offsets $value
}
set sum 0.0
foreach value $offsets {set sum [expr {$sum + $value}]}
set mean [expr {$sum / $samples}]
set squares 0.0
foreach value $offsets {set squares [expr {$squares + ($value - $mean) ** 2}]}
set offset_sigma [expr {sqrt($squares / ($samples - 1))}]
append parameters "offset_mean 0 [expr {$offset_mean * 1e-3}]\n"
append parameters "offset_sigma 0 [expr {$offset_sigma * 1e-3}]\n"
fileutil::writeFile model_parameters.txt $parameters

# MODEL
set sources [list $root/rtl/lomtrim_ctrl.sv $root/model/lomtrim_core_model.sv \
                  $root/model/lomtrim_chip.sv $root/model/read_tb.sv]
if {[catch {exec iverilog -g2012 -s read_tb -o read_tb.vvp {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
foreach mode $modes {
    if {[catch {exec vvp -n read_tb.vvp +params=$run/model_parameters.txt +margin_mode=$mode \
            > model_$mode.log 2>@1} message]} {
        fail "vvp, margin mode $mode: $message"
    }
    set model_logs($mode) [fileutil::cat model_$mode.log]
}
set model $model_logs(0)

foreach mode $modes {
    set calibration_logs($mode) [finish calibration_$mode $calibration($mode)]
}
set transistors $calibration_logs(0)

# FIGURES
foreach name {c_ri c_rb vref_code window_mv} {
    set model_value [figure $model $name]
    set transistor_value [figure $transistors $name]
    if {$model_value eq "" || $transistor_value eq ""} {fail "no $name from the model or the transistors"}
    set model_figure($name) $model_value
    set transistor_figure($name) $transistor_value
}
foreach name {bit_errors cal_failed t_valid_ns} {
    set value [figure $model $name]
    if {$value eq ""} {fail "no $name from the model"}
    set model_figure($name) $value
}

puts "c_ri = $model_figure(c_ri)"
puts "c_rb = $model_figure(c_rb)"
puts "vref_code = $model_figure(vref_code)"
puts "window_mv = $model_figure(window_mv)"
puts "bit_errors = $model_figure(bit_errors)"
puts "cal_failed = $model_figure(cal_failed)"
puts "t_valid_ns = $model_figure(t_valid_ns)"
puts "transistor_c_ri = [expr {int($transistor_figure(c_ri))}]"
puts "transistor_c_rb = [expr {int($transistor_figure(c_rb))}]"
puts "transistor_vref_code = [expr {int($transistor_figure(vref_code))}]"
puts "transistor_window_mv = $transistor_figure(window_mv)"
puts "offset_mean_mv = $offset_mean"
puts "offset_sigma_mv = [format %.3f $offset_sigma]"
puts "code_error = [expr {abs(int($model_figure(vref_code)) - int($transistor_figure(vref_code)))}]"

# MARGIN MODES
set mode_error 0
foreach mode $modes name {normal high low} {
    set model_code [figure $model_logs($mode) vref_code]
    set transistor_code [figure $calibration_logs($mode) vref_code]
    if {$model_code eq "" || $transistor_code eq ""} {
        fail "no read code from the model or the transistors in margin mode $mode"
    }
    set error [expr {abs(int($model_code) - int($transistor_code))}]
    if {$error > $mode_error} {set mode_error $error}
    puts "vref_code_$name = [expr {int($model_code)}]"
    puts "transistor_vref_code_$name = [expr {int($transistor_code)}]"
}
puts "mode_code_error = $mode_error"
