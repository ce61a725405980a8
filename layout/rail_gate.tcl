source layout/shapes.tcl
begin_cell rail_gate

# HEADER
# Two 2u/0.5u fingers: vdda, finger, vdda_sw, finger, vdda. The gates join in a poly bar
# below the diffusion, with their contact at the left.
rect pdiff 0.0 0.0 2.06 2.0
strip pdc 0.15 0.07 1.93
strip pdc 1.03 0.07 1.93
strip pdc 1.91 0.07 1.93
rect poly 0.34 -0.55 0.84 2.18
rect poly 1.22 -0.55 1.72 2.18
rect poly 0.34 -0.55 1.72 -0.25
poly_contact 0.59 -0.40
landing 0.59 -0.40

# SOURCES AND RAIL
wire m1 0.15 1.93 0.15 2.70
wire m1 1.91 1.93 1.91 2.70
wire m1 0.0 2.70 2.06 2.70 0.3

# DRAIN
# vdda_sw leaves downward past the gate bar.
wire m1 1.03 0.07 1.03 -1.10

# WELL TIE
# In nsd, since ntap would be written with nBuLay over the whole well (NBL.a)
rect nsd -0.10 3.20 2.16 3.70
rect nsc 0.0 3.37 2.06 3.53
rect m1 -0.05 3.32 2.11 3.58
wire m1 1.03 2.70 1.03 3.45
rect nwell -0.45 -0.45 2.51 4.05

# SUBSTRATE TIE
rect psd -0.10 -2.20 2.16 -1.70
rect psc 0.0 -2.03 2.06 -1.87
rect m1 -0.05 -2.08 2.11 -1.55

# PORTS
port_label vdda metal1 0.60 2.70
port_label vssa metal1 1.03 -1.68
port_label en_b metal1 0.59 -0.58
port_label vdda_sw metal1 1.03 -0.90
write_cell rail_gate
