v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sout from the shift chain (vdda) to the trim bank (vddd). The supplies may differ by the
whole supply range (1.08 to 1.32 V) in either direction, so the pull-downs must win against the
cross-coupled PMOS with vdda 1.08 V and vddd 1.32 V at the slow corner.} -100 -560 0 0 0.3 0.3 {}
T {In power-down in is low (the chain is cleared), out is low and x_b sits at vddd. Every NMOS
that is off then is a stack of minimum-length devices and every PMOS that is off is 0.5u long,
which leak least of the kit's lv choices at ff, 105 C (a single 1u/0.5u NMOS leaks 25 nA there).} -100 -470 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -260 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -100 200 0 1 {name=p2 lab=vssa}
C {devices/iopin.sym} -100 -300 0 1 {name=p3 lab=vddd}
C {devices/iopin.sym} -100 240 0 1 {name=p4 lab=vssd}
C {devices/ipin.sym} -100 -80 0 0 {name=p5 lab=in}
C {devices/opin.sym} 860 -60 0 0 {name=p6 lab=out}

N -100 -300 708 -300 {lab=vddd}
N -100 -260 28 -260 {lab=vdda}
N -100 200 508 200 {lab=vssa}
N -100 240 700 240 {lab=vssd}

T {INPUT INVERTER (vdda)} -60 -370 0 0 0.4 0.4 {}
B 4 -60 -245 125 185 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -170 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 -80 -20 -80 {lab=in}
N -20 -170 -20 -80 {lab=in}
N -20 -80 -20 0 {lab=in}
N -20 0 -20 100 {lab=in}
N 20 -260 20 -200 {lab=vdda}
N 20 -170 28 -170 {lab=vdda}
N 28 -260 28 -170 {lab=vdda}
N 20 -140 20 -50 {lab=in_b}
N 20 -50 20 -30 {lab=in_b}
N 20 30 20 70 {lab=sn1}
C {devices/lab_wire.sym} 20 50 0 0 {name=l1 sig_type=std_logic lab=sn1}
N 20 0 28 0 {lab=vssa}
N 28 0 28 100 {lab=vssa}
N 20 100 28 100 {lab=vssa}
N 28 100 28 200 {lab=vssa}
N 20 130 20 200 {lab=vssa}
N 20 -50 240 -50 {lab=in_b}
N 240 -50 240 100 {lab=in_b}
N 240 100 260 100 {lab=in_b}
C {devices/lab_wire.sym} 110 -50 0 0 {name=l2 sig_type=std_logic lab=in_b}

T {CROSS-COUPLED PAIR (vddd)} 200 -370 0 0 0.4 0.4 {}
T {Pull-downs of 1u/0.13u against 0.5u/0.5u PMOS,
the stacked one about three times as strong at the
slow corner with 1.08 V on its gates} 200 -345 0 0 0.2 0.2 {}
B 4 200 -245 605 185 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -170 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -170 0 1 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 100 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 -300 300 -200 {lab=vddd}
N 292 -170 300 -170 {lab=vddd}
N 292 -300 292 -170 {lab=vddd}
N 300 -140 300 -110 {lab=x}
N 300 -110 300 70 {lab=x}
N 300 -110 440 -110 {lab=x}
N 440 -110 440 -170 {lab=x}
N 440 -170 460 -170 {lab=x}
C {devices/lab_wire.sym} 400 -110 0 0 {name=l3 sig_type=std_logic lab=x}
N 300 100 308 100 {lab=vssa}
N 308 100 308 200 {lab=vssa}
N 300 130 300 200 {lab=vssa}
N 500 -300 500 -200 {lab=vddd}
N 500 -170 508 -170 {lab=vddd}
N 508 -300 508 -170 {lab=vddd}
N 500 -140 500 -130 {lab=x_b}
N 500 -130 500 -60 {lab=x_b}
N 500 -60 500 -30 {lab=x_b}
N 500 -130 360 -130 {lab=x_b}
N 360 -130 360 -170 {lab=x_b}
N 360 -170 340 -170 {lab=x_b}
N -20 -80 460 -80 {lab=in}
N 460 -80 460 0 {lab=in}
N 460 0 460 100 {lab=in}
N 500 30 500 70 {lab=sn2}
C {devices/lab_wire.sym} 500 50 0 0 {name=l4 sig_type=std_logic lab=sn2}
N 500 0 508 0 {lab=vssa}
N 508 0 508 100 {lab=vssa}
N 500 100 508 100 {lab=vssa}
N 508 100 508 200 {lab=vssa}
N 500 130 500 200 {lab=vssa}

T {OUTPUT INVERTER (vddd)} 630 -370 0 0 0.4 0.4 {}
T {Drives the sout pin and the
trim bank input, about 20 fF} 630 -345 0 0 0.2 0.2 {}
B 4 630 -245 840 185 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -170 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Body on vssa, the one
net that taps the substrate} 720 70 0 0 0.2 0.2 {}
N 500 -60 660 -60 {lab=x_b}
C {devices/lab_wire.sym} 590 -60 0 0 {name=l5 sig_type=std_logic lab=x_b}
N 660 -170 660 -60 {lab=x_b}
N 660 -60 660 0 {lab=x_b}
N 700 -300 700 -200 {lab=vddd}
N 700 -170 708 -170 {lab=vddd}
N 708 -300 708 -170 {lab=vddd}
N 700 -140 700 -60 {lab=out}
N 700 -60 700 -30 {lab=out}
N 700 -60 860 -60 {lab=out}
N 700 30 700 240 {lab=vssd}
N 700 0 708 0 {lab=vssa}
N 708 0 708 50 {lab=vssa}
C {devices/lab_pin.sym} 708 50 0 1 {name=l6 sig_type=std_logic lab=vssa}
