v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Clock devices sit next to the dynamic node, so the data devices' charge stays off it while the stage is idle.} -330 -500 0 0 0.3 0.3 {}
T {Clock PMOS are 0.5u long: they are off across vdda whenever the chain is cleared.} -330 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -320 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 170 0 1 {name=p2 lab=vssa}
C {devices/ipin.sym} -200 -80 0 0 {name=p3 lab=din}
C {devices/ipin.sym} -330 -260 0 0 {name=p4 lab=d}
C {devices/ipin.sym} -330 -230 0 0 {name=p5 lab=load}
C {devices/ipin.sym} -330 -200 0 0 {name=p6 lab=load_b}
C {devices/ipin.sym} -330 -170 0 0 {name=p7 lab=clr}
C {devices/ipin.sym} -330 -140 0 0 {name=p8 lab=phi1}
C {devices/ipin.sym} -330 -110 0 0 {name=p9 lab=phi1_b}
C {devices/ipin.sym} -330 -50 0 0 {name=p10 lab=phi2}
C {devices/ipin.sym} -330 -20 0 0 {name=p11 lab=phi2_b}
C {devices/opin.sym} 1060 -80 0 0 {name=p12 lab=dout}

N -200 -320 448 -320 {lab=vdda}
N -200 170 938 170 {lab=vssa}

T {MASTER (phi1)} -130 -370 0 0 0.4 0.4 {}
B 4 -130 -300 110 150 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -80 -100 -80 {lab=din}
N -100 -240 -100 -80 {lab=din}
N -100 -80 -100 80 {lab=din}
N -100 -240 -20 -240 {lab=din}
N -100 80 -20 80 {lab=din}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l1 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l2 sig_type=std_logic lab=phi1}
N 20 -320 20 -270 {lab=vdda}
N 20 -240 28 -240 {lab=vdda}
N 20 -140 28 -140 {lab=vdda}
N 28 -320 28 -240 {lab=vdda}
N 28 -240 28 -140 {lab=vdda}
N 20 -210 20 -170 {lab=mp}
C {devices/lab_wire.sym} 20 -190 0 0 {name=l3 sig_type=std_logic lab=mp}
N 20 -110 20 -80 {lab=m}
N 20 -80 20 -50 {lab=m}
N 20 10 20 50 {lab=mn}
C {devices/lab_wire.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=mn}
N 20 -20 28 -20 {lab=vssa}
N 28 -20 28 80 {lab=vssa}
N 20 80 28 80 {lab=vssa}
N 28 80 28 170 {lab=vssa}
N 20 110 20 170 {lab=vssa}
N 20 -80 200 -80 {lab=m}
N 200 -80 330 -80 {lab=m}
C {devices/lab_wire.sym} 100 -80 0 0 {name=l5 sig_type=std_logic lab=m}

T {SLAVE (phi2)} 310 -370 0 0 0.4 0.4 {}
B 4 310 -300 540 150 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -240 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -140 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -20 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 80 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 330 -240 330 -80 {lab=m}
N 330 -80 330 80 {lab=m}
N 330 -240 400 -240 {lab=m}
N 330 80 400 80 {lab=m}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l7 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l8 sig_type=std_logic lab=phi2}
N 440 -320 440 -270 {lab=vdda}
N 440 -240 448 -240 {lab=vdda}
N 440 -140 448 -140 {lab=vdda}
N 448 -320 448 -240 {lab=vdda}
N 448 -240 448 -140 {lab=vdda}
N 440 -210 440 -170 {lab=sp}
C {devices/lab_wire.sym} 440 -190 0 0 {name=l9 sig_type=std_logic lab=sp}
N 440 -110 440 -80 {lab=dout}
N 440 -80 440 -50 {lab=dout}
N 440 10 440 50 {lab=sn}
C {devices/lab_wire.sym} 440 30 0 0 {name=l10 sig_type=std_logic lab=sn}
N 440 -20 448 -20 {lab=vssa}
N 448 -20 448 80 {lab=vssa}
N 440 80 448 80 {lab=vssa}
N 448 80 448 170 {lab=vssa}
N 440 110 440 170 {lab=vssa}

T {PARALLEL LOAD INTO SLAVE NODE} 560 -370 0 0 0.4 0.4 {}
B 4 560 -300 890 -40 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 -150 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -150 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 610 -210 670 -210 {lab=d}
C {devices/lab_pin.sym} 610 -210 0 0 {name=l11 sig_type=std_logic lab=d}
N 670 -180 670 -210 {lab=d}
N 670 -210 810 -210 {lab=d}
N 810 -210 810 -180 {lab=d}
C {devices/lab_pin.sym} 630 -150 0 0 {name=l12 sig_type=std_logic lab=load_b}
C {devices/lab_pin.sym} 770 -150 0 0 {name=l13 sig_type=std_logic lab=load}
N 670 -150 678 -150 {lab=vdda}
N 678 -150 678 -190 {lab=vdda}
C {devices/lab_pin.sym} 678 -190 0 1 {name=l14 sig_type=std_logic lab=vdda}
N 810 -150 818 -150 {lab=vssa}
N 818 -150 818 -100 {lab=vssa}
C {devices/lab_pin.sym} 818 -100 0 1 {name=l15 sig_type=std_logic lab=vssa}
N 440 -80 670 -80 {lab=dout}
N 670 -120 670 -80 {lab=dout}
N 670 -80 810 -80 {lab=dout}
N 810 -120 810 -80 {lab=dout}
N 810 -80 930 -80 {lab=dout}

T {CLEAR WHILE
IDLE (DR-8)} 208 -45 0 0 0.25 0.25 {}
B 4 120 0 300 150 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 80 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 -80 200 50 {lab=m}
C {devices/lab_pin.sym} 160 80 0 0 {name=l6 sig_type=std_logic lab=clr}
N 200 80 208 80 {lab=vssa}
N 208 80 208 170 {lab=vssa}
N 200 110 200 170 {lab=vssa}

T {CLEAR WHILE
IDLE (DR-8)} 938 -45 0 0 0.25 0.25 {}
B 4 850 0 1020 150 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 80 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 930 -80 930 50 {lab=dout}
N 930 -80 1060 -80 {lab=dout}
C {devices/lab_pin.sym} 890 80 0 0 {name=l16 sig_type=std_logic lab=clr}
N 930 80 938 80 {lab=vssa}
N 938 80 938 170 {lab=vssa}
N 930 110 930 170 {lab=vssa}
