v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Clock devices sit next to the dynamic node, so the data devices' charge stays off it while the stage is idle.} -220 -420 0 0 0.3 0.3 {}
T {Clock PMOS are 0.5u long: they are off across vdda whenever the chain is cleared.} -220 -380 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -320 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -290 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=din}
C {devices/ipin.sym} -200 -230 0 0 {name=p4 lab=d}
C {devices/ipin.sym} -200 -200 0 0 {name=p5 lab=load}
C {devices/ipin.sym} -200 -170 0 0 {name=p6 lab=load_b}
C {devices/ipin.sym} -200 -140 0 0 {name=p7 lab=clr}
C {devices/ipin.sym} -200 -110 0 0 {name=p8 lab=phi1}
C {devices/ipin.sym} -200 -80 0 0 {name=p9 lab=phi1_b}
C {devices/ipin.sym} -200 -50 0 0 {name=p10 lab=phi2}
C {devices/ipin.sym} -200 -20 0 0 {name=p11 lab=phi2_b}
C {devices/opin.sym} -200 10 0 0 {name=p12 lab=dout}
T {MASTER (phi1)} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l2 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l3 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l6 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l9 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l10 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 20 10 0 1 {name=l11 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l13 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} -20 80 0 0 {name=l14 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 20 110 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 80 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {SLAVE (phi2)} 300 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l18 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l19 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l21 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l22 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l23 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l25 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l26 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 320 10 0 1 {name=l27 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 50 0 1 {name=l29 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 280 80 0 0 {name=l30 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 320 110 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 80 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {PARALLEL LOAD INTO SLAVE NODE} 600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -20 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l33 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 580 -20 0 0 {name=l34 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 620 10 0 1 {name=l35 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l37 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l38 sig_type=std_logic lab=load_b}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l39 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {CLEAR WHILE IDLE (DR-8)} 900 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -140 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l41 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 880 -140 0 0 {name=l42 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 920 -140 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -20 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l45 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l46 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 920 10 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l48 sig_type=std_logic lab=vssa}
