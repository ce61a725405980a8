source layout/shapes.tcl
begin_cell ctrl_buf

# INVERTER
# 2u/0.5u PMOS over a stack of two 1u/0.13u NMOS, drains joined on the left, all three gates on
# one poly bar between the rows.
proc inverter {x0} {
    rect ndiff [expr {$x0 - 0.15}] 0.0 [expr {$x0 + 1.04}] 1.0
    strip ndc $x0 0.07 0.93
    strip ndc [expr {$x0 + 0.89}] 0.07 0.93
    rect poly [expr {$x0 + 0.19}] -0.18 [expr {$x0 + 0.32}] 1.65
    rect poly [expr {$x0 + 0.57}] -0.18 [expr {$x0 + 0.70}] 1.65

    rect pdiff [expr {$x0 - 0.15}] 2.0 [expr {$x0 + 1.03}] 4.0
    strip pdc $x0 2.07 3.93
    strip pdc [expr {$x0 + 0.88}] 2.07 3.93
    rect poly [expr {$x0 + 0.19}] 1.35 [expr {$x0 + 0.69}] 4.18

    rect poly [expr {$x0 + 0.19}] 1.35 [expr {$x0 + 0.70}] 1.65
    poly_contact [expr {$x0 + 0.44}] 1.50
    landing [expr {$x0 + 0.44}] 1.50

    wire m1 $x0 0.93 $x0 2.07
    wire m1 [expr {$x0 + 0.89}] 0.07 [expr {$x0 + 0.89}] -0.50
    wire m1 [expr {$x0 + 0.88}] 3.93 [expr {$x0 + 0.88}] 4.50
}

inverter 0.0
inverter 2.0

# STAGE TO STAGE
# out_b crosses over the first gate contact in metal 2.
via1 0.0 1.50
via1 2.44 1.50
wire m2 0.0 1.50 2.44 1.50 0.3

# RAILS
wire m1 -0.30 -0.50 3.20 -0.50 0.3
wire m1 -0.30 4.50 3.20 4.50 0.3

# TIES
# Well tie in nsd, since ntap would be written with nBuLay over the whole well (NBL.a)
rect nsd -0.30 5.00 3.20 5.50
rect nsc -0.20 5.17 3.10 5.33
rect m1 -0.25 5.12 3.15 5.38
wire m1 1.44 4.50 1.44 5.25
rect nwell -0.75 1.50 3.65 5.85

rect psd -0.30 -1.50 3.20 -1.00
rect psc -0.20 -1.33 3.10 -1.17
rect m1 -0.25 -1.38 3.15 -1.12
wire m1 1.44 -0.50 1.44 -1.25

# PORTS
port_label vdda metal1 1.44 4.85
port_label vssa metal1 1.44 -0.85
port_label in metal1 0.44 1.33
port_label out_b metal1 0.0 1.15
port_label out metal1 2.0 1.15
write_cell ctrl_buf
