source layout/shapes.tcl
begin_cell vref_mux

# FLOORPLAN
# The predecoder sits at the left in two rows, the gates at the right: the first level (t0 to
# t15 in tap order) above and the group and overrange gates below, one under each group.
# Select lines run on metal 2 over the device rows, taps leave at the top and vref at the right.
set x0 20.8                     ;# left contact of the first tap strip
set strip_pitch 2.4
set group_pitch 4.8
set right_edge [expr {$x0 + 23.6}]
set top_edge 20.6

# Row levels, bottom to top
set slot_n_bottom 1.2           ;# group gates, NMOS
set slot_p_bottom 6.4           ;# group gates, PMOS
set first_p_bottom 12.4         ;# first level, PMOS
set first_n_bottom 15.6         ;# first level, NMOS
set well_bottom 5.8
set well_top 15.0

# Track levels on metal 2
proc lo_level {i} { expr {17.85 + 0.5 * $i} }
proc lo_b_level {i} { expr {12.65 + 0.5 * $i} }
proc hi_level {j} { expr {1.45 + 0.5 * $j} }     ;# j = 4 is over
proc hi_b_level {j} { expr {7.95 + 0.5 * $j} }   ;# j = 4 is over_b
array set code_level {code0 14.7 code0_b 15.2 code1 15.7 code1_b 16.2
                      code2 5.1 code2_b 5.6 code3 6.1 code3_b 6.6 over 7.1}

# Input gates of a predecoder gate, each contacted at its code line's level
proc code_gates {x offsets inputs y1 y2} {
    foreach offset $offsets signal $inputs {
        set gate [expr {$x + $offset}]
        rect poly [expr {$gate - 0.065}] $y1 [expr {$gate + 0.065}] $y2
        poly_contact $gate $::code_level($signal)
        landing $gate $::code_level($signal)
        via1 $gate $::code_level($signal)
        set ::code_end($signal) $gate
    }
}

# PREDECODER, HIGH BITS
# NOR3 of code2, code3 and over, and its inverter, in a row with NMOS below and PMOS above.
# Inputs are contacted in the channel between the rows, and the output of the NMOS pair joins
# the NOR output on a metal 1 link just above the NMOS row, which also feeds the inverter.
proc nor3_gate {x inputs hi_track hi_b_track} {
    rect ndiff [expr {$x - 0.15}] 3.8 [expr {$x + 2.55}] 4.3
    rect ndiff [expr {$x + 3.05}] 3.8 [expr {$x + 4.15}] 4.3
    rect pdiff [expr {$x - 0.15}] 7.4 [expr {$x + 2.55}] 10.4
    rect pdiff [expr {$x + 3.05}] 7.4 [expr {$x + 4.15}] 8.4

    # NMOS: vssa, a, out, b, vssa, c, out | vssa, in, out_b
    foreach column {0 0.8 1.6 2.4 3.2 4.0} { strip ndc [expr {$x + $column}] 3.87 4.23 }
    # PMOS: vdda_sw, a, b, c (series), out | vdda_sw, in, out_b
    foreach column {0 2.4} { strip pdc [expr {$x + $column}] 7.47 10.33 }
    foreach column {3.2 4.0} { strip pdc [expr {$x + $column}] 7.47 8.33 }

    code_gates $x {0.4 1.2 2.0} $inputs 3.62 10.58
    set gate [expr {$x + 3.6}]
    rect poly [expr {$gate - 0.065}] 3.62 [expr {$gate + 0.065}] 8.58
    poly_contact $gate 4.6

    # Output link and columns
    wire m1 [expr {$x + 0.8}] 4.23 [expr {$x + 0.8}] 4.6 0.16
    wire m1 [expr {$x + 0.8}] 4.6 [expr {$x + 3.6}] 4.6 0.16
    wire m1 [expr {$x + 2.4}] [expr {$hi_track - 0.15}] [expr {$x + 2.4}] 10.3 0.16
    via1 [expr {$x + 2.4}] $hi_track
    wire m1 [expr {$x + 4.0}] 3.82 [expr {$x + 4.0}] [expr {$hi_b_track + 0.15}] 0.16
    via1 [expr {$x + 4.0}] $hi_b_track

    # Sources to the rails
    foreach column {0 1.6 3.2} { wire m1 [expr {$x + $column}] 0.2 [expr {$x + $column}] 3.9 0.16 }
    foreach column {0 3.2} { wire m1 [expr {$x + $column}] 8.0 [expr {$x + $column}] 10.73 0.16 }
}

# PREDECODER, LOW BITS
# NOR2 of code0 and code1, and its inverter, drawn upside down against the high row so that the
# two rows share the well and its tie.
proc nor2_gate {x inputs lo_track lo_b_track} {
    rect pdiff [expr {$x - 0.15}] 12.4 [expr {$x + 1.75}] 14.4
    rect pdiff [expr {$x + 2.25}] 13.4 [expr {$x + 3.35}] 14.4
    rect ndiff [expr {$x - 0.15}] 17.0 [expr {$x + 1.75}] 17.5
    rect ndiff [expr {$x + 2.25}] 17.0 [expr {$x + 3.35}] 17.5

    # NMOS: out, a, vssa, b, out | vssa, in, out_b
    foreach column {0 0.8 1.6 2.4 3.2} { strip ndc [expr {$x + $column}] 17.07 17.43 }
    # PMOS: vdda_sw, a, b (series), out | vdda_sw, in, out_b
    foreach column {0 1.6} { strip pdc [expr {$x + $column}] 12.47 14.33 }
    foreach column {2.4 3.2} { strip pdc [expr {$x + $column}] 13.47 14.33 }

    code_gates $x {0.4 1.2} $inputs 12.22 17.68
    set gate [expr {$x + 2.8}]
    rect poly [expr {$gate - 0.065}] 13.22 [expr {$gate + 0.065}] 17.68
    poly_contact $gate 16.7

    # Output link and columns
    wire m1 $x 16.7 $x 17.07 0.16
    wire m1 $x 16.7 [expr {$x + 2.8}] 16.7 0.16
    wire m1 [expr {$x + 1.6}] 12.42 [expr {$x + 1.6}] [expr {$lo_track + 0.15}] 0.16
    via1 [expr {$x + 1.6}] $lo_track
    wire m1 [expr {$x + 3.2}] [expr {$lo_b_track - 0.15}] [expr {$x + 3.2}] 17.48 0.16
    via1 [expr {$x + 3.2}] $lo_b_track

    # Sources to the rails
    foreach column {0.8 2.4} { wire m1 [expr {$x + $column}] 17.4 [expr {$x + $column}] 20.2 0.16 }
    foreach column {0 2.4} { wire m1 [expr {$x + $column}] 11.71 [expr {$x + $column}] 13.5 0.16 }
}

set pre_x 1.4
foreach g {0 1 2 3} inputs {{code2 code3 over} {code2_b code3 over} {code2 code3_b over}
                               {code2_b code3_b over}} {
    nor3_gate [expr {$pre_x + $group_pitch * $g}] $inputs [hi_level $g] [hi_b_level $g]
}
foreach i {0 1 2 3} inputs {{code0 code1} {code0_b code1} {code0 code1_b} {code0_b code1_b}} {
    nor2_gate [expr {$pre_x + 4.0 * $i}] $inputs [lo_level $i] [lo_b_level $i]
}

# Switched rails, joined at the left edge
wire m1 0.45 10.73 [expr {$pre_x + 18.6}] 10.73 0.26
wire m1 0.45 11.71 [expr {$pre_x + 15.6}] 11.71 0.26
wire m1 0.6 10.6 0.6 11.84 0.3

# Code inputs, over joined to its track under the group gates
foreach signal [array names code_end] {
    wire m2 0.1 $code_level($signal) $code_end($signal) $code_level($signal)
}
wire m1 0.6 [hi_level 4] 0.6 $code_level(over)
via1 0.6 [hi_level 4]
via1 0.6 $code_level(over)

# FIRST LEVEL
# Each strip holds two taps around their shared group contact: tap, gate, group, gate, tap.
# Tap columns run up to the top edge, group columns down to the group bar.
for {set s 0} {$s < 8} {incr s} {
    set xa [expr {$x0 + $strip_pitch * $s}]
    rect ndiff [expr {$xa - 0.15}] $first_n_bottom [expr {$xa + 1.91}] [expr {$first_n_bottom + 4}]
    rect pdiff [expr {$xa - 0.15}] $first_p_bottom [expr {$xa + 1.91}] [expr {$first_p_bottom + 2}]
    foreach column {0 0.88 1.76} {
        strip ndc [expr {$xa + $column}] [expr {$first_n_bottom + 0.07}] [expr {$first_n_bottom + 3.93}]
        strip pdc [expr {$xa + $column}] [expr {$first_p_bottom + 0.07}] [expr {$first_p_bottom + 1.93}]
    }
    foreach side {0 1} {
        set tap [expr {2 * $s + $side}]
        set select [expr {$tap % 4}]
        set gate [expr {$xa + 0.44 + 0.88 * $side}]
        rect poly [expr {$gate - 0.25}] [expr {$first_n_bottom - 0.39}] [expr {$gate + 0.25}] [expr {$first_n_bottom + 4.18}]
        rect poly [expr {$gate - 0.25}] [expr {$first_p_bottom - 0.18}] [expr {$gate + 0.25}] [expr {$first_p_bottom + 2.39}]
        poly_contact $gate [expr {$first_n_bottom - 0.24}]
        wire m1 $gate [expr {$first_n_bottom - 0.24}] $gate [lo_level $select]
        via1 $gate [lo_level $select]
        poly_contact $gate [expr {$first_p_bottom + 2.24}]
        wire m1 $gate [expr {$first_p_bottom + 2.24}] $gate [lo_b_level $select]
        via1 $gate [lo_b_level $select]
        wire m1 [expr {$xa + 1.76 * $side}] [expr {$first_p_bottom + 0.02}] [expr {$xa + 1.76 * $side}] [expr {$top_edge - 0.08}] 0.16
    }
    wire m1 [expr {$xa + 0.88}] 11.75 [expr {$xa + 0.88}] [expr {$first_n_bottom + 3.98}] 0.16
}

# Select lines, each from its predecoder output to the last gate it drives
foreach i {0 1 2 3} {
    set last_gate [expr {$x0 + $strip_pitch * (($i + 12) / 2) + 0.44 + 0.88 * ($i % 2)}]
    wire m2 [expr {$pre_x + 4.0 * $i + 1.6}] [lo_level $i] $last_gate [lo_level $i]
    wire m2 [expr {$pre_x + 4.0 * $i + 3.2}] [lo_b_level $i] $last_gate [lo_b_level $i]
}

# GROUP AND OVERRANGE GATES
# One slot under each group and a fifth for tov, alike but for one finger: NMOS as two fingers
# (group, gate, vref, gate, group) and PMOS as one (group, gate, vref), or as two in the tov slot,
# since at the overrange tap (0.75 vdda) the NMOS is off and the PMOS alone carries the step.
# Each group's two first-level columns and its slot's two group columns meet on one bar, and
# every slot reaches the vref bus by the same column, so no code sees more wiring than another.
for {set g 0} {$g < 5} {incr g} {
    set xs [expr {$x0 + $group_pitch * $g + 1.2}]
    set p_columns [expr {$g == 4 ? {0 0.88 1.76} : {0 0.88}}]
    set p_gates [expr {$g == 4 ? {0.44 1.32} : {0.44}}]
    rect ndiff [expr {$xs - 0.15}] $slot_n_bottom [expr {$xs + 1.91}] [expr {$slot_n_bottom + 4}]
    rect pdiff [expr {$xs - 0.15}] $slot_p_bottom [expr {$xs + [lindex $p_columns end] + 0.15}] [expr {$slot_p_bottom + 4}]
    foreach column {0 0.88 1.76} {
        strip ndc [expr {$xs + $column}] [expr {$slot_n_bottom + 0.07}] [expr {$slot_n_bottom + 3.93}]
    }
    foreach column $p_columns {
        strip pdc [expr {$xs + $column}] [expr {$slot_p_bottom + 0.07}] [expr {$slot_p_bottom + 3.93}]
    }
    foreach offset {0.44 1.32} {
        set gate [expr {$xs + $offset}]
        rect poly [expr {$gate - 0.25}] [expr {$slot_n_bottom - 0.18}] [expr {$gate + 0.25}] [expr {$slot_n_bottom + 4.39}]
        poly_contact $gate [expr {$slot_n_bottom + 4.24}]
        wire m1 $gate [expr {$slot_n_bottom + 4.24}] $gate [hi_level $g]
        via1 $gate [hi_level $g]
    }
    foreach offset $p_gates {
        set gate [expr {$xs + $offset}]
        rect poly [expr {$gate - 0.25}] [expr {$slot_p_bottom - 0.39}] [expr {$gate + 0.25}] [expr {$slot_p_bottom + 4.18}]
        poly_contact $gate [expr {$slot_p_bottom - 0.24}]
        wire m1 $gate [expr {$slot_p_bottom - 0.24}] $gate [hi_b_level $g]
        via1 $gate [hi_b_level $g]
    }

    # Group columns up to the bar, vref column down to the bus
    foreach column {0 1.76} {
        wire m1 [expr {$xs + $column}] [expr {$slot_n_bottom + 0.02}] [expr {$xs + $column}] 11.75 0.16
    }
    wire m1 [expr {$xs + 0.88}] 0.68 [expr {$xs + 0.88}] [expr {$slot_p_bottom + 3.9}] 0.16
    via1 [expr {$xs + 0.88}] 0.75
    wire m1 [expr {$xs - 0.32}] 11.75 [expr {$xs + 2.08}] 11.75 0.3
}

# Group select lines and the overrange pair
for {set g 0} {$g < 4} {incr g} {
    set xs [expr {$x0 + $group_pitch * $g + 1.2}]
    wire m2 [expr {$pre_x + $group_pitch * $g + 2.4}] [hi_level $g] [expr {$xs + 1.32}] [hi_level $g]
    wire m2 [expr {$pre_x + $group_pitch * $g + 4.0}] [hi_b_level $g] [expr {$xs + 0.44}] [hi_b_level $g]
}
set xs_over [expr {$x0 + $group_pitch * 4 + 1.2}]
wire m2 0.1 [hi_level 4] [expr {$xs_over + 1.32}] [hi_level 4]
wire m2 0.1 [hi_b_level 4] [expr {$xs_over + 1.32}] [hi_b_level 4]

# The overrange tap comes down from the top edge to its slot's bar
wire m1 [expr {$xs_over + 0.88}] 11.75 [expr {$xs_over + 0.88}] [expr {$top_edge - 0.08}] 0.16

# vref bus
wire m2 [expr {$x0 + 1.98}] 0.75 [expr {$right_edge - 0.15}] 0.75 0.3

# TIES AND RAILS
# Substrate tie under the bottom vssa rail along the whole cell
rect psd 0 0 [expr {$x0 + 23.15}] 0.4
rect psc 0.4 0.12 [expr {$x0 + 23.0}] 0.28
rect m1 0 0.05 [expr {$x0 + 23.15}] 0.35

# Substrate tie under the top vssa rail. Tap columns cross it, so the array has islands
# between them and the rail is on metal 2.
rect psd 0.3 20.0 [expr {$x0 + 19.4}] 20.4
rect psc 0.55 20.12 [expr {$x0 - 0.4}] 20.28
rect m1 0.45 20.07 [expr {$x0 - 0.3}] 20.33
for {set s 0} {$s < 8} {incr s} {
    set x [expr {$x0 + $strip_pitch * $s + 0.88}]
    rect psc [expr {$x - 0.08}] 20.12 [expr {$x + 0.08}] 20.28
    rect m1 [expr {$x - 0.18}] 20.05 [expr {$x + 0.18}] 20.35
    via1 $x 20.2
}
wire m2 0.15 20.2 [expr {$x0 + 23.0}] 20.2 0.3
foreach x {1.0 5.0 9.0 13.0 17.0} { via1 $x 20.2 }

# Well tie along the middle of the well, with islands between the group bars. Its metal 2 rail
# carries vdda.
rect nsd 1.1 11.05 [expr {$x0 + 22.7}] 11.45
rect nsc 1.2 11.17 [expr {$x0 + 0.05}] 11.33
rect m1 1.05 11.12 [expr {$x0 + 0.2}] 11.38
for {set g 0} {$g < 4} {incr g} {
    set x [expr {$x0 + $group_pitch * $g + 4.48}]
    rect nsc [expr {$x - 0.08}] 11.17 [expr {$x + 0.08}] 11.33
    rect m1 [expr {$x - 0.18}] 11.1 [expr {$x + 0.18}] 11.4
    via1 $x 11.25
}
wire m2 0.15 11.25 [expr {$right_edge - 0.15}] 11.25 0.3
foreach x {2.0 6.0 10.0 14.0 18.0} { via1 $x 11.25 }

# The two vssa rails are joined at the right edge
wire m1 [expr {$x0 + 23.0}] 0.2 [expr {$x0 + 23.0}] 20.2 0.3
via1 [expr {$x0 + 23.0}] 20.2

# WELL
rect nwell 0.8 $well_bottom [expr {$x0 + 23.0}] $well_top

# PORTS
# Taps on the top edge in tap order, controls and supplies on the left edge, vref on the right.
for {set tap 0} {$tap < 16} {incr tap} {
    set x [expr {$x0 + $strip_pitch * ($tap / 2) + 1.76 * ($tap % 2)}]
    port_label t$tap metal1 $x [expr {$top_edge - 0.1}]
}
port_label tov metal1 [expr {$xs_over + 0.88}] [expr {$top_edge - 0.1}]
foreach signal {code0 code1 code2 code3 code0_b code1_b code2_b code3_b over} {
    port_label $signal metal2 0.15 $code_level($signal)
}
port_label over_b metal2 0.15 [hi_b_level 4]
port_label vdda metal2 0.15 11.25
port_label vdda_sw metal1 0.6 11.2
port_label vssa metal1 0.15 0.2
port_label vref metal2 [expr {$right_edge - 0.1}] 0.75

write_cell vref_mux
