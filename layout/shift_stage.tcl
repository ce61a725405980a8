source layout/shapes.tcl
begin_cell shift_stage

# ROWS AND TRACKS
# The cell spans exactly one slice pitch. Rails and control tracks run across it from edge to
# edge, so stages placed side by side join them. The NMOS gates reach their tracks below the
# vssa rail and the PMOS gates theirs above the vdda rail in poly, which passes under the rails.
set width 26.0
set p_bottom 2.0
set gate_y 1.25        ;# gate contacts, din and dout
set vssa_y -0.6
set vdda_y 3.6
set track(phi1) -1.25
set track(phi2) -2.25
set track(load) -3.25
set track(clr) -3.75
set track(phi1_b) 4.3
set track(phi2_b) 5.3
set track(load_b) 6.3
set vssa_shields {-1.75 -2.75}
set vdda_shields {4.8 5.8}
set shield_x 14.5
set top 6.45
set slave 8.93         ;# dout contact of the slave, with d under the slice's q
set master 10.93       ;# m contact of the master

# DEVICE HELPERS
# Contact, landing and via to the track, at the end of a gate column
proc track_tap {x y} {
    poly_contact $x $y
    landing $x $y x
    via1 $x $y
}

# NMOS gate from its end cap above the row down to its track
proc gate_down {x1 x2 cap net} {
    rect poly $x1 $::track($net) $x2 $cap
    track_tap [expr {($x1 + $x2) / 2.0}] $::track($net)
}

# PMOS gate from its end cap below the row up to its track
proc gate_up {x1 x2 net} {
    rect poly $x1 [expr {$::p_bottom - 0.18}] $x2 $::track($net)
    track_tap [expr {($x1 + $x2) / 2.0}] $::track($net)
}

# NMOS and PMOS gates of one input, joined by a bar with its contact between the rows
proc joined_gate {n1 n2 p1 p2} {
    rect poly $n1 -0.18 $n2 [expr {$::gate_y + 0.15}]
    rect poly $p1 [expr {$::gate_y - 0.15}] $p2 [expr {$::p_bottom + 1.18}]
    rect poly $n1 [expr {$::gate_y - 0.15}] $p2 [expr {$::gate_y + 0.15}]
    poly_contact [expr {($n1 + $p2) / 2.0}] $::gate_y
}

proc to_vssa {x} {
    wire m1 $x 0.1 $x $::vssa_y
}

proc to_vdda {x} {
    wire m1 $x 2.9 $x $::vdda_y
}

# LOAD GATE AND CLEAR OF DOUT
# NMOS: vssa | clr | dout | load | d, the clear device 0.3u wide. The row steps to 0.5u at the
# dout contact, well clear of the clear gate.
set dout_a [expr {$slave - 1.02}]
set d_x [expr {$slave - 0.51}]
rect ndiff [expr {$dout_a - 0.74}] 0.0 $dout_a 0.3
rect ndiff [expr {$dout_a - 0.15}] 0.0 [expr {$d_x + 0.15}] 0.5
strip ndc [expr {$dout_a - 0.59}] 0.07 0.23
strip ndc $dout_a 0.07 0.43
strip ndc $d_x 0.07 0.43
gate_down [expr {$dout_a - 0.40}] [expr {$dout_a - 0.27}] 0.48 clr
gate_down [expr {$d_x - 0.32}] [expr {$d_x - 0.19}] 0.68 load
to_vssa [expr {$dout_a - 0.59}]

# SLAVE
# NMOS: dout | phi2 | sn | m | vssa. PMOS, shared with the load gate: d | load_b | dout |
# phi2_b | sp | m | vdda. The clock devices sit on the dout side.
rect ndiff [expr {$slave - 0.15}] 0.0 [expr {$slave + 1.04}] 0.5
strip ndc $slave 0.07 0.43
strip ndc [expr {$slave + 0.89}] 0.07 0.43
gate_down [expr {$slave + 0.19}] [expr {$slave + 0.32}] 0.68 phi2
to_vssa [expr {$slave + 0.89}]

rect pdiff [expr {$d_x - 0.15}] $p_bottom [expr {$slave + 1.41}] 3.0
strip pdc $d_x 2.07 2.93
strip pdc $slave 2.07 2.93
strip pdc [expr {$slave + 1.26}] 2.07 2.93
gate_up [expr {$d_x + 0.19}] [expr {$d_x + 0.32}] load_b
gate_up [expr {$slave + 0.19}] [expr {$slave + 0.69}] phi2_b
to_vdda [expr {$slave + 1.26}]

joined_gate [expr {$slave + 0.57}] [expr {$slave + 0.70}] [expr {$slave + 0.94}] [expr {$slave + 1.07}]

# MASTER
# NMOS: vssa | clr | m | phi1 | mn | din | vssa, the clear device 0.3u wide.
# PMOS: m | phi1_b | mp | din | vdda.
rect ndiff [expr {$master - 0.74}] 0.0 $master 0.3
rect ndiff [expr {$master - 0.15}] 0.0 [expr {$master + 1.04}] 0.5
strip ndc [expr {$master - 0.59}] 0.07 0.23
strip ndc $master 0.07 0.43
strip ndc [expr {$master + 0.89}] 0.07 0.43
gate_down [expr {$master - 0.40}] [expr {$master - 0.27}] 0.48 clr
gate_down [expr {$master + 0.19}] [expr {$master + 0.32}] 0.68 phi1
to_vssa [expr {$master - 0.59}]
to_vssa [expr {$master + 0.89}]

rect pdiff [expr {$master - 0.15}] $p_bottom [expr {$master + 1.41}] 3.0
strip pdc $master 2.07 2.93
strip pdc [expr {$master + 1.26}] 2.07 2.93
gate_up [expr {$master + 0.19}] [expr {$master + 0.69}] phi1_b
to_vdda [expr {$master + 1.26}]

joined_gate [expr {$master + 0.57}] [expr {$master + 0.70}] [expr {$master + 0.94}] [expr {$master + 1.07}]

# DRAIN JOINS
wire m1 $d_x 0.43 $d_x 2.07
wire m1 $slave 0.43 $slave 2.07
wire m1 $master 0.43 $master 2.07
wire m1 $dout_a 0.43 $dout_a $gate_y

# DYNAMIC NODES
# m runs in metal 1 between the rows, dout and din in metal 2 at the height of the gate
# contacts. All three stay between the rails, away from the clock tracks.
wire m1 [expr {$slave + 0.82}] $gate_y $master $gate_y
via1 $dout_a $gate_y
via1 $slave $gate_y
rect m2 0.0 [expr {$gate_y - 0.1}] $slave [expr {$gate_y + 0.1}]
landing [expr {$master + 0.82}] $gate_y
via1 [expr {$master + 0.82}] $gate_y
rect m2 [expr {$master + 0.82}] [expr {$gate_y - 0.1}] $width [expr {$gate_y + 0.1}]

# d from the slice above, in metal 3
via_stack $d_x 2.5
wire m3 $d_x 2.5 $d_x [expr {$top - 0.1}]

# RAILS AND TRACKS
rect m1 0.0 [expr {$vssa_y - 0.15}] $width [expr {$vssa_y + 0.15}]
rect m1 0.0 [expr {$vdda_y - 0.15}] $width [expr {$vdda_y + 0.15}]
foreach net [array names track] {
    rect m2 0.0 [expr {$track($net) - 0.1}] $width [expr {$track($net) + 0.1}]
}

# SHIELDS
# A line tied to the nearer rail runs on each side of phi2 and phi2_b. Unshielded neighbours
# couple about 4 fF a stage, so a load or clr edge moved a resting phase line by 0.33 V over
# ten stages, and one phase's edge would reach the other.
foreach y $vssa_shields {
    rect m2 0.0 [expr {$y - 0.1}] $width [expr {$y + 0.1}]
    via1 $shield_x $y
}
wire m1 $shield_x $vssa_y $shield_x [lindex $vssa_shields end]
foreach y $vdda_shields {
    rect m2 0.0 [expr {$y - 0.1}] $width [expr {$y + 0.1}]
    via1 $shield_x $y
}
wire m1 $shield_x $vdda_y $shield_x [lindex $vdda_shields end]

# TIES AND WELL
# Both ties sit under their rails, right of the devices, where no gate column crosses.
# The well tie is in nsd, since ntap would be written with nBuLay over the whole well (NBL.a).
rect psd 13.0 [expr {$vssa_y - 0.25}] 25.5 [expr {$vssa_y + 0.25}]
rect psc 13.1 [expr {$vssa_y - 0.08}] 25.4 [expr {$vssa_y + 0.08}]
rect nsd 13.0 [expr {$vdda_y - 0.25}] 25.5 [expr {$vdda_y + 0.25}]
rect nsc 13.1 [expr {$vdda_y - 0.08}] 25.4 [expr {$vdda_y + 0.08}]
rect nwell 0.0 1.4 $width 4.1

# PORTS
# Tracks and rails are labelled at the left edge, din at the right edge and d at the top.
port_label vssa metal1 0.1 $vssa_y
port_label vdda metal1 0.1 $vdda_y
foreach net {phi1 phi2 load clr phi1_b phi2_b load_b} {
    port_label $net metal2 0.1 $track($net)
}
port_label dout metal2 0.1 $gate_y
port_label din metal2 25.9 $gate_y
port_label d metal3 $d_x [expr {$top - 0.1}]
write_cell shift_stage
