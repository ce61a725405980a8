v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Stacked minimum-length NMOS and 0.5u PMOS: each is off in power-down,
and at ff 105 C these leak least of the kit's lv choices.} -220 -320 0 0 0.3 0.3 {}
T {Both outputs drive loads (true and complement of a gate pair), so both stages are the same size.} -220 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 -110 0 0 {name=p4 lab=out}
C {devices/opin.sym} -200 -80 0 0 {name=p5 lab=out_b}
T {INPUT STAGE} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {OUTPUT STAGE} 300 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l14 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l21 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} 280 100 0 0 {name=l22 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 320 130 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 100 0 1 {name=l24 sig_type=std_logic lab=vssa}
