v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sout from the shift chain (vdda) to the trim bank (vddd). The supplies may differ by the
whole supply range (1.08 to 1.32 V) in either direction, so the pull-downs must win against the
cross-coupled PMOS with vdda 1.08 V and vddd 1.32 V at the slow corner.} -220 -420 0 0 0.3 0.3 {}
T {In power-down in is low (the chain is cleared), out is low and x_b sits at vddd. Every NMOS
that is off then is a stack of minimum-length devices and every PMOS that is off is 0.5u long,
which leak least of the kit's lv choices at ff, 105 C (a single 1u/0.5u NMOS leaks 25 nA there).} -220 -330 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=vddd}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=vssd}
C {devices/ipin.sym} -200 -80 0 0 {name=p5 lab=in}
C {devices/opin.sym} -200 -50 0 0 {name=p6 lab=out}
T {INPUT INVERTER (vdda)} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {CROSS-COUPLED PAIR (vddd)} 300 -240 0 0 0.3 0.3 {}
T {Pull-downs of 1u/0.13u against 0.5u/0.5u PMOS, the stacked one about three times as strong at the slow corner with 1.08 V on its gates} 300 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l13 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l15 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l16 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l17 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l18 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l19 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l20 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l21 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l22 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 30 0 1 {name=l23 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l25 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 280 100 0 0 {name=l26 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 130 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 100 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l29 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 480 0 0 0 {name=l30 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 520 30 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 0 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {OUTPUT INVERTER (vddd)} 700 -240 0 0 0.3 0.3 {}
T {Drives the sout pin and the trim bank input, about 20 fF} 700 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l33 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l34 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l36 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 0 0 0 {name=l38 sig_type=std_logic lab=x_b}
C {devices/lab_pin.sym} 720 30 0 1 {name=l39 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {Body on vssa, the one net that taps the substrate} 760 20 0 0 0.2 0.2 {}
