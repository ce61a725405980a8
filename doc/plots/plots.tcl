#!/usr/bin/env tclsh
# Usage: tclsh doc/plots/plots.tcl BUILD_FOLDER OUTPUT_FOLDER
package require fileutil

lassign $argv build output
set work [file join $build gnuplot]
file mkdir $work $output
set corners {tt slow fast}
set colours {tt "#1f5fa8" slow "#2a8c3c" fast "#c0392b"}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc figure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $log -> value]} {fail "no $name"}
    return $value
}

proc gnuplot {name script} {
    global work
    fileutil::writeFile [file join $work $name.gp] $script
    if {[catch {exec gnuplot [file join $work $name.gp] 2>@1} message]} {fail "gnuplot $name: $message"}
}

# MODEL PARAMETERS
# The model bench's block simulations at each corner, and the codes that the model found.
foreach corner $corners {
    set folder [file join $build model spec model $corner]
    set curve_v($corner) {}
    set curve_i($corner) {}
    foreach line [split [fileutil::cat [file join $folder model_parameters.txt]] \n] {
        lassign $line name index value
        switch -- $name {
            vdd {set vdd($corner) $value}
            curve_v {lappend curve_v($corner) $value}
            curve_weak {lappend curve_i($corner) $value}
            sampled {set sampled($corner,$index) $value}
            tap {set tap($corner,$index) $value}
            r_fuse {set r_fuse($corner,$index) $value}
        }
    }
    set log [fileutil::cat [file join $folder model.log]]
    set code($corner) [expr {int([figure $log vref_code])}]
}

# The fuse node solves V = R I(V) on the simulated sense current, as in the model.
proc current {corner v} {
    global curve_v curve_i
    set points [llength $curve_v($corner)]
    for {set k 1} {$k < $points} {incr k} {
        set v1 [lindex $curve_v($corner) $k]
        if {$v <= $v1} {
            set v0 [lindex $curve_v($corner) [expr {$k - 1}]]
            set i0 [lindex $curve_i($corner) [expr {$k - 1}]]
            set i1 [lindex $curve_i($corner) $k]
            return [expr {$i0 + ($v - $v0) / ($v1 - $v0) * ($i1 - $i0)}]
        }
    }
    return [lindex $curve_i($corner) end]
}

proc node {corner r} {
    global vdd
    set low 0.0
    set high $vdd($corner)
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$r * [current $corner $middle] > $middle} {set low $middle} else {set high $middle}
    }
    return [expr {0.5 * ($low + $high)}]
}

# FUSE NODE AGAINST RESISTANCE
set plot ""
foreach corner $corners {
    set data ""
    for {set step 0} {$step <= 120} {incr step} {
        set r [expr {100.0 * 10 ** ($step / 40.0)}]
        append data "$r [expr {1e3 * [node $corner $r]}]\n"
    }
    fileutil::writeFile [file join $work node_$corner.dat] $data
    set fuses ""
    for {set k 0} {$k < 10} {incr k} {
        set r $r_fuse($corner,$k)
        append fuses "$r [expr {1e3 * [node $corner $r]}]\n"
    }
    fileutil::writeFile [file join $work fuses_$corner.dat] $fuses
    set vref_mv($corner) [expr {1e3 * $sampled($corner,$code($corner))}]
}
set script "set terminal pngcairo size 720,440 font 'DejaVu Sans,10'
set output '[file join $output fuse_node.png]'
set logscale x
set xrange \[100:100000\]
set yrange \[0:900\]
set xlabel 'Fuse resistance (ohm)'
set ylabel 'Fuse node (mV)'
set key top left
set grid
"
set lines {}
foreach corner $corners {
    set colour [dict get $colours $corner]
    lappend lines "'[file join $work node_$corner.dat]' with lines lw 2 lc rgb '$colour' title '$corner'"
    lappend lines "'[file join $work fuses_$corner.dat]' with points pt 7 ps 0.8 lc rgb '$colour' notitle"
    lappend lines "[format %.1f $vref_mv($corner)] with lines dt 2 lw 1.5 lc rgb '$colour' title sprintf('$corner VREF, code %d', $code($corner))"
}
append script "plot [join $lines ", \\\n     "]\n"
gnuplot fuse_node $script

# SAMPLED VREF AGAINST CODE
set lines {}
foreach corner $corners {
    set data ""
    for {set k 0} {$k < 16} {incr k} {
        append data "$k [expr {1e3 * $sampled($corner,$k)}] [expr {1e3 * $tap($corner,$k)}]\n"
    }
    fileutil::writeFile [file join $work vref_$corner.dat] $data
    fileutil::writeFile [file join $work over_$corner.dat] "16 [expr {1e3 * $sampled($corner,16)}]\n"
    set colour [dict get $colours $corner]
    lappend lines "'[file join $work vref_$corner.dat]' using 1:2 with linespoints pt 7 ps 0.7 lw 1.5 lc rgb '$colour' title '$corner'"
    lappend lines "'[file join $work over_$corner.dat]' using 1:2 with points pt 5 ps 1 lc rgb '$colour' notitle"
    lappend lines "[format %.1f [expr {1e3 * [node $corner $r_fuse($corner,9)]}]] with lines dt 2 lw 1.5 lc rgb '$colour' title '$corner rb replica'"
}
set script "set terminal pngcairo size 720,440 font 'DejaVu Sans,10'
set output '[file join $output vref_code.png]'
set xrange \[-0.5:16.5\]
set yrange \[0:1000\]
set xtics ('0' 0, '2' 2, '4' 4, '6' 6, '8' 8, '10' 10, '12' 12, '14' 14, 'over' 16)
set xlabel 'Code'
set ylabel 'Sampled vref (mV)'
set key top left
set grid
plot [join $lines ", \\\n     "]
"
gnuplot vref_code $script

# OFFSET HISTOGRAM
set offsets {}
foreach log [glob -nocomplain [file join $build offset spec offset tt_sample_* run.log]] {
    set text [fileutil::cat $log]
    if {[regexp -line {^offset_mv\s*=\s*(\S+)} $text -> value]} {lappend offsets $value}
}
if {[llength $offsets] < 10} {fail "[llength $offsets] offset samples found"}
set sum 0.0
foreach value $offsets {set sum [expr {$sum + $value}]}
set mean [expr {$sum / [llength $offsets]}]
set squares 0.0
foreach value $offsets {set squares [expr {$squares + ($value - $mean) ** 2}]}
set sigma [expr {sqrt($squares / ([llength $offsets] - 1))}]
fileutil::writeFile [file join $work offsets.dat] "[join $offsets \n]\n"
set script "set terminal pngcairo size 560,380 font 'DejaVu Sans,10'
set output '[file join $output offset_histogram.png]'
set xlabel 'Input-referred offset (mV)'
set ylabel 'Samples'
set title sprintf('Extracted slice, tt, %d samples: mean %.2f mV, sigma %.2f mV', [llength $offsets], $mean, $sigma)
set style fill solid 0.6 border -1
set boxwidth 0.9
set xrange \[-10:10\]
set yrange \[0:*\]
set grid ytics
bin(x) = floor(x + 0.5)
plot '[file join $work offsets.dat]' using (bin(\$1)):(1.0) smooth frequency with boxes lc rgb '#1f5fa8' notitle
"
gnuplot offset_histogram $script

# POWER-UP READ
# wrdata writes each vector beside its own time column.
set waves [file join $build read spec read_waves tt read_waves.txt]
if {![file exists $waves]} {fail "no waveforms in $waves"}
set script "set terminal pngcairo size 900,620 font 'DejaVu Sans,10'
set output '[file join $output power_up_read.png]'
set multiplot layout 2,1
set xrange \[0:1.5\]
set grid
set lmargin 12
set ylabel 'Logic'
set yrange \[-0.5:14\]
set ytics ('pg' 12, 'settle' 10, 'sample' 8, 'fire' 6, 'sen' 4, 'sout' 2, 'valid' 0)
unset xlabel
set format x ''
plot '$waves' using (\$1*1e6):(\$2/1.2*1.4+12) with lines lc rgb '#333333' notitle, \\
     '' using (\$1*1e6):(\$4/1.2*1.4+10) with lines lc rgb '#333333' notitle, \\
     '' using (\$1*1e6):(\$6/1.2*1.4+8) with lines lc rgb '#333333' notitle, \\
     '' using (\$1*1e6):(\$8/1.2*1.4+6) with lines lc rgb '#333333' notitle, \\
     '' using (\$1*1e6):(\$10/1.2*1.4+4) with lines lc rgb '#333333' notitle, \\
     '' using (\$1*1e6):(\$12/1.2*1.4+2) with lines lc rgb '#1f5fa8' notitle, \\
     '' using (\$1*1e6):(\$14/1.2*1.4) with lines lc rgb '#333333' notitle
set ylabel 'Node (mV)'
set yrange \[0:800\]
set ytics auto
set format x '%g'
set xlabel 'Time after the start of the run (us), typical corner'
set key top center horizontal opaque box
plot '$waves' using (\$1*1e6):(\$16*1e3) with lines lw 1.5 lc rgb '#c0392b' title 'vref', \\
     '' using (\$1*1e6):(\$24*1e3) with lines lw 1.5 lc rgb '#7d3c98' title 'rb replica', \\
     '' using (\$1*1e6):(\$22*1e3) with lines lw 1.5 lc rgb '#e67e22' title 'd3, 30 kohm', \\
     '' using (\$1*1e6):(\$18*1e3) with lines lw 1.5 lc rgb '#2a8c3c' title 'd0, 15 kohm', \\
     '' using (\$1*1e6):(\$20*1e3) with lines lw 1.5 lc rgb '#1f5fa8' title 'd1, 150 ohm'
unset multiplot
"
gnuplot power_up_read $script

puts "plots: fuse_node.png vref_code.png offset_histogram.png power_up_read.png in $output"
