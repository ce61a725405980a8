source layout/shapes.tcl
begin_cell ladder

set pitch 4.6
set head_y 3.74
set port_y 5.0

# CHAIN
# Nodes from vssa up to the header, and the units between each pair. The half units are two
# units in parallel. Each group starts on the bottom edge when its index is even, so the units
# fold into one row with every junction strapped on the edge that it shares.
set nodes {vssa}
for {set k 0} {$k < 16} {incr k} { lappend nodes t$k }
for {set k 16} {$k < 24} {incr k} { lappend nodes u$k }
lappend nodes tov
for {set k 24} {$k < 32} {incr k} { lappend nodes u$k }
lappend nodes top
set halves {vssa u23 tov u31}

# Row positions 1 to 38 hold the chain, 0 and 39 the dummies
set position 1
set bottom_node(0) dummy
set bottom_node(39) dummy
for {set group 0} {$group < [llength $nodes] - 1} {incr group} {
    set low [lindex $nodes $group]
    set high [lindex $nodes [expr {$group + 1}]]
    set count [expr {$low in $halves ? 2 : 1}]
    set first($group) $position
    for {set n 0} {$n < $count} {incr n} {
        if {$group % 2 == 0} {
            set bottom_node($position) $low
            set top_node($position) $high
        } else {
            set bottom_node($position) $high
            set top_node($position) $low
        }
        incr position
    }
}
set top_node(0) dummy
set top_node(39) dummy

# UNITS
# rppd 4u x 7u with a row of single contacts in each head ('bar 0'), 0.2 um from the body
proc unit {x} {
    rect pres [expr {$x - 2.0}] -3.5 [expr {$x + 2.0}] 3.5
    foreach side {1 -1} {
        set ::mirror_y $side
        rect poly [expr {$x - 2.0}] 3.5 [expr {$x + 2.0}] 3.93
        rect pc [expr {$x - 1.93}] 3.70 [expr {$x + 1.93}] 3.86
        rect m1 [expr {$x - 1.98}] 3.595 [expr {$x + 1.98}] 3.885
    }
    set ::mirror_y 1
}

for {set p 0} {$p < 40} {incr p} {
    unit [expr {$p * $pitch}]
}

# STRAPS
# Heads on one edge with the same node are joined in metal 1
foreach edge {bottom top} y [list -$head_y $head_y] {
    set p 1
    while {$p < 39} {
        set node [set ${edge}_node($p)]
        set last $p
        while {$last < 38 && [set ${edge}_node([expr {$last + 1}])] eq $node} { incr last }
        rect m1 [expr {$p * $pitch - 1.98}] [expr {$y - 0.145}] [expr {$last * $pitch + 1.98}] [expr {$y + 0.145}]
        set p [expr {$last + 1}]
    }
}

# TAPS
# Every tap is taken at the gap between the two groups that it joins, by a via on the strap, so
# that each tap divides its strap as every other does. Taps on the bottom edge rise through the
# gap in metal 2 to the top edge.
for {set group 0} {$group < [llength $nodes] - 2} {incr group} {
    set node [lindex $nodes [expr {$group + 1}]]
    if {![regexp {^t\d+$|^tov$} $node]} { continue }
    set x [expr {($first([expr {$group + 1}]) - 0.5) * $pitch}]
    set y [expr {$group % 2 == 0 ? $head_y : -$head_y}]
    via1 $x $y
    wire m2 $x $y $x $port_y
    port_label $node metal2 $x [expr {$port_y - 0.15}]
}

# SUBSTRATE TIE AND VSSA
set right_x [expr {39 * $pitch}]
set edge_x 226.0
rect psd -2.5 -5.35 [expr {$right_x + 2.5}] -4.95
rect psc -2.4 -5.23 [expr {$right_x + 2.4}] -5.07
rect m1 -2.6 -5.40 $edge_x -4.90

# The ladder current returns through a full-width drop under the bottom half unit, where the
# port sits, so the rail adds nothing to the lowest step.
rect m1 [expr {$pitch - 1.98}] -4.90 [expr {2 * $pitch + 1.98}] -$head_y

# Dummies are shorted to vssa at both heads, so LVS drops them
foreach x [list 0.0 $right_x] side {-1 1} {
    set outer [expr {$x + $side * 2.35}]
    wire m1 $x -$head_y $x -5.15 0.3
    wire m1 $x $head_y $outer $head_y 0.29
    wire m1 $outer $head_y $outer -5.15 0.2
}

# HEADER
# Both PMOS share one diffusion, in 40 um fingers along x. M2 takes the lower four gates and M1
# the upper four, and header_mid lies between them and at both ends.
set header_x 184.0
set header_end [expr {$header_x + 40.0}]
set diff_y -3.67
rect pdiff $header_x $diff_y $header_end [expr {-$diff_y}]

for {set k 0} {$k < 8} {incr k} {
    set y1 [expr {$diff_y + 0.34 + 0.88 * $k}]
    rect poly [expr {$header_x - 0.18}] $y1 [expr {$header_end + 0.8}] [expr {$y1 + 0.5}]
}
rect poly [expr {$header_end + 0.3}] [expr {$diff_y + 0.34}] [expr {$header_end + 0.8}] [expr {$diff_y + 7.0}]

set strip_nets {mid top mid top mid vdda mid vdda mid}
for {set j 0} {$j < 9} {incr j} {
    set y [expr {$j == 0 ? $diff_y + 0.15 : $diff_y + 1.03 + 0.88 * ($j - 1)}]
    set strip_y($j) $y
    rect pdc [expr {$header_x + 0.1}] [expr {$y - 0.08}] [expr {$header_end - 0.1}] [expr {$y + 0.08}]
    rect m1 [expr {$header_x + 0.05}] [expr {$y - 0.08}] [expr {$header_end - 0.05}] [expr {$y + 0.08}]
}

# Strips of one net are joined by metal 2 columns
set tie_y 4.42
foreach net {mid top vdda} columns {{4 20 36} {1 12 28} {8 16 24 32}} {
    foreach offset $columns {
        set x [expr {$header_x + $offset}]
        set ys {}
        for {set j 0} {$j < 9} {incr j} {
            if {[lindex $strip_nets $j] eq $net} {
                via1 $x $strip_y($j)
                lappend ys $strip_y($j)
            }
        }
        if {$net eq "vdda"} {
            via1 $x $tie_y
            lappend ys $tie_y
        }
        wire m2 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    }
}

# Header output to the top of the chain, under the dummy
set top_gap [expr {($first(33) + 0.5) * $pitch}]
wire m2 [expr {$header_x + 1}] -$head_y [expr {$header_x + 1}] $strip_y(1)
wire m2 [expr {$header_x + 1}] -$head_y $top_gap -$head_y 0.3
via1 $top_gap -$head_y

# Gate contact on the bar
poly_contact [expr {$header_end + 0.55}] 0.0
landing [expr {$header_end + 0.55}] 0.0 x
wire m1 [expr {$header_end + 0.55}] 0.0 $edge_x 0.0 0.2

# Well tie in nsd, since ntap would be written with nBuLay over the whole well (NBL.a)
rect nsd $header_x 4.17 $header_end 4.67
rect nsc [expr {$header_x + 0.1}] 4.34 [expr {$header_end - 0.1}] 4.50
rect m1 [expr {$header_x + 0.05}] 4.29 $edge_x 4.55
rect nwell [expr {$header_x - 0.5}] [expr {$diff_y - 0.45}] [expr {$header_end + 1.1}] 4.95

# PORTS
port_label vssa metal1 [expr {1.5 * $pitch}] -5.3
port_label vdda metal1 [expr {$edge_x - 0.3}] $tie_y
port_label en_b metal1 [expr {$edge_x - 0.3}] 0.0

# ORIGIN
# Everything moves so that the cell's lower left corner is at the origin, and the marker that
# Magic leaves out of its GDS is placed over the whole row after the move.
set shift_x 2.6
set shift_y 5.4
box values -10um -10um 240um 10um
select area
move e ${shift_x}um
move n ${shift_y}um
select clear
gds_marker ladder_extblock 111 0 [list [expr {$shift_x - 2.18}] [expr {$shift_y - 4.11}] \
    [expr {$shift_x + $right_x + 2.18}] [expr {$shift_y + 4.11}]]

write_cell ladder
