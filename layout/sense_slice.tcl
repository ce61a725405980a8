source layout/shapes.tcl
begin_cell sense_slice

# LATCH HALF
# One half of the cross-quad holds one finger of each latch device, with A (n1 drain) left of
# the axis and B (n2 drain) right of it. The other half is this one turned by 180 degrees.
# There the cross-coupling is drawn mirrored, which gives n2 the inner track, so n1 and n2
# carry equal wiring.
proc latch_half {channel_mirror} {
    # PMOS row: head, dummy, head, A, n1 | n2, B, head, dummy, head
    foreach side {-1 1} {
        set ::mirror_x [expr {$side * $::mirror_x}]
        rect pdiff 0.25 2.0 2.31 3.0
        rect poly 0.59 1.82 1.09 3.45
        rect poly 0.59 3.45 1.59 5.17
        rect poly 1.47 1.63 1.97 3.18
        strip pdc 0.40 2.07 2.93
        strip pdc 1.28 2.07 2.93
        strip pdc 2.16 2.07 2.93

        # NMOS row: foot, dummy, foot, A, n1 | n2, B, foot, dummy, foot
        rect ndiff 0.25 3.8 3.31 4.8
        rect poly 1.97 3.62 2.97 5.17
        strip ndc 0.40 3.87 4.73
        strip ndc 1.78 3.87 4.73
        strip ndc 3.16 3.87 4.73

        # Dummies are shorted: head on the PMOS side, foot on the NMOS side
        poly_contact 1.72 1.78
        rect m1 1.20 1.66 2.24 1.90
        rect m1 1.20 1.66 1.36 2.10
        rect m1 2.08 1.66 2.24 2.10
        poly_contact 2.47 5.02
        rect m1 1.70 4.87 3.24 5.17
        rect m1 1.70 4.70 1.86 5.17
        rect m1 3.08 4.70 3.24 5.17

        # Drain joins the PMOS and NMOS fingers
        wire m1 0.40 2.10 0.40 3.82

        # Gate contact above the NMOS row
        poly_contact 1.09 5.02
        rect m1 0.96 4.89 1.22 5.15

        # Head bars meet in the central channel
        wire m1 1.72 1.78 1.72 0.0
        set ::mirror_x [expr {$side * $::mirror_x}]
    }

    # Cross-coupling above the NMOS row: n1 on the inner track, n2 on the outer
    set ::mirror_x [expr {$channel_mirror * $::mirror_x}]
    wire m2 -0.40 5.60 1.09 5.60 0.3
    wire m2 -1.09 6.15 0.40 6.15 0.3
    wire m1 -0.40 4.70 -0.40 5.60
    wire m1 1.09 5.10 1.09 5.60
    wire m1 0.40 4.70 0.40 6.15
    wire m1 -1.09 5.10 -1.09 6.15
    via1 -0.40 5.60
    via1 1.09 5.60
    via1 0.40 6.15
    via1 -1.09 6.15
    set ::mirror_x [expr {$channel_mirror * $::mirror_x}]

    # Central crossing, where n2 jogs through the center point in metal 2 over n1's metal 1.
    # Above the jog both legs are strapped in metal 1 and metal 2, so the wires beside the
    # channel meet the same layers of n1 and n2.
    wire m1 -0.40 2.10 -0.40 0.0
    wire m1 -0.40 0.0 0.0 0.0
    wire m2 -0.40 1.65 -0.40 0.52
    via1 -0.40 1.65
    via1 -0.40 0.52
    wire m1 0.40 2.10 0.40 0.52
    via1 0.40 1.65
    via1 0.40 0.52
    wire m2 0.40 1.65 0.40 0.0
    wire m2 0.40 0.0 0.0 0.0

    # Head link across the axis in metal 3
    wire m3 -1.72 1.20 1.72 1.20
    via_stack -1.72 1.20
    via_stack 1.72 1.20
}

# CORE
set mirror_x 1
set mirror_y 1
latch_half 1
set mirror_x -1
set mirror_y -1
latch_half -1
set mirror_x 1
set mirror_y 1

# HEAD SWITCH
# Two fingers of 0.5u on the axis of the central channel, one each side. The gate contacts
# sit level with the strapped legs, and fire_b runs down both sides to meet under the feet,
# because a run across the channel would pass over n2's jog.
foreach side {-1 1} {
    set mirror_x $side
    rect pdiff 2.60 -0.25 3.78 0.25
    rect poly 2.94 -0.43 3.44 0.77
    strip pdc 2.75 -0.18 0.18
    strip pdc 3.63 -0.18 0.18
    poly_contact 3.19 0.62
    wire m1 1.72 0.0 2.75 0.0
    landing 3.19 0.62
    via_stack 3.19 0.62
    wire m1 3.63 0.0 3.63 -2.50
    via1 3.63 -2.50
    wire m3 3.19 0.62 3.19 -8.9
}
set mirror_x 1
wire m3 -3.19 -8.9 3.19 -8.9

# FEET
# One finger each at the outer ends of the upper NMOS row, gates on fire
foreach side {-1 1} {
    set mirror_x $side
    rect ndiff 3.31 3.8 3.98 4.8
    rect poly 3.35 3.62 3.48 5.65
    strip ndc 3.83 3.87 4.73
    poly_contact 3.415 5.50
    wire m1 3.415 5.50 3.415 7.0
    via1 3.415 7.0
    wire m1 3.83 4.73 3.83 9.4
    via1 3.83 9.4
}
set mirror_x 1

# The fire track over the upper half has a twin under the lower half, so n2's outer
# cross-coupling track above and n1's below each lie beside fire.
foreach y {7.0 -7.0} {
    wire m2 -4.8 $y 4.8 $y 0.3
}
foreach x {-4.8 4.8} {
    wire m3 $x 7.0 $x -7.0
    via2 $x 7.0
    via2 $x -7.0
}

# Each foot runs down its own side in metal 3 and back under the lower fire track
foreach {side level} {-1 -7.6 1 -8.2} {
    set mirror_x $side
    via1 2.0 5.02
    wire m2 2.0 5.02 4.2 5.02 0.3
    via2 4.2 5.02
    wire m3 4.2 5.02 4.2 $level
    via2 4.2 $level
    wire m2 4.2 $level -2.0 $level 0.3
    via1 -2.0 $level
    wire m1 -2.0 $level -2.0 -5.02
}
set mirror_x 1

# LATCH OUTPUTS
# n1 leaves to the left and n2 to the right between the PMOS and NMOS rows
foreach side {-1 1} {
    set mirror_x $side
    wire m1 0.40 3.40 4.60 3.40
    via1 4.60 3.40
    wire m2 4.60 3.40 8.39 3.40 0.3
}
set mirror_x 1

# BUFFERS, SAMPLING GATES AND RESET
# Drawn for the n1 side and mirrored for the n2 side
foreach side {-1 1} {
    set mirror_x $side

    # Buffer PMOS: n1_b, buf1_p, vdda, buf3_p, q
    rect pdiff 5.0 1.9 7.23 2.4
    strip pdc 5.15 1.97 2.33
    strip pdc 5.97 1.97 2.33
    strip pdc 7.08 1.97 2.33
    rect poly 5.5 1.72 5.63 5.06
    rect poly 6.39 1.72 6.89 3.05
    rect poly 6.39 3.05 6.52 4.88

    # Buffer NMOS: n1_b, buf1_n, stack, buf1_s, vssa, buf3_n, q
    rect ndiff 5.0 4.2 7.23 4.7
    strip ndc 5.15 4.27 4.63
    strip ndc 6.20 4.27 4.63
    strip ndc 7.08 4.27 4.63
    rect poly 5.88 4.02 6.01 5.06
    rect poly 5.5 4.88 6.01 5.06

    wire m1 5.15 2.33 5.15 4.27
    wire m1 7.08 2.33 7.08 4.27
    poly_contact 5.565 3.40
    landing 5.565 3.40
    via1 5.565 3.40
    poly_contact 6.64 2.85
    wire m1 5.15 2.85 6.64 2.85
    wire m1 5.97 1.97 5.97 -2.50
    via1 5.97 -2.50
    wire m1 6.20 4.63 6.20 9.4
    via1 6.20 9.4

    # Sampling NMOS and reset: vssa, reset, n1, sample_n, fuse
    rect ndiff 7.50 4.2 8.54 4.7
    rect ndiff 8.54 4.2 9.49 4.5
    strip ndc 7.65 4.27 4.63
    strip ndc 8.39 4.27 4.63
    strip ndc 9.34 4.27 4.43
    rect poly 8.07 4.02 8.20 5.11
    rect poly 8.65 4.02 9.15 4.87
    poly_contact 8.135 4.96
    poly_contact 8.90 4.72

    # Sampling PMOS: n1, sample_p, fuse
    rect pdiff 8.24 1.4 9.49 2.4
    strip pdc 8.39 1.47 2.33
    strip pdc 9.34 1.47 2.33
    rect poly 8.65 1.22 9.15 2.83
    poly_contact 8.88 2.68
    landing 8.88 2.68

    wire m1 8.39 2.33 8.39 4.27
    via1 8.39 3.40
    wire m1 9.34 2.33 9.34 4.27
    wire m1 7.65 4.63 7.65 9.4
    via1 7.65 9.4
    wire m1 8.135 4.96 8.135 8.8
    via1 8.135 8.8
    wire m1 8.90 4.72 8.90 8.2
    via1 8.90 8.2
    via1 8.88 2.68
    wire m2 8.88 2.68 8.88 7.6

    # Well tie in nsd, since ntap would be written with nBuLay over the whole well (NBL.a)
    rect nsd 5.2 -2.75 9.0 -2.25
    rect nsc 5.3 -2.58 8.9 -2.42
    rect m1 5.25 -2.63 8.95 -2.37
    foreach x {6.6 7.6 8.6} { via1 $x -2.50 }
}
set mirror_x 1

# CONTROL TRACKS AND RAILS
wire m2 -8.88 7.6 8.88 7.6 0.3
wire m2 -8.90 8.2 8.90 8.2 0.3
wire m2 -8.135 8.8 8.135 8.8 0.3
wire m2 -9.6 9.4 9.6 9.4 0.4
wire m2 -15.3 -2.50 9.6 -2.50 0.3

# Substrate ties under the vssa rails, top and bottom, joined at both ends in metal 3
wire m2 -9.6 -8.9 9.6 -8.9 0.4
foreach y {9.4 -8.9} {
    rect psd -9.6 [expr {$y - 0.25}] 9.6 [expr {$y + 0.25}]
    rect psc -9.5 [expr {$y - 0.08}] 9.5 [expr {$y + 0.08}]
    rect m1 -9.55 [expr {$y - 0.13}] 9.55 [expr {$y + 0.13}]
    foreach x {-9.0 -5.0 -1.0 1.0 5.0 9.0} { via1 $x $y }
}
foreach x {-9.7 9.7} {
    wire m3 $x 9.4 $x -8.9
    via2 $x 9.4
    via2 $x -8.9
}

# WEAK PAIR AND STRONG DEVICE
# Both weak units share the fuse strip, and the strong device sits above them
set mirror_x -1
rect pdiff 10.0 -2.8 15.06 1.2
rect poly 10.34 -3.30 12.34 1.38
rect poly 12.72 -3.30 14.72 1.38
rect poly 10.34 -3.30 14.72 -2.98
strip pdc 10.15 -2.73 1.13
strip pdc 12.53 -2.73 1.13
strip pdc 14.91 -2.73 1.13
poly_contact 11.34 -3.14
landing 11.34 -3.14
via1 10.15 -2.50
via1 14.91 -2.50

rect pdiff 10.0 2.0 11.18 3.0
rect poly 10.34 1.82 10.84 3.37
strip pdc 10.15 2.07 2.93
strip pdc 11.03 2.07 2.93
poly_contact 10.59 3.22
landing 10.59 3.22
via1 11.03 2.50
wire m2 11.03 2.50 11.03 -2.50

wire m1 9.34 1.65 12.53 1.65
wire m1 9.34 1.65 9.34 2.33
wire m1 10.15 1.65 10.15 2.07
wire m1 12.53 1.65 12.53 1.13
set mirror_x 1

# WELL
rect nwell -15.5 -3.4 9.9 3.4

# PORTS
# Labels stay off poly contacts, where Magic would move them from metal 1 to the contact.
port_label vdda metal2 -12.0 -2.50
port_label vssa metal2 0.0 9.4
port_label pbias metal1 -11.34 -2.98
port_label fuse metal1 -9.34 3.0
port_label vref metal1 9.34 3.0
port_label settle_b metal1 -10.59 3.38
port_label sample metal2 0.0 8.2
port_label sample_b metal2 0.0 7.6
port_label rst metal2 0.0 8.8
port_label fire metal2 0.0 7.0
port_label fire_b metal3 0.0 -8.9
port_label q metal1 -7.08 3.0

write_cell sense_slice
