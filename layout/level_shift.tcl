source layout/shapes.tcl
begin_cell level_shift

# COLUMN
# NMOS at the bottom and PMOS above it, drains joined on the left at x0. An NMOS stack has two
# minimum-length gates with no contact between them. With joined gates every poly meets in a bar
# between the rows; split gates are contacted below the NMOS (at x0 + nx) and above the PMOS.
proc column {x0 wn stack ln wp lp gates {nx 0.44}} {
    if {$stack} {
        set nsource [expr {$x0 + 0.89}]
        rect poly [expr {$x0 + 0.57}] -0.70 [expr {$x0 + 0.70}] [expr {$wn + 0.18}]
    } else {
        set nsource [expr {$x0 + $ln + 0.38}]
    }
    set psource [expr {$x0 + $lp + 0.38}]
    rect ndiff [expr {$x0 - 0.15}] 0.0 [expr {$nsource + 0.15}] $wn
    strip ndc $x0 0.07 [expr {$wn - 0.07}]
    strip ndc $nsource 0.07 [expr {$wn - 0.07}]
    rect pdiff [expr {$x0 - 0.15}] 2.0 [expr {$psource + 0.15}] [expr {2.0 + $wp}]
    strip pdc $x0 2.07 [expr {1.93 + $wp}]
    strip pdc $psource 2.07 [expr {1.93 + $wp}]
    wire m1 $x0 [expr {$wn - 0.07}] $x0 2.07
    wire m1 $nsource 0.07 $nsource -1.30
    wire m1 $psource [expr {1.93 + $wp}] $psource 5.20

    set gate [expr {$x0 + 0.44}]
    if {$gates eq "joined"} {
        rect poly [expr {$x0 + 0.19}] -0.18 [expr {$x0 + 0.19 + $ln}] 1.65
        if {$stack} {
            rect poly [expr {$x0 + 0.57}] -0.18 [expr {$x0 + 0.70}] 1.65
        }
        rect poly [expr {$x0 + 0.19}] 1.35 [expr {$x0 + 0.19 + $lp}] [expr {2.18 + $wp}]
        rect poly [expr {$x0 + 0.19}] 1.35 [expr {$x0 + 0.70}] 1.65
        poly_contact $gate 1.50
        landing $gate 1.50
    } else {
        set lower [expr {$x0 + $nx}]
        rect poly [expr {$x0 + 0.19}] -0.70 [expr {$x0 + 0.19 + $ln}] [expr {$wn + 0.18}]
        rect poly [expr {min($lower - 0.15, $x0 + 0.19)}] -0.70 [expr {max($lower + 0.15, $x0 + 0.19 + $ln)}] -0.40
        poly_contact $lower -0.55
        landing $lower -0.55
        rect poly [expr {$x0 + 0.19}] 1.82 [expr {$x0 + 0.19 + $lp}] 4.60
        poly_contact $gate 4.45
        landing $gate 4.45
    }
}

# DEVICES
# Input inverter on vdda (M1, M2 and M3), pull-downs with the cross-coupled PMOS on vddd (M6 and
# M7 under M4, M8 under M5), output inverter on vddd (M9, M10).
column 0.0 1.0 1 0.13 1.0 0.5 joined
column 3.0 1.0 1 0.13 0.5 0.5 split
column 5.0 1.0 0 0.13 0.5 0.5 split -0.05
column 7.0 0.5 0 0.13 1.0 0.5 joined

# SIGNALS
# in and x_b in metal 3, in_b and x in metal 2
via_stack 0.44 1.50
via_stack 3.44 -0.55
wire m3 0.44 1.50 0.44 -0.55
wire m3 0.44 -0.55 3.44 -0.55

via1 0.0 0.80
via1 4.95 -0.55
wire m2 0.0 0.80 4.95 0.80
wire m2 4.95 0.80 4.95 -0.55

via1 5.0 2.30
via1 3.44 4.45
wire m2 5.0 2.30 5.0 3.20
wire m2 3.44 3.20 5.0 3.20
wire m2 3.44 3.20 3.44 4.45

via_stack 3.0 2.30
via_stack 5.44 4.45
via_stack 7.44 1.50
wire m3 3.0 2.30 3.0 3.80
wire m3 3.0 3.80 7.44 3.80
wire m3 5.44 3.80 5.44 4.45
wire m3 7.44 3.80 7.44 1.50

# RAILS
# vssa under the first three columns, vssd under the output inverter. The substrate is tied to
# vssa alone, since two grounds that tap it would be shorted.
wire m1 -0.30 -1.30 6.00 -1.30 0.3
wire m1 7.20 -1.30 7.80 -1.30 0.3
wire m1 -0.30 5.20 1.20 5.20 0.3
wire m1 2.70 5.20 8.20 5.20 0.3

# TIES
# Well ties in nsd, since ntap would be written with nBuLay over the whole well (NBL.a)
rect nsd -0.30 5.70 1.20 6.20
rect nsc -0.20 5.87 1.10 6.03
rect m1 -0.25 5.82 1.15 6.08
wire m1 0.88 5.20 0.88 5.95
rect nwell -0.65 1.50 1.55 6.55

rect nsd 2.70 5.70 8.20 6.20
rect nsc 2.80 5.87 8.10 6.03
rect m1 2.75 5.82 8.15 6.08
wire m1 5.88 5.20 5.88 5.95
rect nwell 2.45 1.50 8.55 6.55

rect psd -0.30 -2.20 6.00 -1.70
rect psc -0.20 -2.03 5.90 -1.87
rect m1 -0.25 -2.08 5.95 -1.82
wire m1 2.0 -1.30 2.0 -1.95

# PORTS
port_label vdda metal1 0.40 5.20
port_label vddd metal1 6.50 5.20
port_label vssa metal1 2.50 -1.30
port_label vssd metal1 7.60 -1.30
port_label in metal1 0.44 1.33
port_label out metal1 7.0 1.20
write_cell level_shift
