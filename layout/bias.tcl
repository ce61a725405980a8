source layout/shapes.tcl
begin_cell bias

# NMOS ROW
# vssa, Mtie, ibias, Menable2, enable_mid, Menable1, pbias. The stack node has no contact.
rect ndiff 0.25 0.0 2.00 1.0
strip ndc 0.40 0.07 0.93
strip ndc 0.91 0.07 0.93
strip ndc 1.85 0.07 0.93
rect poly 0.59 -0.18 0.72 1.65
rect poly 1.10 -0.18 1.23 1.18
rect poly 1.48 -0.18 1.61 1.18

# PMOS ROW
# vdda, Mpullup, pbias, Mdiode, vdda. Mpullup's narrow strip joins the wide one at the
# pbias column, 0.1 um clear of its gate's end cap.
rect pdiff 0.76 2.0 1.93 3.0
rect pdiff 1.70 2.0 4.38 6.0
strip pdc 0.91 2.07 2.93
strip pdc 1.85 2.07 5.93
strip pdc 4.23 2.07 5.93
rect poly 2.04 1.40 4.04 6.18

# GATES
# bias_en runs from the enable pair up into Mpullup, with its contact between the rows
rect poly 1.10 1.18 1.61 1.82
rect poly 1.10 1.82 1.60 3.18
poly_contact 1.33 1.50
landing 1.33 1.50 x
poly_contact 0.655 1.50
landing 0.655 1.50 x

# Mdiode's gate joins pbias below the PMOS row
poly_contact 3.04 1.55
wire m1 1.87 1.55 3.04 1.55
wire m1 1.85 0.93 1.85 2.07 0.16

# TIES AND RAILS
# Well tie in nsd, since ntap would be written with nBuLay over the whole well (NBL.a)
rect nsd 0.76 6.50 4.38 7.00
rect nsc 0.86 6.67 4.28 6.83
rect m1 0.81 6.62 4.33 6.88
wire m1 0.91 2.93 0.91 6.75
wire m1 4.23 5.93 4.23 6.75

rect psd 0.25 -1.00 2.00 -0.50
rect psc 0.35 -0.83 1.90 -0.67
rect m1 0.30 -0.88 1.95 -0.62
wire m1 0.40 -0.75 0.40 0.07
wire m1 0.91 -0.30 0.91 0.07

# WELL
rect nwell 0.25 1.50 4.85 7.35

# PORTS
# Labels stay off the contacts, where Magic would move them from metal 1.
port_label vdda metal1 0.91 4.50
port_label vssa metal1 0.40 -0.35
port_label ibias metal1 0.91 -0.25
port_label bias_en metal1 1.50 1.50
port_label bias_en_b metal1 0.48 1.50
port_label pbias metal1 2.40 1.55

write_cell bias
