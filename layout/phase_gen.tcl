source layout/shapes.tcl
begin_cell phase_gen

# ROWS
# The phi2 side is drawn above the vdda axis (y = 0) and the phi1 side is its mirror below, so
# the two paths match and share the well. Coordinates below are those of the upper half, and
# mirror_y = -1 turns them into the lower half.
set p_bottom 0.55   ;# PMOS strips grow outward from here
set n_bottom 3.30   ;# NMOS strips grow outward from here
set pad_y 2.90      ;# gate contacts, between the rows
set rail_y 5.10     ;# vssa rail
set left -1.20
set right 12.20

# DEVICE HELPERS
proc pdiff_box {x1 x2 width} {
    rect pdiff $x1 $::p_bottom $x2 [expr {$::p_bottom + $width}]
}

proc ndiff_box {x1 x2 width} {
    rect ndiff $x1 $::n_bottom $x2 [expr {$::n_bottom + $width}]
}

proc pcontact {x width} {
    strip pdc $x [expr {$::p_bottom + 0.07}] [expr {$::p_bottom + $width - 0.07}]
}

proc ncontact {x width} {
    strip ndc $x [expr {$::n_bottom + 0.07}] [expr {$::n_bottom + $width - 0.07}]
}

# One poly column: the PMOS gate, a contact between the rows, the NMOS gate
proc gate {x p_length n_length n_width} {
    rect poly [expr {$x - $p_length / 2.0}] [expr {$::p_bottom - 0.18}] [expr {$x + $p_length / 2.0}] $::pad_y
    rect poly [expr {$x - $n_length / 2.0}] $::pad_y [expr {$x + $n_length / 2.0}] [expr {$::n_bottom + $n_width + 0.18}]
    poly_contact $x $::pad_y
}

proc to_vdda {x} {
    wire m1 $x 0.0 $x [expr {$::p_bottom + 0.1}] 0.16
}

proc to_vssa {x n_width} {
    wire m1 $x [expr {$::n_bottom + $n_width - 0.1}] $x $::rail_y 0.16
}

# Gate contact down or up the poly column to a metal 2 track
proc gate_tap {x y} {
    wire m1 $x $::pad_y $x $y 0.16
    via1 $x $y
}

proc column_tap {x y} {
    via1 $x $y
}

proc track {y x1 x2} {
    wire m2 $x1 $y $x2 $y 0.2
}


# MIM capacitor, 2u x 2u, bottom plate on the shared metal 5 sheet. The top plate leaves on
# TopMetal1 to a metal 5 island clear of the sheet, and comes down there to metal 3.
proc mim {x1 y1 island_x island_y} {
    set x2 [expr {$x1 + 2.0}]
    set y2 [expr {$y1 + 2.0}]
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m6 $x1 $y1 $x2 $y2
    rect m6 [expr {$island_x - 0.82}] $y1 [expr {$island_x + 0.82}] [expr {$island_y + 0.63}]
    rect m5 [expr {$island_x - 0.31}] [expr {$island_y - 0.31}] [expr {$island_x + 0.31}] [expr {$island_y + 0.31}]
    rect via5 [expr {$island_x - 0.31}] [expr {$island_y - 0.31}] [expr {$island_x + 0.31}] [expr {$island_y + 0.31}]
    via4 $island_x $island_y
    via3 $island_x $island_y
}

# PHASE SIDE
# Latch NAND, phase drivers and delay pair of one phase, with its two MIM loads. In the upper
# half: n2 = NAND(b, n1d), phi2, phi2_b, k2 and n2d. The delayed output crosses to the other
# half's NAND at cross_x; the two sides cross at different x, but every such route has the same
# length and layers, so n1d and n2d carry equal wiring.
proc phase_side {cross_x} {
    # Latch NAND: vdda | n1d | n2 | b | vdda over vssa | n1d | x | b | n2
    pdiff_box 4.81 6.87 1.0
    ndiff_box 4.81 6.87 0.5
    pcontact 4.96 1.0
    ncontact 4.96 0.5
    pcontact 5.84 1.0
    pcontact 6.72 1.0
    ncontact 6.72 0.5
    gate 5.40 0.5 0.13 0.5
    gate 6.28 0.5 0.13 0.5
    to_vdda 4.96
    to_vssa 4.96 0.5
    to_vdda 6.72

    # Drivers: phi | n2 | vdda/vssa | phi | phi_b
    pdiff_box 7.13 9.19 2.0
    ndiff_box 7.13 9.19 0.5
    foreach x {7.28 8.16 9.04} {
        pcontact $x 2.0
        ncontact $x 0.5
    }
    gate 7.72 0.5 0.13 0.5
    gate 8.60 0.5 0.13 0.5
    to_vdda 8.16
    to_vssa 8.16 0.5
    wire m1 7.28 0.6 7.28 3.7 0.16
    wire m1 9.04 0.6 9.04 3.7 0.16

    # Delay pair: k | phi_b | vdda/vssa | k | nd. The 0.15u devices are dogbones, narrow
    # under the gate only.
    pdiff_box 9.45 10.63 0.3
    pdiff_box 10.63 11.21 0.15
    pdiff_box 11.21 11.51 0.3
    ndiff_box 9.45 9.75 0.3
    ndiff_box 9.75 10.33 0.15
    ndiff_box 10.33 11.51 0.3
    foreach x {9.60 10.48 11.36} {
        pcontact $x 0.3
        ncontact $x 0.3
    }
    gate 10.04 0.5 0.13 0.17
    gate 10.92 0.13 0.13 0.3
    to_vdda 10.48
    to_vssa 10.48 0.3
    wire m1 9.60 0.6 9.60 4.15 0.16
    wire m1 11.36 0.6 11.36 4.15 0.16

    # n2 to the driver, in the NMOS row
    wire m1 5.84 0.6 5.84 3.55 0.16
    column_tap 5.84 3.55
    column_tap 6.72 3.55
    landing 6.72 3.55
    gate_tap 7.72 3.55
    track 3.55 5.84 7.72

    # Phase lines out to the right edge
    column_tap 7.28 1.8
    gate_tap 8.60 1.8
    track 1.8 7.28 [expr {$::right - 0.1}]
    column_tap 9.04 2.3
    gate_tap 10.04 2.3
    track 2.3 9.04 [expr {$::right - 0.1}]

    # k to the second delay gate and to its capacitor
    column_tap 9.60 3.45
    gate_tap 10.92 3.45
    track 3.45 9.60 10.92
    via_stack 9.60 4.0
    rect m2 9.45 3.30 9.75 4.25
    wire m3 6.96 4.0 9.60 4.0
    mim 5.96 0.82 6.96 4.0

    # nd to its capacitor
    via_stack 11.36 4.0
    wire m3 10.60 4.0 11.36 4.0
    mim 9.60 0.82 10.60 4.0

    # nd across the axis to the other half's NAND
    column_tap 11.36 1.3
    track 1.3 $cross_x 11.36
    via2 $cross_x 1.3
    wire m3 $cross_x 1.3 $cross_x -0.8
    via2 $cross_x -0.8
    track -0.8 5.40 $cross_x
    wire m1 5.40 -$::pad_y 5.40 -0.8 0.16
    via1 5.40 -0.8

    # Metal 5 tab from the bottom plate sheet to the vssa rail
    rect m5 5.36 3.42 5.86 5.35
    via_tower 5.61 $::rail_y
}

set mirror_y 1
phase_side 6.9
set mirror_y -1
phase_side 6.4
set mirror_y 1

# Bottom plates of all four capacitors
rect m5 5.36 -3.42 12.20 3.42

# ENABLE AND CLOCK GATE OF PHI2 (upper half)
# en | en_b | vdda/vssa | pg | en_b/x1 | shift_en | vdda/en_b, then the NOR
# b | clk | y1/b | en_b | vdda/vssa, which shares its last column with the latch NAND.
pdiff_box -0.15 0.88 0.5
ndiff_box -0.15 0.88 0.3
pdiff_box 0.88 2.79 0.5
ndiff_box 0.88 2.79 0.5
pcontact 0.0 0.5
ncontact 0.0 0.3
pcontact 0.88 0.5
ncontact 0.88 0.3
pcontact 1.76 0.5
pcontact 2.64 0.5
ncontact 2.64 0.5
gate 0.44 0.5 0.13 0.3
gate 1.32 0.5 0.13 0.5
gate 2.20 0.5 0.13 0.5
to_vdda 0.88
to_vssa 0.88 0.3
to_vdda 2.64
wire m1 0.0 0.6 0.0 3.5 0.16

pdiff_box 3.05 5.02 2.0
ndiff_box 3.05 4.96 0.5
pcontact 3.20 2.0
ncontact 3.20 0.5
ncontact 4.08 0.5
gate 3.64 0.5 0.13 0.5
gate 4.52 0.5 0.13 0.5
to_vssa 3.20 0.5

# en_b to the inverter and the NOR
wire m1 1.76 0.6 1.76 3.55 0.16
column_tap 1.76 3.55
column_tap 2.64 3.55
landing 2.64 3.55
gate_tap 0.44 3.55
gate_tap 4.52 3.55
track 3.55 0.44 4.52

# b to the latch NAND
wire m1 4.08 2.3 4.08 3.7 0.16
column_tap 3.20 2.3
column_tap 4.08 2.3
gate_tap 6.28 2.3
track 2.3 3.20 6.28

# Inputs from the left edge
gate_tap 1.32 2.3
track 2.3 [expr {$left + 0.1}] 1.32
gate_tap 2.20 1.8
track 1.8 [expr {$left + 0.1}] 2.20
gate_tap 3.64 1.3
track 1.3 [expr {$left + 0.1}] 3.64

# CLOCK GATE OF PHI1 (lower half)
# vdda/a_b | clk | a_b/x2 | en | vdda/vssa | a_b | a
set mirror_y -1
pdiff_box 1.61 4.55 1.0
ndiff_box 1.61 3.52 1.0
ndiff_box 3.52 4.55 0.5
pcontact 1.76 1.0
ncontact 1.76 1.0
pcontact 2.64 1.0
pcontact 3.52 1.0
ncontact 3.52 0.5
pcontact 4.40 1.0
ncontact 4.40 0.5
gate 2.20 0.5 0.13 1.0
gate 3.08 0.5 0.13 1.0
gate 3.96 0.5 0.13 0.5
to_vdda 1.76
to_vdda 3.52
to_vssa 3.52 0.5
wire m1 4.40 0.6 4.40 3.7 0.16

# a_b to the inverter
wire m1 2.64 0.6 2.64 3.55 0.16
column_tap 1.76 3.55
column_tap 2.64 3.55
gate_tap 3.96 3.55
track 3.55 1.76 3.96

# a to the latch NAND
column_tap 4.40 2.3
gate_tap 6.28 2.3
track 2.3 4.40 6.28

# clk and en from the upper half
gate_tap 2.20 1.3
track 1.3 -0.2 2.20
gate_tap 3.08 0.8
track 0.8 -0.7 3.08
set mirror_y 1

via2 -0.2 1.3
wire m3 -0.2 1.3 -0.2 -1.3
via2 -0.2 -1.3
column_tap 0.0 0.75
track 0.75 -0.7 0.0
via2 -0.7 0.75
wire m3 -0.7 0.75 -0.7 -0.8
via2 -0.7 -0.8

# RAILS, TIES AND WELL
# Well tie in nsd, since ntap would be written with nBuLay over the whole well (NBL.a)
rect m1 $left -0.2 $right 0.2
rect nsd -0.8 -0.2 11.8 0.2
rect nsc -0.7 -0.08 11.7 0.08
rect nwell $left -2.86 $right 2.86
foreach side {1 -1} {
    set mirror_y $side
    rect m1 $left 4.85 $right 5.35
    rect psd -0.8 4.90 11.8 5.30
    rect psc -0.7 5.02 11.7 5.18
}
set mirror_y 1

# PORTS
# Labels stay off the tie contacts, where Magic would move them from metal 1.
port_label vdda metal1 -1.0 0.0
port_label vssa metal1 -1.0 5.1
port_label vssa metal1 -1.0 -5.1
port_label clk metal2 -1.1 1.3
port_label shift_en metal2 -1.1 1.8
port_label pg metal2 -1.1 2.3
port_label phi1 metal2 12.1 -1.8
port_label phi1_b metal2 12.1 -2.3
port_label phi2 metal2 12.1 1.8
port_label phi2_b metal2 12.1 2.3

write_cell phase_gen
